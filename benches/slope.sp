* vtc ramp slope of both halves under mismatch

* IBIAS is an ideal 10 uA, so the currents carry the chain's own error only.
* START is high and DUMP sits at VCM, and IBOUT runs into vtc_bias.
Vdd VDD 0 {vdd}
Ib VDD ibias 10u
Vp rampp 0 1.1
Vn rampn 0 1.9
Vstart start 0 {vdd}
Vdump dump 0 1.65
X1 VDD 0 ibias rampp rampn ibout start dump vtc_ramp
X3 VDD 0 ibout icmp idly vtc_bias
Vcmp icmp 0 1.2
Vdly idly 0 1.5

* B_P and B_N swing in antiphase, as in a conversion, so a capacitance
* between them loads each half twice. The T plates are held at the input
* common mode and are AC ground.
Vbp bp 0 dc 1.1 ac 1
Vbn bn 0 dc 1.9 ac 1 180
Vtp tp 0 1.65
Vtn tn 0 1.65
X2 bp tp bn tn 0 vtc_hold

.control

* measure the ramp currents with B_P at 1.1 V and B_N at 1.9 V
op
let source_ua = i(vp)*1e6
let sink_ua = -i(vn)*1e6
print source_ua sink_ua

* measure each half's capacitance at 1 MHz
ac lin 1 1meg 1meg
let cap_p_ff = imag(-i(vbp)/v(bp))/(2*pi*1e6)*1e15
let cap_n_ff = imag(-i(vbn)/v(bn))/(2*pi*1e6)*1e15
print cap_p_ff cap_n_ff

.endc
.end
