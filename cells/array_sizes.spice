* array_sizes common-centroid MIM arrays at the ends of the unit range

.subckt array_sizes A0T A0B B0T B0B C0T C0B D0 A1T A1B D1 A2T A2B B2T B2B D2 P3T P3B N3T N3B D3 VSS

* array 0, 2 um x 2 um units, 3 of A, 4 of B and 1 of C on 3 rows
XA0_1 A0T A0B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XA0_2 A0T A0B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XA0_3 A0T A0B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB0_1 B0T B0B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB0_2 B0T B0B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB0_3 B0T B0B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XB0_4 B0T B0B sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC0_1 C0T C0B sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* array 1, one 30 um x 30 um unit
XA1_1 A1T A1B sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* array 2, 2.005 um x 4.995 um units, 2 of A and 2 of B on 1 row
XA2_1 A2T A2B sky130_fd_pr__cap_mim_m3_1 w=2.005 l=4.995
XA2_2 A2T A2B sky130_fd_pr__cap_mim_m3_1 w=2.005 l=4.995
XB2_1 B2T B2B sky130_fd_pr__cap_mim_m3_1 w=2.005 l=4.995
XB2_2 B2T B2B sky130_fd_pr__cap_mim_m3_1 w=2.005 l=4.995

* array 3, 2.885 um x 2 um units, 3 of P and 3 of N on 3 rows, N drawn downward
XP3_1 P3T P3B sky130_fd_pr__cap_mim_m3_1 w=2.885 l=2
XP3_2 P3T P3B sky130_fd_pr__cap_mim_m3_1 w=2.885 l=2
XP3_3 P3T P3B sky130_fd_pr__cap_mim_m3_1 w=2.885 l=2
XN3_1 N3T N3B sky130_fd_pr__cap_mim_m3_1 w=2.885 l=2
XN3_2 N3T N3B sky130_fd_pr__cap_mim_m3_1 w=2.885 l=2
XN3_3 N3T N3B sky130_fd_pr__cap_mim_m3_1 w=2.885 l=2
.ends
