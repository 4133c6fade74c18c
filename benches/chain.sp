* vtc_switch, vtc_hold, vtc_ramp and vtc_comparator converting a coherent record

* Stand-ins, until vtc_phases is built: the phases SB, ST and SC are pulse
* sources, START is the window pulse gated by STOP, and IDLY runs into a
* source where the delay stage's held node sits. The input, VREFP, VREFN,
* VCM and IBIAS are ideal, as they come from outside.
.param conversions=32 cycles=15 fclk=10meg step=0.1n
.param fin={cycles/conversions*fclk}
.csparam conversions={conversions}
.csparam cycles={cycles}
.csparam step={step}
Vdd VDD 0 {vdd}
Vss vss 0 0
Vrp vrefp 0 0.8
Vrn vrefn 0 2.2
Vcm vcm 0 1.65

* input, 2 V peak-to-peak differential from 50 ohm a side
Vip sp 0 sin(1.65 0.5 {fin} 0 0 20)
Vin sn 0 sin(1.65 -0.5 {fin} 0 0 20)
Rip sp inp 50
Rin sn inn 50

* phases: track from 34 ns, B opens at 50 ns, T opens at 51 ns, T to VCM
* from 52 ns and START from 57 ns to the end of the window at 133 ns
Vsb sb 0 pulse(0 {vdd} 33.9n 0.2n 0.2n 15.8n 100n)
Vst st 0 pulse(0 {vdd} 33.9n 0.2n 0.2n 16.8n 100n)
Vsc sc 0 pulse(0 {vdd} 51.9n 0.2n 0.2n 80.8n 100n)
Vstart start 0 pulse(0 {vdd} 56.9n 0.2n 0.2n 75.8n 100n)

* bias
Ib VDD ibias 10u
Vdly idly 0 1.5

Xp VDD vss inp tp bp vrefp vcm sb st sc vtc_switch
Xn VDD vss inn tn bn vrefn vcm sb st sc vtc_switch
Xh bp tp bn tn vss vtc_hold
Xr VDD vss ibias bp bn ibout steer vcm vtc_ramp
Xb VDD vss ibout icmp idly vtc_bias
Xc VDD vss icmp bp bn stop vtc_comparator
Cstop stop 0 20f
Emid mid 0 VDD 0 0.5

* steer onto B from START until STOP rises, and into the dumps otherwise
Bsteer steer 0 V = v(start)*(0.5 - 0.5*tanh((v(stop) - {vdd}/2)/0.05))

.control
let period = 100n
let tstop = (conversions + 1)*period + 40n
tran $&step $&tstop 0 $&step

* time each conversion from the middle of the START edge to STOP at half
* the supply, skipping the first, which starts from the operating point
echo "record $&conversions $&cycles"
let longest = 0
let missing = 0
let k = 1
while k <= conversions
  let started = 57n + k*period
  let ended = started + 76n
  let stopped = -1
  let crossing = -1
  meas tran stopped when v(stop)=v(mid) rise=1 from=$&started to=$&ended
  meas tran crossing when v(bp)=v(bn) cross=1 from=$&started to=$&ended
  if stopped < 0
    let missing = missing + 1
  end
  if crossing < 0
    let missing = missing + 1
  end
  let time_ps = (stopped - started)*1e12
  echo "conversion $&k $&time_ps"
  let longest = max(longest, stopped - started)

  * comparator delay at the first and last crossings
  if k = 1
    let delay_first = stopped - crossing
  end
  if k = conversions
    let delay_last = stopped - crossing
  end
  let k = k + 1
end

* print the timing figures only when every conversion has its crossing
* after START and its STOP
if missing = 0
  let chain_longest_ns = 1e9*longest
  let chain_delay_first_ns = 1e9*delay_first
  let chain_delay_last_ns = 1e9*delay_last
  print chain_longest_ns chain_delay_first_ns chain_delay_last_ns
else
  echo "Error: $&missing crossings or STOP edges are missing"
end
.endc
.end
