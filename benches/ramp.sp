* vtc_ramp output currents, output resistance and start-up

* IBIAS stands in for the chip bias generator: 10 uA scaled by the enable
* node, fading to nothing within 50 mV of a ceiling at VDD - 0.3 V, as a
* p-channel mirror output would. START is held high, so the currents are
* steered onto B_P and B_N, and DUMP sits at VCM. IBOUT runs into vtc_bias
* through a source that the compliance sweep moves, and vtc_bias has a
* supply of its own so that VDD carries the ramp's current alone. ICMP and
* IDLY run into sources where the comparator's diode and the delay
* stage's held node sit.
Vdd VDD 0 dc {vdd} pwl(0 0 2u {vdd})
Vddb vddb 0 dc {vdd} pwl(0 0 2u {vdd})
Ven enable 0 dc 1 pwl(0 0 2u 1)
Bib VDD ibias I = 10u*v(enable)*max(0, min(1, (v(VDD) - 0.3 - v(ibias))/0.05))
Vp bp 0 1.1
Vn bn 0 1.9
Vstart start 0 dc {vdd} pwl(0 0 2u {vdd})
Vdump dump 0 1.65
X1 VDD 0 ibias bp bn ibout_r start dump vtc_ramp
Vb ibout ibout_r 0
X2 vddb 0 ibout icmp idly vtc_bias
Vcmp icmp 0 1.2
Vdly idly 0 1.5

* Keep the step at 5 ns or less, because at 10 ns the output currents ring
* from one point to the next and the last point reads up to 0.15 uA low.
.param step=5n
.csparam step={step}

.control

* measure currents with B_P held at 1.1 V and B_N at 1.9 V
op
let source_ua = i(vp)*1e6
let sink_ua = -i(vn)*1e6
let bias_ua = i(vb)*1e6
let mismatch_pct = 200*(source_ua - sink_ua)/(source_ua + sink_ua)
let supply_ua = -i(vdd)*1e6
print source_ua sink_ua bias_ua mismatch_pct supply_ua

* sweep B_P over its swing and keep the smallest chord resistance
dc vp 0.3 1.8 0.05
let current = i(vp)
let index = 0
let smallest = 1e15
while index < length(current) - 1
  let chord = 0.05/(current[index] - current[index+1])
  if chord < smallest
    let smallest = chord
  end
  let index = index + 1
end
let rout_source_mohm = smallest/1e6
print rout_source_mohm

* Read how outp follows B_P over the starts, 0.3 V to 1.3 V: the bow of its
* middle from the straight line through its ends is the quadratic part
let drain = v(x1.outp)
let drain_bow_p_mv = 1e3*abs(drain[10] - (drain[0] + drain[20])/2)
let drain_spread_p_mv = 1e3*(vecmax(drain[0,20]) - vecmin(drain[0,20]))
print drain_bow_p_mv drain_spread_p_mv

* sweep B_N over its swing
dc vn 1.2 2.7 0.05
let current = -i(vn)
let index = 0
let smallest = 1e15
while index < length(current) - 1
  let chord = 0.05/(current[index+1] - current[index])
  if chord < smallest
    let smallest = chord
  end
  let index = index + 1
end
let rout_sink_mohm = smallest/1e6
print rout_sink_mohm

* read how outn follows B_N over the starts, 1.7 V to 2.7 V
let drain = v(x1.outn)
let drain_bow_n_mv = 1e3*abs(drain[20] - (drain[10] + drain[30])/2)
let drain_spread_n_mv = 1e3*(vecmax(drain[10,30]) - vecmin(drain[10,30]))
print drain_bow_n_mv drain_spread_n_mv

* Move IBOUT from 1.5 V above the bias cell's diode to 2.5 V below it with
* the series source, and read the current while IBOUT is within 0.9 V to
* VDD - 1 V. Print the figures only when the sweep reached both ends.
dc vb -1.5 2.5 0.05
let inside = (v(ibout_r) ge 0.9 - 1e-6) * (v(ibout_r) le v(VDD) - 1.0 + 1e-6)
let bias_low_ua = vecmin(i(vb)*inside + (1 - inside))*1e6
let bias_high_ua = vecmax(i(vb)*inside)*1e6
let ibout_low_v = vecmin(v(ibout_r)*inside + 10*(1 - inside))
let ibout_high_v = vecmax(v(ibout_r)*inside)
let ibout_top_v = v(VDD)[0] - 1.0
print ibout_low_v ibout_high_v ibout_top_v
if ibout_low_v < 0.95 & ibout_high_v > ibout_top_v - 0.05
  print bias_low_ua bias_high_ua
else
  echo "Error: the IBOUT sweep did not reach 0.9 V and VDD - 1 V"
end

* ramp the supply and IBIAS up together from zero, so the loop must start by itself
tran $&step 40u 0 $&step uic
let source = i(vp)
let sink = -i(vn)
let start_source_ua = source[length(source) - 1]*1e6
let start_sink_ua = sink[length(sink) - 1]*1e6
let outside = (abs(source*1e6/start_source_ua - 1) gt 0.01) + (abs(sink*1e6/start_sink_ua - 1) gt 0.01)
let settle_us = vecmax(time*(outside gt 0))*1e6
* skip the first 100 ns, where the uic start moves a few pC in one step
let peak_sink_ua = vecmax(sink*(time gt 100n))*1e6
let peak_ibias_v = vecmax(v(ibias))
print start_source_ua start_sink_ua settle_us peak_sink_ua peak_ibias_v

* let IBIAS arrive 20 us after the supply
alter @ven[pwl] = [ 0 0 20u 0 22u 1 ]
tran $&step 45u 0 $&step uic
let late_source_ua = i(vp)[length(i(vp)) - 1]*1e6
let late_sink_ua = -i(vn)[length(i(vn)) - 1]*1e6
print late_source_ua late_sink_ua

.endc
.end
