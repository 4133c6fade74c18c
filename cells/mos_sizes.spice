* mos_sizes thick-oxide rows at the ends of their ranges and at odd multiples of 5 nm

.subckt mos_sizes D0 G0 D1 G1 W1 D2 G2 D3 G3 W3 D4 G4 D5 G5 W5 D6 G6 D7 G7 W7 D8 G8 VSS

* row 0, narrowest and shortest finger, one finger, ring 0.29 um
XM0 D0 G0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

* row 1, narrowest finger with dummies, two fingers, ring 0.29 um
XM1A D1 G1 W1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM1B D1 G1 W1 W1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* row 2, odd multiples of 5 nm, two fingers, ring 0.605 um
XM2A D2 G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.005
XM2B D2 G2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.005

* row 3, narrow odd finger, three fingers, ring 1.055 um
XM3A D3 G3 W3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=0.665 l=0.505
XM3B D3 G3 W3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=0.665 l=0.505
XM3C D3 G3 W3 W3 sky130_fd_pr__pfet_g5v0d10v5 w=0.665 l=0.505

* row 4, fingers of two widths with dummies, ring 0.295 um
XM4A D4 G4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.505
XM4B D4 G4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.005 l=0.505
XM4C D4 G4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.005 l=0.505
XM4D D4 G4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.505

* row 5, longest finger
XM5 D5 G5 W5 W5 sky130_fd_pr__pfet_g5v0d10v5 w=5.005 l=20.2

* row 6, widest finger that a ring reaches in a row of eight gates (LU.2), with dummies
XM6A D6 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=28.07 l=5
XM6B D6 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=28.07 l=5
XM6C D6 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=28.07 l=5
XM6D D6 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=28.07 l=5
XM6E D6 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=28.07 l=5
XM6F D6 G6 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=28.07 l=5

* row 7, widest finger that the models cover, in a short row
XM7A D7 G7 W7 W7 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1.005
XM7B D7 G7 W7 W7 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1.005

* row 8, ten fingers of unequal widths with dummies, the widest at the most that the
* ring reaches with the others as they are (LU.2)
XM8A D8 G8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.815 l=2.065
XM8B D8 G8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.47 l=2.065
XM8C D8 G8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.415 l=2.065
XM8D D8 G8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.51 l=2.065
XM8E D8 G8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.495 l=2.065
XM8F D8 G8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.78 l=2.065
XM8G D8 G8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4.855 l=2.065
XM8H D8 G8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=28.07 l=2.065
XM8I D8 G8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.88 l=2.065
XM8J D8 G8 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6.34 l=2.065

.ends
