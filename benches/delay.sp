* vtc_comparator delay on the ramps of vtc_ramp and vtc_hold

* IBIAS is an ideal 10 uA source from outside the block. ICMP comes from
* vtc_bias on IBOUT, through a zero-volt source so that the comparator's
* current can be read with its own supply, and IDLY runs into a source
* where the delay stage's held node sits. DUMP sits at VCM.
Vdd VDD 0 {vdd}
Vcmp vddc 0 {vdd}
Ib VDD ibias 10u
Vdump dump 0 1.65
X1 VDD 0 ibias bp bn ibout start dump vtc_ramp
X4 VDD 0 ibout icmp_b idly vtc_bias
Vicmp icmp_b icmp 0
Vdly idly 0 1.5
X2 bp tp bn tn 0 vtc_hold
X3 vddc 0 icmp bp bn stop vtc_comparator
Cstop stop 0 20f
Ehalf half 0 VDD 0 0.5
.param step=20p
.csparam step={step}

* T is at VCM, ideal switches hold B at the start of a conversion until
* 5 ns, and START rises at 10 ns and stays high
.param start=0.4
Vtp tp 0 1.65
Vtn tn 0 1.65
Vsp sp 0 '1.5 - start/2'
Vsn sn 0 '1.5 + start/2'
Vhold hold 0 pwl(0 1 5n 1 5.1n 0)
Vstart start 0 pwl(0 0 9.9n 0 10.1n {vdd})
Sp bp sp hold 0 holdswitch
Sn bn sn hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
set starts = ( 0.4 0.9 1.4 1.9 2.4 )
* Fill the delays with -1 s, so that a start whose STOP never rises stops
* the delay figures from printing. vector(5) alone holds 0 to 4 s.
let delays = vector(5)*0 - 1
let currents = vector(5)
let index = 0
foreach start $starts
  alterparam start = $start
  reset
  tran $&step 100n 0 $&step

  * time each delay from the crossing of B_P and B_N to STOP at half the supply
  meas tran crossing when v(bp)=v(bn) cross=1
  meas tran stop_time when v(stop)=v(half) rise=1
  let delays[index] = stop_time - crossing
  meas tran supply avg i(vcmp) from=0 to=100n
  meas tran bias avg i(vicmp) from=0 to=100n
  let currents[index] = bias - supply
  let index = index + 1
end

let delay_ns = 1e9*vecmax(delays)
let delay_spread_ps = 1e12*(vecmax(delays) - vecmin(delays))
let current_ua = 1e6*vecmax(currents)
print delays
if vecmin(delays) > -1
  print delay_ns delay_spread_ps
end
print current_ua
.endc
.end
