* vtc_hold hold capacitors of both halves

.subckt vtc_hold BP TP BN TN VSS

* positive half, 11 units, top plate on BP
XCP1 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCP2 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCP3 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCP4 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCP5 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCP6 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCP7 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCP8 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCP9 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCP10 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCP11 BP TP sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* negative half, 11 units, top plate on BN
XCN1 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCN2 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCN3 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCN4 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCN5 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCN6 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCN7 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCN8 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCN9 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCN10 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCN11 BN TN sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* dummy ring and the three dummies in the middle column, both plates on VSS
XCD1 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD2 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD3 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD4 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD5 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD6 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD7 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD8 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD10 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD11 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD12 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD13 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD18 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD19 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD20 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD21 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD22 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD23 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD24 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD25 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD26 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XCD27 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

.ends
