sh_tia common-mode (CMFB) loop gain by Tian's method, track mode, 5 pF per side
* The CMFB loop is broken on vcntl between the output of sh_tia_cmfb (r)
* and the sink gates in sh_tia_amp (f). A voltage source in the break, then
* a current source into r, inject; the loop gain is
* T = (Tv Ti - 1) / (Tv + Ti + 2) as in loop_dm. pm_deg is 180 deg plus the
* phase of T where |T| crosses 0 dB; fu_mhz is that frequency.

Xamp vdd vss trk ibias xp xn vop von f vxref vbp sh_tia_amp
Xcmfb vdd vss vs vcmref r vbp sh_tia_cmfb
Xrnet vdd vss vip vin vop von xp xn vs vcmref vxref sh_tia_rnet

vdd vdd 0 {vdd}
vss vss 0 0
iibias vdd ibias 10u
vip vip 0 {vdd / 2}
vin vin 0 {vdd / 2}
vtrk trk 0 {vdd}
cp vop 0 5p
cn von 0 5p
vbreak f r dc 0 ac 0
iinj 0 r dc 0 ac 0

.control
* 20 points a decade: on the extracted cells at tt, 10 a decade moved pm_deg
* of loop_dm by 0.13 deg from 40, and each sweep costs its own operating point
alter vbreak acmag = 1
ac dec 20 1k 1g
let tv = -v(r) / v(f)
alter vbreak acmag = 0
alter iinj acmag = 1
ac dec 20 1k 1g
let iforward = -i(vbreak)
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
