* vtc_switch sampling onto vtc_hold, read as crossing times

* The phases, the references, VCM and the 50 uA ramps are ideal. Each
* conversion starts from the state that the one before it left.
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
tran $&step $&tstop 0 $&step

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
* device of either vtc_switch, each pair of nets that a gate spans; each step
* takes the one before it, so a net that is missing leaves no figure
define across(a, b) vecmax(abs(a - b))
let stress0 = 0
* P half
let stress1 = max(stress0, across(v(sb), v(xp.sbn)))
let stress2 = max(stress1, across(v(sb), v(vss)))
let stress3 = max(stress2, across(v(sb), v(VDD)))
let stress4 = max(stress3, across(v(st), v(xp.stn)))
let stress5 = max(stress4, across(v(st), v(vss)))
let stress6 = max(stress5, across(v(st), v(VDD)))
let stress7 = max(stress6, across(v(sc), v(xp.scn)))
let stress8 = max(stress7, across(v(sc), v(vss)))
let stress9 = max(stress8, across(v(sc), v(VDD)))
let stress10 = max(stress9, across(v(xp.g), v(tp)))
let stress11 = max(stress10, across(v(xp.g), v(inp)))
let stress12 = max(stress11, across(v(xp.stn), v(xp.bot)))
let stress13 = max(stress12, across(v(xp.stn), v(vss)))
let stress14 = max(stress13, across(v(xp.g), v(xp.ct)))
let stress15 = max(stress14, across(v(xp.g), v(VDD)))
let stress16 = max(stress15, across(v(xp.pg), v(xp.g)))
let stress17 = max(stress16, across(v(xp.pg), v(xp.ct)))
let stress18 = max(stress17, across(v(xp.g), v(xp.bot)))
let stress19 = max(stress18, across(v(st), v(xp.pg)))
let stress20 = max(stress19, across(v(st), v(xp.bot)))
let stress21 = max(stress20, across(v(VDD), v(xp.dis)))
let stress22 = max(stress21, across(v(xp.stn), v(xp.dis)))
let stress23 = max(stress22, across(v(sc), v(tp)))
let stress24 = max(stress23, across(v(sc), v(vcm)))
let stress25 = max(stress24, across(v(xp.scn), v(tp)))
let stress26 = max(stress25, across(v(xp.scn), v(vcm)))
let stress27 = max(stress26, across(v(sb), v(bp)))
let stress28 = max(stress27, across(v(sb), v(vrefp)))
let stress29 = max(stress28, across(v(xp.sbn), v(bp)))
let stress30 = max(stress29, across(v(xp.sbn), v(vrefp)))

* N half
let stress31 = max(stress30, across(v(sb), v(xn.sbn)))
let stress32 = max(stress31, across(v(sb), v(vss)))
let stress33 = max(stress32, across(v(sb), v(VDD)))
let stress34 = max(stress33, across(v(st), v(xn.stn)))
let stress35 = max(stress34, across(v(st), v(vss)))
let stress36 = max(stress35, across(v(st), v(VDD)))
let stress37 = max(stress36, across(v(sc), v(xn.scn)))
let stress38 = max(stress37, across(v(sc), v(vss)))
let stress39 = max(stress38, across(v(sc), v(VDD)))
let stress40 = max(stress39, across(v(xn.g), v(tn)))
let stress41 = max(stress40, across(v(xn.g), v(inn)))
let stress42 = max(stress41, across(v(xn.stn), v(xn.bot)))
let stress43 = max(stress42, across(v(xn.stn), v(vss)))
let stress44 = max(stress43, across(v(xn.g), v(xn.ct)))
let stress45 = max(stress44, across(v(xn.g), v(VDD)))
let stress46 = max(stress45, across(v(xn.pg), v(xn.g)))
let stress47 = max(stress46, across(v(xn.pg), v(xn.ct)))
let stress48 = max(stress47, across(v(xn.g), v(xn.bot)))
let stress49 = max(stress48, across(v(st), v(xn.pg)))
let stress50 = max(stress49, across(v(st), v(xn.bot)))
let stress51 = max(stress50, across(v(VDD), v(xn.dis)))
let stress52 = max(stress51, across(v(xn.stn), v(xn.dis)))
let stress53 = max(stress52, across(v(sc), v(tn)))
let stress54 = max(stress53, across(v(sc), v(vcm)))
let stress55 = max(stress54, across(v(xn.scn), v(tn)))
let stress56 = max(stress55, across(v(xn.scn), v(vcm)))
let stress57 = max(stress56, across(v(sb), v(bn)))
let stress58 = max(stress57, across(v(sb), v(vrefn)))
let stress59 = max(stress58, across(v(xn.sbn), v(bn)))
let stress60 = max(stress59, across(v(xn.sbn), v(vrefn)))
let switch_stress_v = stress60
print switch_stress_v
.endc
.end
