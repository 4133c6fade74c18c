* mim_sizes cap_mim_m3_1 units at the least, the hold array's and the greatest size

.subckt mim_sizes A0 B0 A1 B1 A2 B2 VSS
XC0 A0 B0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1 A1 B1 sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6
XC2 A2 B2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
