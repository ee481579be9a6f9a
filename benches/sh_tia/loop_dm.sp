sh_tia differential loop gain by Tian's method, track mode, 5 pF per side
* The loop is broken between the amplifier outputs (rp, rn, which carry the
* 5 pF loads) and the R1 taps of sh_tia_rnet (fp, fn). A voltage source in
* each break and a current source into each amplifier output inject in
* antiphase on the two halves: first the voltages (Tv), then the currents
* (Ti). The loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2) (Middlebrook's
* double injection, which Tian's method reduces to here). pm_deg is 180 deg
* plus the phase of T where |T| crosses 0 dB; fu_mhz is that frequency.

Xamp vdd vss trk ibias xp xn rp rn vcntl vxref vbp sh_tia_amp
Xcmfb vdd vss vs vcmref vcntl vbp sh_tia_cmfb
Xrnet vdd vss vip vin fp fn xp xn vs vcmref vxref sh_tia_rnet

vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 10u
vip vip 0 {vdd / 2}
vin vin 0 {vdd / 2}
vtrk trk 0 {vdd}
cp rp 0 5p
cn rn 0 5p
vbreakp fp rp dc 0 ac 0
vbreakn fn rn dc 0 ac 0
iinjp 0 rp dc 0 ac 0
iinjn 0 rn dc 0 ac 0

.control
* 20 points a decade: on the extracted cells at tt, 10 a decade moved pm_deg
* of loop_dm by 0.13 deg from 40, and each sweep costs its own operating point
alter vbreakp acmag = 0.5
alter vbreakn acmag = -0.5
ac dec 20 1k 1g
let tv = -(v(rp) - v(rn)) / (v(fp) - v(fn))
alter vbreakp acmag = 0
alter vbreakn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = -0.5
ac dec 20 1k 1g
let iforward = -(i(vbreakp) - i(vbreakn))
let ireturn = iforward - 1
let ti = -ireturn / iforward
let tv = ac1.tv
let t = (tv * ti - 1) / (tv + ti + 2)
let mag_db = db(t)
let phase_deg = 180 / pi * cph(t)
meas ac dc_gain_db find mag_db at=1k
meas ac fu when mag_db=0
meas ac phase_fu find phase_deg when mag_db=0
let pm_deg = 180 + phase_fu
let fu_mhz = fu / 1e6
print dc_gain_db fu_mhz pm_deg
.endc
.end
