* vtc_ramp steered onto vtc_hold over a run of conversions, with vtc_bias

* IBIAS is an ideal 10 uA from outside the block and DUMP is held at VCM.
* The hold switches are ideal: they set B_P and B_N to each start while the
* T plates sit at VCM, and open at 50 ns, 7 ns before START. START is an
* ideal gate of the window pulse with STOP, standing in for vtc_phases.
* ICMP runs into a source at 1.2 V, where the comparator's diode sits, and
* IDLY into a source at 1.5 V in place of the delay stage's held node.
.param step=0.1n period=100n warm=15
.csparam step={step}
.csparam period={period}
.csparam warm={warm}
Vdd VDD 0 {vdd}
Ib VDD ibias 10u
Vdump dump 0 1.65
Vtp tp 0 1.65
Vtn tn 0 1.65
Vdly idly 0 1.5

* cells, with IBOUT and ICMP read through zero-volt sources
X1 VDD 0 ibias bp bn ibout_r start dump vtc_ramp
Vibout ibout ibout_r 0
X2 VDD 0 ibout icmp_b idly vtc_bias
Vicmp icmp_b icmp 0
X3 bp tp bn tn 0 vtc_hold
Vcmp icmp 0 1.2

* Hold B at each start from 34 ns to 50 ns of a period. The gate lines are
* pumped by the switches' gate charge at every edge, so the first periods
* convert a mid-range start until the lines sit in their periodic state.
Vhold hold 0 pulse(0 1 34n 0.1n 0.1n 16n {period})
Sp bp sp hold 0 holdswitch
Sn bn sn hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

* Start B_P and B_N symmetrically about 1.5 V, five differential starts
* over the input range after the warm-up at a start of 1.4 V
.param t0={warm*period}
Vsp sp 0 pwl(0 0.8 {t0} 0.8
+ {t0+0*period+1n} 1.3 {t0+1*period} 1.3
+ {t0+1*period+1n} 0.3 {t0+2*period} 0.3
+ {t0+2*period+1n} 1.05 {t0+3*period} 1.05
+ {t0+3*period+1n} 0.55 {t0+4*period} 0.55
+ {t0+4*period+1n} 0.8)
Vsn sn 0 pwl(0 2.2 {t0} 2.2
+ {t0+0*period+1n} 1.7 {t0+1*period} 1.7
+ {t0+1*period+1n} 2.7 {t0+2*period} 2.7
+ {t0+2*period+1n} 1.95 {t0+3*period} 1.95
+ {t0+3*period+1n} 2.45 {t0+4*period} 2.45
+ {t0+4*period+1n} 2.2)

* Steer onto B from 57 ns until the window ends at 133 ns or STOP rises,
* STOP being ideal here, 50 mV after the crossing
Vgo go 0 pulse(0 1 56.9n 0.2n 0.2n 75.8n {period})
Bstop stop 0 V = {vdd}*(0.5 + 0.5*tanh((v(bp) - v(bn) - 0.05)/0.01))
Bstart start 0 V = {vdd}*v(go)*(0.5 - 0.5*tanh((v(stop) - {vdd}/2)/0.05))
Ehalf half 0 VDD 0 0.5

.control
let tstop = (warm + 5)*period + 40n
tran $&step $&tstop 0 $&step

* read the five conversions after the warm-up
let k = 1
while k <= 5
  let started = (warm + k - 1)*period + 57n
  let before = started - 1n
  let after = started + 5n
  let ended = started + 76n
  meas tran stopped when v(stop)=v(half) rise=1 from=$&started to=$&ended
  meas tran crossed when v(bp)=v(bn) cross=1 from=$&started to=$&stopped
  meas tran start_p find v(bp) at=$&before
  meas tran start_n find v(bn) at=$&before
  meas tran time_p trig at=$&started targ v(bp) val=1.45 rise=1 td=$&started
  meas tran time_n trig at=$&started targ v(bn) val=1.55 fall=1 td=$&started
  meas tran outp0 find v(x1.outp) at=$&before
  meas tran outp1 find v(x1.outp) at=$&after
  meas tran outn0 find v(x1.outn) at=$&before
  meas tran outn1 find v(x1.outn) at=$&after
  meas tran pcas0 find v(x1.pcas) at=$&before
  meas tran pcas_hi max v(x1.pcas) from=$&started to=$&crossed
  meas tran pcas_lo min v(x1.pcas) from=$&started to=$&crossed
  meas tran ncas0 find v(x1.ncas) at=$&before
  meas tran ncas_hi max v(x1.ncas) from=$&started to=$&crossed
  meas tran ncas_lo min v(x1.ncas) from=$&started to=$&crossed
  meas tran ibout0 find i(vibout) at=$&before
  meas tran ibout_hi max i(vibout) from=$&started to=$&crossed
  meas tran ibout_lo min i(vibout) from=$&started to=$&crossed
  meas tran icmp0 find i(vicmp) at=$&before
  meas tran icmp_hi max i(vicmp) from=$&started to=$&crossed
  meas tran icmp_lo min i(vicmp) from=$&started to=$&crossed

  * Print times in ps, voltages in mV and currents in nA, because a
  * measure keeps only about seven digits, so the times are taken from
  * START and not from zero, and the fit needs them to 0.1 ps
  let time_p = time_p*1e12
  let time_n = time_n*1e12
  let step_p = (outp1 - outp0)*1e3
  let step_n = (outn1 - outn0)*1e3
  let pcas = max(pcas_hi - pcas0, pcas0 - pcas_lo)*1e3
  let ncas = max(ncas_hi - ncas0, ncas0 - ncas_lo)*1e3
  let ibout = max(ibout_hi - ibout0, ibout0 - ibout_lo)*1e9
  let icmp = max(icmp_hi - icmp0, icmp0 - icmp_lo)*1e9
  echo "steer $&k $&start_p $&start_n $&time_p $&time_n $&step_p $&step_n $&pcas $&ncas $&ibout $&icmp"
  let k = k + 1
end
.endc
.end
