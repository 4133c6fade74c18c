* vtc_bias bias currents for the comparator and the delay stage

.subckt vtc_bias VDD VSS IBOUT ICMP IDLY

* reference diode, taking the 10 uA that IBOUT of vtc_ramp sinks
XMD1 IBOUT IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMD2 IBOUT IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMD3 IBOUT IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMD4 IBOUT IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

* always-on source of the delay stage, on the diode's own line
XMO1 IDLY IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMO2 IDLY IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMO3 IDLY IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMO4 IDLY IBOUT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

* filtered line of the comparator's source, through a long device held on
XMR pgc VSS IBOUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
XCF pgc VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* comparator source
XMC1 ICMP pgc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMC2 ICMP pgc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMC3 ICMP pgc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMC4 ICMP pgc VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4

.ends
