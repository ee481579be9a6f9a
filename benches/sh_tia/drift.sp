sh_tia hold drift: held output change over 500 ns, input still or ramping, at three levels
* Nine cases in one run, each a 1 us track phase then a 1 us hold phase.
* trk starts high (track) and falls across vdd/2 at 1 us, 3 us, ... 17 us.
* The input is held at -FS, 0 and +FS (differential -1.2 V, 0, +1.2 V) during
* track; during the hold it stays still, ramps up or ramps down at the largest
* slope of the full-scale sine, 0.825 V/us differential (0.4125 V/us a side).
* Case order: -FS still, up, down; 0 still, up, down; +FS still, up, down.
* A case's drift is the held differential output 510 ns after its hold edge
* less the one 10 ns after it. drift_mv is the largest magnitude of the nine.

Xdut vdd vss vip vin vop von trk ibias sh_tia

vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 10u
vip vip 0 pwl(
+ 0 {vdd / 2 - 0.6} 1u {vdd / 2 - 0.6} 2u {vdd / 2 - 0.6}
+ 2.001u {vdd / 2 - 0.6} 3u {vdd / 2 - 0.6} 4u {vdd / 2 - 0.6 + 0.4125}
+ 4.001u {vdd / 2 - 0.6} 5u {vdd / 2 - 0.6} 6u {vdd / 2 - 0.6 - 0.4125}
+ 6.001u {vdd / 2} 7u {vdd / 2} 8u {vdd / 2}
+ 8.001u {vdd / 2} 9u {vdd / 2} 10u {vdd / 2 + 0.4125}
+ 10.001u {vdd / 2} 11u {vdd / 2} 12u {vdd / 2 - 0.4125}
+ 12.001u {vdd / 2 + 0.6} 13u {vdd / 2 + 0.6} 14u {vdd / 2 + 0.6}
+ 14.001u {vdd / 2 + 0.6} 15u {vdd / 2 + 0.6} 16u {vdd / 2 + 0.6 + 0.4125}
+ 16.001u {vdd / 2 + 0.6} 17u {vdd / 2 + 0.6} 18u {vdd / 2 + 0.6 - 0.4125})
vin vin 0 pwl(
+ 0 {vdd / 2 + 0.6} 1u {vdd / 2 + 0.6} 2u {vdd / 2 + 0.6}
+ 2.001u {vdd / 2 + 0.6} 3u {vdd / 2 + 0.6} 4u {vdd / 2 + 0.6 - 0.4125}
+ 4.001u {vdd / 2 + 0.6} 5u {vdd / 2 + 0.6} 6u {vdd / 2 + 0.6 + 0.4125}
+ 6.001u {vdd / 2} 7u {vdd / 2} 8u {vdd / 2}
+ 8.001u {vdd / 2} 9u {vdd / 2} 10u {vdd / 2 - 0.4125}
+ 10.001u {vdd / 2} 11u {vdd / 2} 12u {vdd / 2 + 0.4125}
+ 12.001u {vdd / 2 - 0.6} 13u {vdd / 2 - 0.6} 14u {vdd / 2 - 0.6}
+ 14.001u {vdd / 2 - 0.6} 15u {vdd / 2 - 0.6} 16u {vdd / 2 - 0.6 - 0.4125}
+ 16.001u {vdd / 2 - 0.6} 17u {vdd / 2 - 0.6} 18u {vdd / 2 - 0.6 + 0.4125})
vtrk trk 0 pulse({vdd} 0 999.5n 1n 1n 999n 2u)
cp vop 0 5p
cn von 0 5p

.control
tran 2n 18u 0 2n
let vd = v(vop) - v(von)
let worst = 0
let k = 0
while k < 9
  let t1 = (2 * k + 1) * 1u + 10n
  let t2 = t1 + 500n
  meas tran va find vd at=$&t1
  meas tran vb find vd at=$&t2
  let d = (vb - va) * 1e3
  echo "case $&k: held $&va V, change $&d mV"
  if abs(d) gt worst
    let worst = abs(d)
  end
  let k = k + 1
end
let drift_mv = worst
print drift_mv
.endc
.end
