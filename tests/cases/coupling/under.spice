* clocks into vbn 0.99 fF in all, ck1 0.3 fF into dp and 0.1 fF into dn; a test input for blocks/sh_tia/coupling.py
.subckt sh_tia_amp vdd vss trk vbn
X0 trk trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 trkb trkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 dl1 dl1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 ck1 ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 ck1b ck1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 ck2 ck2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X6 ck2b ck2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X9 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 ck2 vbn 0.49f
C1 ck1b vbn__3 5e-16
C2 ck1 dp 0.3f
C3 dn ck1 0.1f
.ends sh_tia_amp
