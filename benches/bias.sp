* vtc_bias on IBOUT of vtc_ramp, feeding the comparator and the delay stage

* IBIAS stands in for the chip bias generator as in the ramp bench. ICMP
* feeds the diode of vtc_comparator, whose inputs are held apart, and IDLY
* runs into a source at 1.5 V in place of the delay stage's held node.
.param step=20n
.csparam step={step}
Vdd VDD 0 dc {vdd} pwl(0 0 2u {vdd})
Ven enable 0 dc 1 pwl(0 0 2u 1)
Bib VDD ibias I = 10u*v(enable)*max(0, min(1, (v(VDD) - 0.3 - v(ibias))/0.05))
Vp bp 0 1.1
Vn bn 0 1.9
Vstart start 0 dc {vdd} pwl(0 0 2u {vdd})
Vdump dump 0 1.65
X1 VDD 0 ibias bp bn ibout_r start dump vtc_ramp
Vibout ibout ibout_r 0
X2 VDD 0 ibout icmp_b idly vtc_bias
Vicmp icmp_b icmp 0
Vinp inp 0 1.4
Vinn inn 0 1.6
X3 VDD 0 icmp inp inn stop vtc_comparator
Cstop stop 0 20f
Vdly idly 0 1.5

.control

* ramp the supply and IBIAS up together from zero, so every loop must start by itself
tran $&step 40u 0 $&step uic
let icmp = i(vicmp)
let idly = i(vdly)
let reference = i(vibout)
let last = length(icmp) - 1
let icmp_ua = icmp[last]*1e6
let idly_ua = idly[last]*1e6
let ibout_ua = reference[last]*1e6
let ibout_v = v(ibout)[last]
print icmp_ua idly_ua ibout_ua ibout_v

* time the start-up and read the overshoot, skipping the first 100 ns, where
* the uic start moves a few pC in one step
let outside = (abs(icmp/icmp[last] - 1) gt 0.01) + (abs(idly/idly[last] - 1) gt 0.01)
let settle_us = vecmax(time*(outside gt 0))*1e6
let after = time gt 100n
let peak_ibout_ua = vecmax(reference*after)*1e6
let peak_icmp_ua = vecmax(icmp*after)*1e6
let peak_idly_ua = vecmax(idly*after)*1e6
print settle_us peak_ibout_ua peak_icmp_ua peak_idly_ua

* let IBIAS arrive 20 us after the supply
alter @ven[pwl] = [ 0 0 20u 0 22u 1 ]
tran $&step 45u 0 $&step uic
let late_icmp_ua = i(vicmp)[length(i(vicmp)) - 1]*1e6
let late_idly_ua = i(vdly)[length(i(vdly)) - 1]*1e6
print late_icmp_ua late_idly_ua

.endc
.end
