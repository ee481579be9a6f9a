sh_tia hold isolation: full-scale input step during the hold, both directions
* The input is -FS in track until the hold edge at 1 us and steps to +FS at
* 1.05 us; it tracks +FS from 1.5 us until the hold edge at 3 us and steps
* back to -FS at 3.05 us. trk starts high (track); its hold edges cross vdd/2
* at 1 us and 3 us. Each direction's change is the held differential output
* 400 ns after the step less the one 10 ns before it; isolation_mv is the
* larger magnitude of the two.

Xdut vdd vss vip vin vop von trk ibias sh_tia

vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 10u
vip vip 0 pwl(0 {vdd / 2 - 0.6} 1.05u {vdd / 2 - 0.6} 1.051u {vdd / 2 + 0.6}
+ 3.05u {vdd / 2 + 0.6} 3.051u {vdd / 2 - 0.6})
vin vin 0 pwl(0 {vdd / 2 + 0.6} 1.05u {vdd / 2 + 0.6} 1.051u {vdd / 2 - 0.6}
+ 3.05u {vdd / 2 - 0.6} 3.051u {vdd / 2 + 0.6})
vtrk trk 0 pulse({vdd} 0 999.5n 1n 1n 499n 2u)
cp vop 0 5p
cn von 0 5p

.control
tran 2n 3.5u 0 2n
let vd = v(vop) - v(von)
meas tran up_before find vd at=1.04u
meas tran up_after find vd at=1.45u
meas tran down_before find vd at=3.04u
meas tran down_after find vd at=3.45u
let up_mv = (up_after - up_before) * 1e3
let down_mv = (down_after - down_before) * 1e3
echo "rising step: change $&up_mv mV; falling step: change $&down_mv mV"
let isolation_mv = abs(up_mv)
if abs(down_mv) gt isolation_mv
  let isolation_mv = abs(down_mv)
end
print isolation_mv
.endc
.end
