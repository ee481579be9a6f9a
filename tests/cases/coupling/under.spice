* clocks into vbn 0.99 fF in all, ck1 0.3 fF into dp and 0.1 fF into dn; a test input for blocks/sh_tia/coupling.py, typed out by make_cases.py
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
C0 ck2 vbn 4.9e-16
C1 ck1b vbn__3 5e-16
C2 ck1 dp 3e-16
C3 dn ck1 1e-16
.ends sh_tia_amp
