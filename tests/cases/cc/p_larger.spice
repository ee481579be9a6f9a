* hand-written test input for tests/test_cc_report.py
.subckt sh_tia_amp vdd vss vop von
X1 cp__a_1_1t0 vop__label1xt0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 cp vop__label1xt1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 cp__a_1_1t1 vop sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 cn von sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 cn__a_2_1t0 von__label2xt0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 cp vop 6e-15
Cw1 vop vss 4e-15
Cw2 cp 0 3e-15
Cw3 cn von 1e-15
Cw4 von vss__label3xn1 2e-15
Cw5 cn vss 5e-16
.ends sh_tia_amp
