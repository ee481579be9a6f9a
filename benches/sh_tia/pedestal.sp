sh_tia pedestal and offset: zero input, held output 100 ns after the third hold edge
* Both inputs sit at vdd/2. trk starts high (track) and falls across vdd/2
* at 1 us, 2 us and 3 us. error_mv is the held differential output 100 ns
* after the hold edge at 3 us, against the ideal zero.

Xdut vdd vss vip vin vop von trk ibias sh_tia

vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 10u
vip vip 0 {vdd / 2}
vin vin 0 {vdd / 2}
vtrk trk 0 pulse({vdd} 0 999.5n 1n 1n 499n 1u)
cp vop 0 5p
cn von 0 5p

.control
tran 2n 3.1u 0 2n
let vd = v(vop) - v(von)
meas tran held find vd at=3.1u
let error_mv = held * 1e3
print error_mv
.endc
.end
