* vtc_switch sampling onto vtc_hold, read as crossing times

* The phases, the references, VCM and the 50 uA ramps are ideal. Each
* conversion starts from the state that the one before it left.
.param conversions=64 cycles=31 fclk=10meg
.param fin={cycles/conversions*fclk}
.csparam conversions={conversions}
.csparam cycles={cycles}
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
* from 52 ns and ramps on from 57 ns to the end of the window at 133 ns
Vsb sb 0 pulse(0 {vdd} 33.9n 0.2n 0.2n 15.8n 100n)
Vst st 0 pulse(0 {vdd} 33.9n 0.2n 0.2n 16.8n 100n)
Vsc sc 0 pulse(0 {vdd} 51.9n 0.2n 0.2n 80.8n 100n)
Vstart start 0 pulse(0 1 56.9n 0.2n 0.2n 75.8n 100n)

Xp VDD vss inp tp bp vrefp vcm sb st sc vtc_switch
Xn VDD vss inn tn bn vrefn vcm sb st sc vtc_switch
Xh bp tp bn tn vss vtc_hold

* ramps that stop 50 mV past the crossing
Bp 0 bp I = {50u}*v(start)*(0.5 + 0.5*tanh((v(bn) + 0.05 - v(bp))/0.002))
Bn bn 0 I = {50u}*v(start)*(0.5 + 0.5*tanh((v(bn) + 0.05 - v(bp))/0.002))

.control
let period = 100n
let tstop = (conversions + 1)*period + 30n
tran 0.1n $&tstop 0 0.1n

* time each crossing from the middle of the START edge, skipping the first
* conversion, which starts from the operating point
echo "record $&conversions $&cycles"
let residual_p = 0
let residual_n = 0
let k = 1
while k <= conversions
  let sampled = 49.9n + k*period
  let started = 57n + k*period
  let ended = started + 75n
  let crossing = -1
  meas tran crossing when v(bp)=v(bn) cross=1 from=$&started to=$&ended
  let time_ps = (crossing - started)*1e12
  echo "conversion $&k $&time_ps"

  * residual of each B switch as SB starts to fall
  meas tran held_p find v(bp) at=$&sampled
  meas tran held_n find v(bn) at=$&sampled
  let residual_p = max(residual_p, abs(held_p - 0.8))
  let residual_n = max(residual_n, abs(held_n - 2.2))
  let k = k + 1
end
let residual_p_mv = 1000*residual_p
let residual_n_mv = 1000*residual_n
print residual_p_mv residual_n_mv

* greatest gate-to-source or gate-to-drain voltage over the record of any
* device of either vtc_switch, each pair of nets that a gate spans
define across(a, b) vecmax(abs(a - b))
let stress = 0
* P half
let stress = max(stress, across(v(sb), v(xp.sbn)))
let stress = max(stress, across(v(sb), v(vss)))
let stress = max(stress, across(v(sb), v(VDD)))
let stress = max(stress, across(v(st), v(xp.stn)))
let stress = max(stress, across(v(st), v(vss)))
let stress = max(stress, across(v(st), v(VDD)))
let stress = max(stress, across(v(sc), v(xp.scn)))
let stress = max(stress, across(v(sc), v(vss)))
let stress = max(stress, across(v(sc), v(VDD)))
let stress = max(stress, across(v(xp.g), v(tp)))
let stress = max(stress, across(v(xp.g), v(inp)))
let stress = max(stress, across(v(xp.stn), v(xp.bot)))
let stress = max(stress, across(v(xp.stn), v(vss)))
let stress = max(stress, across(v(xp.g), v(xp.ct)))
let stress = max(stress, across(v(xp.g), v(VDD)))
let stress = max(stress, across(v(xp.pg), v(xp.g)))
let stress = max(stress, across(v(xp.pg), v(xp.ct)))
let stress = max(stress, across(v(xp.g), v(xp.bot)))
let stress = max(stress, across(v(st), v(xp.pg)))
let stress = max(stress, across(v(st), v(xp.bot)))
let stress = max(stress, across(v(VDD), v(xp.dis)))
let stress = max(stress, across(v(xp.stn), v(xp.dis)))
let stress = max(stress, across(v(sc), v(tp)))
let stress = max(stress, across(v(sc), v(vcm)))
let stress = max(stress, across(v(xp.scn), v(tp)))
let stress = max(stress, across(v(xp.scn), v(vcm)))
let stress = max(stress, across(v(sb), v(bp)))
let stress = max(stress, across(v(sb), v(vrefp)))
let stress = max(stress, across(v(xp.sbn), v(bp)))
let stress = max(stress, across(v(xp.sbn), v(vrefp)))

* N half
let stress = max(stress, across(v(sb), v(xn.sbn)))
let stress = max(stress, across(v(sb), v(vss)))
let stress = max(stress, across(v(sb), v(VDD)))
let stress = max(stress, across(v(st), v(xn.stn)))
let stress = max(stress, across(v(st), v(vss)))
let stress = max(stress, across(v(st), v(VDD)))
let stress = max(stress, across(v(sc), v(xn.scn)))
let stress = max(stress, across(v(sc), v(vss)))
let stress = max(stress, across(v(sc), v(VDD)))
let stress = max(stress, across(v(xn.g), v(tn)))
let stress = max(stress, across(v(xn.g), v(inn)))
let stress = max(stress, across(v(xn.stn), v(xn.bot)))
let stress = max(stress, across(v(xn.stn), v(vss)))
let stress = max(stress, across(v(xn.g), v(xn.ct)))
let stress = max(stress, across(v(xn.g), v(VDD)))
let stress = max(stress, across(v(xn.pg), v(xn.g)))
let stress = max(stress, across(v(xn.pg), v(xn.ct)))
let stress = max(stress, across(v(xn.g), v(xn.bot)))
let stress = max(stress, across(v(st), v(xn.pg)))
let stress = max(stress, across(v(st), v(xn.bot)))
let stress = max(stress, across(v(VDD), v(xn.dis)))
let stress = max(stress, across(v(xn.stn), v(xn.dis)))
let stress = max(stress, across(v(sc), v(tn)))
let stress = max(stress, across(v(sc), v(vcm)))
let stress = max(stress, across(v(xn.scn), v(tn)))
let stress = max(stress, across(v(xn.scn), v(vcm)))
let stress = max(stress, across(v(sb), v(bn)))
let stress = max(stress, across(v(sb), v(vrefn)))
let stress = max(stress, across(v(xn.sbn), v(bn)))
let stress = max(stress, across(v(xn.sbn), v(vrefn)))
let switch_stress_v = stress
print switch_stress_v
.endc
.end
