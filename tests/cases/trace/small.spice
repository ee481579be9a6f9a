* a small extracted cell, written by hand as a test input for blocks/sh_tia/trace.py
.subckt small a b vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 a b sky130_fd_pr__cap_mim_m3_1 l=11.2 w=11.2
C0 a vss 2e-15
C1 a b 5e-16
C2 b vss 1.5e-15
C3 a__2 vss 3e-16
C4 ab vss 4e-15
.ends small
