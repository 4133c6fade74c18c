* vtc_ramp output currents under mismatch

* IBIAS is an ideal 10 uA here, so each ratio to it is the chain's own error.
* B_P and B_N are held where the slope is measured, START is high and DUMP
* sits at VCM. IBOUT runs into vtc_bias, whose ICMP and IDLY run into
* sources where the comparator's diode and the delay stage's node sit.
Vdd VDD 0 {vdd}
Ib VDD ibias 10u
Vp bp 0 1.1
Vn bn 0 1.9
Vstart start 0 {vdd}
Vdump dump 0 1.65
X1 VDD 0 ibias bp bn ibout start dump vtc_ramp
X2 VDD 0 ibout icmp idly vtc_bias
Vcmp icmp 0 1.2
Vdly idly 0 1.5

.control
op

* output currents and their ratios to IBIAS
let source_ua = i(vp)*1e6
let sink_ua = -i(vn)*1e6
let source_gain = source_ua/10
let sink_gain = sink_ua/10
let current_mismatch_pct = 200*(source_ua - sink_ua)/(source_ua + sink_ua)
print source_ua sink_ua source_gain sink_gain current_mismatch_pct
.endc
.end
