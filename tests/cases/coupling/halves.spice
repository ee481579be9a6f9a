* the halves at the limit: ck1 into dp/dn 0.35/0.3 fF (dp in two pieces), ck2 into xsp/xsn 0.3/0.35, ck2b into cp/cn 0.451/0.4, ck1b into gp/gn 0.4/0.451; a test input for blocks/sh_tia/coupling.py, typed out by make_cases.py
.subckt sh_tia_amp vdd vss trk vbn
Cg0 trk vss 1e-15
Cg1 trkb vss 1e-15
Cg2 dl1 vss 1e-15
Cg3 ck1 vss 1e-15
Cg4 ck1b vss 1e-15
Cg5 ck2 vss 1e-15
Cg6 ck2b vss 1e-15
Cg7 vbn vss 1e-15
Cg8 gp vss 1e-15
Cg9 gn vss 1e-15
Cg10 cp vss 1e-15
Cg11 cn vss 1e-15
Cg12 dp vss 1e-15
Cg13 dn vss 1e-15
Cg14 xp vss 1e-15
Cg15 xn vss 1e-15
Cg16 xsp vss 1e-15
Cg17 xsn vss 1e-15
C0 ck1 dp__1 1e-16
C1 dp__2 ck1 2.5e-16
C2 ck1 dn 3e-16
C3 ck2 xsp 3e-16
C4 xsn ck2 3.5e-16
C5 ck2b cp 4.51e-16
C6 ck2b cn 4e-16
C7 ck1b gp 4e-16
C8 gn ck1b 4.51e-16
.ends sh_tia_amp
