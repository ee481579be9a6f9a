* wiring of the pairs: dp in two pieces with 5 fF between them and 2 fF to node 0, 0.5 fF from a piece of dn to vdd, 0.3 fF from xp to xn, 1.2 fF from a piece of xn to vdd; a test input for blocks/sh_tia/coupling.py, typed out by make_cases.py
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
C0 dp__1 dp__2 5e-15
C1 dp__1 0 2e-15
C2 dn__2 vdd 5e-16
C3 xp xn 3e-16
C4 xn__1 vdd 1.2e-15
.ends sh_tia_amp
