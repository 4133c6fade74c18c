* vtc_ramp ramp current generator

.subckt vtc_ramp VDD VSS IBIAS OUTP OUTN IBOUT

* n mirror, gate on IBIAS, 5 um x 20 um fingers
XMNR1 nr IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNR2 nr IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNR3 nr IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNR4 nr IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS1 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS2 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS3 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS4 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS5 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS6 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS7 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS8 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS9 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS10 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS11 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS12 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS13 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS14 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS15 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS16 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS17 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS18 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS19 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNS20 ns IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNP1 np IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNP2 np IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNP3 np IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNP4 np IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNC1 nc IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNC2 nc IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNC3 nc IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNC4 nc IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNB1 nb IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNB2 nb IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNB3 nb IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNB4 nb IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20

* n cascodes on ncas, 5 um x 3 um fingers
XMNRC1 IBIAS ncas nr VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNRC2 IBIAS ncas nr VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC1 OUTN ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC2 OUTN ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC3 OUTN ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC4 OUTN ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC5 OUTN ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC6 OUTN ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC7 OUTN ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC8 OUTN ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC9 OUTN ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC10 OUTN ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNPC1 pgate ncas np VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNPC2 pgate ncas np VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNCC1 pcas ncas nc VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNCC2 pcas ncas nc VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNBC1 IBOUT ncas nb VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNBC2 IBOUT ncas nb VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3

* n cascode bias and start-up
XMND1 ncas ncas VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XMNST VDD IBIAS ncas VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1

* p mirror, gate on pgate, 9 um x 12 um fingers
XMPR1 pr pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPR2 pr pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPR3 pr pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPR4 pr pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS1 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS2 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS3 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS4 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS5 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS6 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS7 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS8 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS9 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS10 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS11 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS12 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS13 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS14 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS15 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS16 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS17 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS18 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS19 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPS20 ps pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPN1 pn pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPN2 pn pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPN3 pn pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XMPN4 pn pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12

* p cascodes on pcas, 24 um x 6 um fingers
XMPRC1 pgate pcas pr VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPRC2 pgate pcas pr VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPRC3 pgate pcas pr VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC1 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC2 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC3 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC4 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC5 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC6 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC7 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC8 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC9 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC10 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC11 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC12 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC13 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC14 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC15 OUTP pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPNC1 ncas pcas pn VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPNC2 ncas pcas pn VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPNC3 ncas pcas pn VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6

* p cascode bias
XMPD1 pcas pcas VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12

.ends
