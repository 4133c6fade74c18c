* vtc_ramp small-signal output impedance at three points of each swing

* IBIAS comes from an ideal 10 uA source standing in for the chip bias
* generator. START is high, DUMP sits at VCM and IBOUT runs into vtc_bias.
Vdd VDD 0 {vdd}
Ib VDD ibias 10u
Vp bp 0 dc 0.325 ac 1
Vn bn 0 dc 1.225 ac 1
Vstart start 0 {vdd}
Vdump dump 0 1.65
X1 VDD 0 ibias bp bn ibout start dump vtc_ramp
X2 VDD 0 ibout icmp idly vtc_bias
Vcmp icmp 0 1.2
Vdly idly 0 1.5

.control

* Create the figures before any analysis, so that they live in the const plot;
* a vector made under one AC plot is gone once the next AC run starts.
let zout_source_low_mohm = 0
let zout_source_mid_mohm = 0
let zout_source_high_mohm = 0
let zout_sink_low_mohm = 0
let zout_sink_mid_mohm = 0
let zout_sink_high_mohm = 0

* step both outputs along their swings, with 1 V of AC on each
ac lin 1 1 1
let zout_source_low_mohm = 1/mag(i(vp))/1e6
let zout_sink_low_mohm = 1/mag(i(vn))/1e6

alter vp dc = 1.125
alter vn dc = 1.925
ac lin 1 1 1
let zout_source_mid_mohm = 1/mag(i(vp))/1e6
let zout_sink_mid_mohm = 1/mag(i(vn))/1e6

alter vp dc = 1.775
alter vn dc = 2.675
ac lin 1 1 1
let zout_source_high_mohm = 1/mag(i(vp))/1e6
let zout_sink_high_mohm = 1/mag(i(vn))/1e6

print zout_source_low_mohm zout_source_mid_mohm zout_source_high_mohm
print zout_sink_low_mohm zout_sink_mid_mohm zout_sink_high_mohm

.endc
.end
