* vtc_switch on-resistance of the input and reference switches

* The input switch is bootstrapped from 20 ns and the B switches are closed
* throughout. From 60 ns, 100 uA is drawn out of T and pushed into B, and
* each resistance is the change in its drop over that current.
.param vin=1.65

* Keep the step at 0.4 ns or less, because at 0.8 ns the input switch
* resistance at ff moves by 14 ohm.
.param step=0.4n
.csparam step={step}

Vdd VDD 0 {vdd}
Vi in 0 {vin}
Vrp vrefp 0 0.8
Vrn vrefn 0 2.2
Vcm vcm 0 1.65
Vsb sb 0 {vdd}
Vst st 0 pulse(0 {vdd} 20n 0.2n 0.2n 1u 2u)
Vsc sc 0 0
Xp VDD 0 in tp bp vrefp vcm sb st sc vtc_switch
Xn VDD 0 in tn bn vrefn vcm sb st sc vtc_switch
It tp 0 pwl(0 0 60n 0 61n 100u)
Ip 0 bp pwl(0 0 60n 0 61n 100u)
In 0 bn pwl(0 0 60n 0 61n 100u)

.control
set inputs = ( 1.15 1.65 2.15 )
let input = vector(3)
let index = 0
foreach level $inputs
  alterparam vin = $level
  reset
  tran $&step 90n 0 $&step

  * input switch drop before and after the step
  meas tran t_idle find v(tp) at=59n
  meas tran t_loaded find v(tp) at=89n
  let input[index] = (t_idle - t_loaded)/100u
  let index = index + 1
end

* reference switches, whose drops do not depend on the input
meas tran idle_p find v(bp) at=59n
meas tran loaded_p find v(bp) at=89n
meas tran idle_n find v(bn) at=59n
meas tran loaded_n find v(bn) at=89n
let reference_p_ohm = (loaded_p - idle_p)/100u
let reference_n_ohm = (loaded_n - idle_n)/100u
let reference_ohm = max(reference_p_ohm, reference_n_ohm)
let input_ohm = vecmax(input)
let input_spread_ohm = vecmax(input) - vecmin(input)
print input
print input_ohm input_spread_ohm reference_p_ohm reference_n_ohm reference_ohm
.endc
.end
