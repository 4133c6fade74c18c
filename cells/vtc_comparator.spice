* vtc_comparator continuous-time comparator

.subckt vtc_comparator VDD VSS ICMP INP INN STOP

* bias mirror, 2.5 um x 1 um fingers, four to each 10 uA unit
XMB1 ICMP ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMB2 ICMP ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMB3 ICMP ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMB4 ICMP ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT1 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT2 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT3 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT4 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT5 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT6 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT7 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT8 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT9 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT10 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT11 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT12 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT13 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT14 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT15 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT16 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT17 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT18 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT19 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT20 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT21 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT22 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT23 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT24 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT25 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT26 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT27 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT28 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT29 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT30 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT31 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT32 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT33 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT34 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT35 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT36 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT37 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT38 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT39 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMT40 tail ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS1 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS2 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS3 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS4 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS5 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS6 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS7 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS8 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS9 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS10 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS11 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1
XMS12 o2 ICMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=1

* input pair, 5 um x 1 um fingers, cross-quad
XMA1 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA2 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA3 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA4 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA5 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA6 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA7 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA8 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA9 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA10 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA11 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA12 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA13 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA14 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA15 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA16 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA17 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA18 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA19 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMA20 a INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP1 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP2 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP3 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP4 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP5 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP6 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP7 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP8 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP9 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP10 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP11 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP12 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP13 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP14 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP15 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP16 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP17 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP18 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP19 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMP20 o1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1

* pair dummies, one at each end of both rows
XMD1 tail VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMD2 tail VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMD3 tail VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XMD4 tail VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1

* load mirror, 2.5 um x 2.5 um fingers
XML1 a a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2.5
XML2 a a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2.5
XML3 a a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2.5
XML4 a a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2.5
XMO1 o1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2.5
XMO2 o1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2.5
XMO3 o1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2.5
XMO4 o1 a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=2.5

* gain stage
XMG1 o2 o1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=1

* output inverters
XMI1N o3 o2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMI1P o3 o2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMI2N STOP o3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMI2P STOP o3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5

.ends
