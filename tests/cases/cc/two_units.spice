* hand-written test input for tests/test_cc_report.py
.subckt sh_tia_amp vdd vss vop von
X1 cp__a_1_1t0 vop__label1xt0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 cp vop__label1xt1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 cn__a_2_1t0 von__label2xt0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 cn von sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 vop__label1xt0 gp__a_5_5t0 vss vdd sky130_fd_pr__nfet_01v8 w=1 l=1
R0 vop__label1xt0 vop__label1xt1 12.5
Cw0 cp__a_1_1t0 vop__label1xt0 4e-15
Cw1 vop__label1xt1 cp 1e-15
Cw2 vop__label1xt0 vss 3e-15
Cw3 vss__label3xn5 vop 2e-15
Cw4 cp__a_1_1t0 0 0.5e-15
Cw5 cp vss__label3xn7 2.5e-16
Cw6 vop__label1xt0 gp__a_5_5n1 7e-15
Cw7 cp vdd 9e-15
Cw8 cp__a_1_1t0 cn__a_2_1t0 6e-15
Cw9 vop von 8e-15
Cw10 cpx__a_9_9t0 vop 5e-15
Cw11 vopx vss 5e-15
Cw12 cn__a_2_1t0 von__label2xt0 2e-15
Cw13 von vss 1e-15
Cw14 cn 0 7.5e-16
.ends sh_tia_amp
