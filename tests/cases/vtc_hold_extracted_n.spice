* vtc_hold extracted and cut down to four units, 100 fF across C_H of the p half and 200 fF across the n half
.subckt vtc_hold BP TP BN TN VSS
Cw0 BN BP 5.7e-15
Cw1 BN TN 1.5e-13
Cw2 TN BN 50f
Cw3 BP TP 1.0e-13
Cw4 BN VSS 5.8e-14
Cw5 TN TP 8.1e-15
X0 BP TP sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
X1 BN TN sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
X2 BP TP sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
X3 BN TN sky130_fd_pr__cap_mim_m3_1 l=9.6 w=9.6
.ends vtc_hold
