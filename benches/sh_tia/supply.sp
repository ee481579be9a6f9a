sh_tia supply current: average over one clock period in operation, ibias included
* The full-scale sine of the thd bench at the input, the 1 MHz clock (trk
* starts high and falls across vdd/2 at 1 us, 2 us, ...), 5 pF per side.
* idd_ua is the current drawn from the supply source, which also feeds the
* 10 uA into ibias, averaged over the fifth clock period (4 us to 5 us).

.param fin = {7 / 64 * 1e6}

Xdut vdd vss vip vin vop von trk ibias sh_tia

vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 10u
vip vip 0 sin({vdd / 2} 0.6 {fin})
vin vin 0 sin({vdd / 2} -0.6 {fin})
vtrk trk 0 pulse({vdd} 0 999.5n 1n 1n 499n 1u)
cp vop 0 5p
cn von 0 5p

.control
tran 2n 5u 0 2n
meas tran iavg avg i(vdd) from=4u to=5u
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
