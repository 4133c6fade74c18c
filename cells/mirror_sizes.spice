* mirror_sizes current mirrors at the ends of the sizes that fogmatch.mirror draws

.subckt mirror_sizes D1R D1O C1 VDD1 D2R D2O D3R D3O C3 VDD3 D4R D4O C4 D5O D5R D5P D6R D6O VDD6 D7O D7R C7 VDD7
+ D8R D8O C8 VSS

* 1: p mirror, 2.905 um x 1.575 um fingers, 0.6 um x 13.8 um cascodes
XM1R1 m1r D1R VDD1 VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.575
XM1R2 m1r D1R VDD1 VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.575
XM1R3 m1r D1R VDD1 VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.575
XM1R4 m1r D1R VDD1 VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.575
XM1O1 m1o D1R VDD1 VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.575
XM1O2 m1o D1R VDD1 VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.575
XM1O3 m1o D1R VDD1 VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.575
XM1O4 m1o D1R VDD1 VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=1.575
XM1RC1 D1R C1 m1r VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=13.8
XM1RC2 D1R C1 m1r VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=13.8
XM1OC1 D1O C1 m1o VDD1 sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=13.8

* 2: n mirror without cascodes, 0.42 um x 0.5 um fingers
XM2R1 D2R D2R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM2R2 D2R D2R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM2R3 D2R D2R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM2R4 D2R D2R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM2O1 D2O D2R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM2O2 D2O D2R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM2O3 D2O D2R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM2O4 D2O D2R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

* 3: p mirror, 14.3 um x 20.2 um fingers, 0.42 um x 0.5 um cascodes
XM3R1 m3r D3R VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=14.3 l=20.2
XM3R2 m3r D3R VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=14.3 l=20.2
XM3R3 m3r D3R VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=14.3 l=20.2
XM3R4 m3r D3R VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=14.3 l=20.2
XM3O1 m3o D3R VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=14.3 l=20.2
XM3O2 m3o D3R VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=14.3 l=20.2
XM3O3 m3o D3R VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=14.3 l=20.2
XM3O4 m3o D3R VDD3 VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=14.3 l=20.2
XM3RC1 D3R C3 m3r VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM3OC1 D3O C3 m3o VDD3 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* 4: n mirror, 2.905 um x 1.575 um fingers, 28.06 um x 20.2 um cascodes
XM4R1 m4r D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4R2 m4r D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4R3 m4r D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4R4 m4r D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4O1 m4o D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4O2 m4o D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4O3 m4o D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4O4 m4o D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4O5 m4o D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4O6 m4o D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4O7 m4o D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4O8 m4o D4R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM4RC1 D4R C4 m4r VSS sky130_fd_pr__nfet_g5v0d10v5 w=28.06 l=20.2
XM4OC1 D4O C4 m4o VSS sky130_fd_pr__nfet_g5v0d10v5 w=28.06 l=20.2
XM4OC2 D4O C4 m4o VSS sky130_fd_pr__nfet_g5v0d10v5 w=28.06 l=20.2

* 5: n mirror without cascodes, l = 1.575 um, a ratioed unit in O, reference second
XM5O1 D5O D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM5O2 D5O D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM5O3 D5O D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM5O4 D5O D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM5O5 D5O D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.575
XM5O6 D5O D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.575
XM5O7 D5O D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.575
XM5O8 D5O D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.575
XM5R1 D5R D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM5R2 D5R D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM5R3 D5R D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM5R4 D5R D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.905 l=1.575
XM5P1 D5P D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.575
XM5P2 D5P D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.575
XM5P3 D5P D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.575
XM5P4 D5P D5R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.575

* 6: p mirror without cascodes, 0.42 um x 0.5 um fingers
XM6R1 D6R D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6R2 D6R D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6R3 D6R D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6R4 D6R D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6O1 D6O D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6O2 D6O D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6O3 D6O D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6O4 D6O D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6O5 D6O D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6O6 D6O D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6O7 D6O D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XM6O8 D6O D6R VDD6 VDD6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5

* 7: p mirror, 2.905 um x 0.5 um fingers, 2.905 um x 5 um cascodes, reference last
XM7O1 m7o D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7O2 m7o D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7O3 m7o D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7O4 m7o D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7O5 m7o D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7O6 m7o D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7O7 m7o D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7O8 m7o D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7R1 m7r D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7R2 m7r D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7R3 m7r D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7R4 m7r D7R VDD7 VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=0.5
XM7OC1 D7O C7 m7o VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=5
XM7OC2 D7O C7 m7o VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=5
XM7RC1 D7R C7 m7r VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=5
XM7RC2 D7R C7 m7r VDD7 sky130_fd_pr__pfet_g5v0d10v5 w=2.905 l=5

* 8: n mirror, 0.42 um x 0.5 um fingers and cascodes
XM8R1 m8r D8R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM8R2 m8r D8R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM8R3 m8r D8R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM8R4 m8r D8R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM8O1 m8o D8R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM8O2 m8o D8R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM8O3 m8o D8R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM8O4 m8o D8R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM8RC1 D8R C8 m8r VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XM8OC1 D8O C8 m8o VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5

.ends
