* vtc_ramp ramp current generator, with its steering switches and filter capacitors

.subckt vtc_ramp VDD VSS IBIAS BP BN IBOUT START DUMP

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
XMNSC1 outn ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC2 outn ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC3 outn ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC4 outn ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC5 outn ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC6 outn ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC7 outn ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC8 outn ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC9 outn ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XMNSC10 outn ncas ns VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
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
XMPSC1 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC2 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC3 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC4 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC5 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC6 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC7 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC8 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC9 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC10 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC11 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC12 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC13 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC14 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPSC15 outp pcas ps VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPNC1 ncas pcas pn VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPNC2 ncas pcas pn VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XMPNC3 ncas pcas pn VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6

* p cascode bias
XMPD1 pcas pcas VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12

* p steering pair: outp to BP from START on, to DUMP otherwise, gates
* driven between gp (on) and VDD (off), four 5 um x 0.5 um fingers each;
* the short fingers keep the gate charge that each edge pumps into gp small
XSPB1 BP pgb outp VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XSPB2 BP pgb outp VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XSPB3 BP pgb outp VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XSPB4 BP pgb outp VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XSPD1 DUMP pgd outp VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XSPD2 DUMP pgd outp VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XSPD3 DUMP pgd outp VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XSPD4 DUMP pgd outp VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5

* n steering pair: BN to outn from START on, DUMP otherwise, gates driven
* between VSS (off) and gn (on), one 10 um x 1 um finger each
XSNB BN ngb outn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
XSND DUMP ngd outn VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1

* gp, the p pair's on level: 5 uA through half an n mirror unit under an
* n cascode finger on ncas, so gp sits where ns does (0.4 V to 0.6 V)
XGPT gpt gpt VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XGPC gpt ncas gp VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3
XGPM1 gp IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20
XGPM2 gp IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20

* gn, the n pair's on level: 2.5 uA from a p mirror finger and a p cascode
* finger into a replica of the n switch (at the switch's current density)
* on a diode at the n mirror's density, so outn sits near IBIAS (1.2 V)
XGNM gna pgate VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9 l=12
XGNC gn pcas gna VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=6
XGNR gn gn nl VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1
XGNL nl nl VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=20

* steering drivers; at START rising each dump switch opens one stage before
* its B switch closes, so no current flows from DUMP into B
XIP1 startb START VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XIN1 startb START VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XIP2 sd startb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XIN2 sd startb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XIP3 pgd startb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XIN3 pgd startb gp VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XIP4 pgb sd VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XIN4 pgb sd gp VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XIP5 ngd START gn VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XIN5 ngd START VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
XIP6 ngb startb gn VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
XIN6 ngb startb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5

* filter capacitors on the gate lines and the on levels, 30 um x 30 um MIM
* units, top plate on the line and bottom plate on the line's supply; gp
* takes the p switches' gate charge at every edge, so it has six, and gn
* keeps one so that it settles within about 20 periods of its pumping
XCIB IBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCNC ncas VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCPG pgate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCPC pcas VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCGP1 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCGP2 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCGP3 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCGP4 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCGP5 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCGP6 gp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCGN gn VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
