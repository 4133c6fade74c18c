* vtc_ramp output currents under mismatch

* IBIAS is an ideal 10 uA here, so each ratio to it is the chain's own error.
* B_P and B_N are held where the slope is measured.
Vdd VDD 0 {vdd}
Ib VDD ibias 10u
Vp outp 0 1.1
Vn outn 0 1.9
Vb ibout 0 {vdd-1.5}
X1 VDD 0 ibias outp outn ibout vtc_ramp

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
