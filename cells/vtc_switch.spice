* vtc_switch sampling switches of one half

.subckt vtc_switch VDD VSS IN T B VREF VCM SB ST SC

* phase complements
XMI1N sbn SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMI1P sbn SB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XMI2N stn ST VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMI2P stn ST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XMI3N scn SC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMI3P scn SC VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5

* bootstrapped input switch, four 5 um fingers
XMS1 T g IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMS2 T g IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMS3 T g IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMS4 T g IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5

* bootstrap capacitor, top plate on ct
XCB ct bot sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* charge the capacitor to VDD while ST is low
XMC1 bot stn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMC2 ct g VDD ct sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* put the capacitor across gate and input while ST is high
XMB1 g pg ct ct sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XMB2 bot g IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMB3 pg ST bot VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMB4 pg g bot VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMB5 pg ST VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

* discharge the gate through a device held at VDD
XMD1 g VDD dis VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XMD2 dis stn VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5

* T to VCM
XMTN1 T SC VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMTN2 T SC VCM VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMTP1 T scn VCM VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XMTP2 T scn VCM VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XMTP3 T scn VCM VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XMTP4 T scn VCM VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5

* B to VREF, the p-channel device four times as wide for VREFN
XMRN1 B SB VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMRN2 B SB VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMRN3 B SB VREF VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMRP1 B sbn VREF VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMRP2 B sbn VREF VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMRP3 B sbn VREF VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMRP4 B sbn VREF VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMRP5 B sbn VREF VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMRP6 B sbn VREF VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5

.ends
