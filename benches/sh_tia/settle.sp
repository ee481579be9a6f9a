sh_tia settling: full-scale step from the hold phase to the end of a 2 us track phase
* The input is -FS (each side 0.6 V below vdd/2) in track until the hold
* edge at 1 us, and switches to +FS at 1.1 us, during the hold. trk rises
* (track) across vdd/2 at 1.5 us and stays high for 2 us. settle_ns is the
* time from that edge to the last exit of the differential output from a
* band of 0.1 % of the step around its final value (the value at 3.5 us).

Xdut vdd vss vip vin vop von trk ibias sh_tia

vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 10u
vip vip 0 pwl(0 {vdd / 2 - 0.6} 1.1u {vdd / 2 - 0.6} 1.101u {vdd / 2 + 0.6})
vin vin 0 pwl(0 {vdd / 2 + 0.6} 1.1u {vdd / 2 + 0.6} 1.101u {vdd / 2 - 0.6})
vtrk trk 0 pwl(0 {vdd} 999.5n {vdd} 1000.5n 0 1499.5n 0 1500.5n {vdd})
cp vop 0 5p
cn von 0 5p

.control
tran 2n 3.5u 0 2n
let vd = v(vop) - v(von)
meas tran held find vd at=1.49u
meas tran final find vd at=3.5u
let band = 1e-3 * abs(final - held)
let err = abs(vd - final)
meas tran t_exit when err=band cross=last
let settle_ns = (t_exit - 1.5u) * 1e9
let step_v = final - held
print step_v settle_ns
.endc
.end
