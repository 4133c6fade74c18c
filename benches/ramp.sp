* vtc_ramp output currents, output resistance and start-up

* IBIAS comes from an ideal 10 uA source standing in for the chip bias generator,
* and IBOUT is held where the bias cell diode will sit
Vdd VDD 0 dc {vdd} pwl(0 0 2u {vdd})
Ib VDD ibias dc 10u pwl(0 0 2u 10u)
Vp outp 0 1.1
Vn outn 0 1.9
Vb ibout 0 dc {vdd-1.5} pwl(0 0 2u {vdd-1.5})
X1 VDD 0 ibias outp outn ibout vtc_ramp

.control

* measure currents with B_P held at 1.1 V and B_N at 1.9 V
op
let source_ua = i(vp)*1e6
let sink_ua = -i(vn)*1e6
let bias_ua = -i(vb)*1e6
let mismatch_pct = 200*(source_ua - sink_ua)/(source_ua + sink_ua)
let supply_ua = -i(vdd)*1e6
print source_ua sink_ua bias_ua mismatch_pct supply_ua

* sweep OUTP over the swing of B_P and keep the smallest chord resistance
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

* sweep OUTN over the swing of B_N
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

* ramp the supply and IBIAS up from zero, so the loop must start by itself
tran 10n 20u uic
meas tran source_end find i(vp) at=19u
meas tran sink_end find i(vn) at=19u
let start_source_ua = source_end*1e6
let start_sink_ua = -sink_end*1e6
print start_source_ua start_sink_ua

.endc
.end
