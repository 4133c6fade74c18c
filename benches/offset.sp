* vtc_comparator input offset at the crossing common mode

* ICMP stands in for vtc_bias, 10 uA into the comparator's own diode.
* The differential input ramps from -10 mV to +10 mV and back at 10 mV/us
* about a 1.5 V common mode. Each trip point lags the input by the same
* amount in either direction, so the lag cancels from the mean and shows
* as hysteresis.
Vdd VDD 0 {vdd}
Icmp VDD icmp 10u
Vd vd 0 dc 0 pwl(0 -0.01 2u 0.01 4u -0.01)
Ep inp 0 vol='1.5 + v(vd)/2'
En inn 0 vol='1.5 - v(vd)/2'
Ehalf half 0 VDD 0 0.5
X1 VDD 0 icmp inp inn stop vtc_comparator
Cstop stop 0 20f
.param step=2n
.csparam step={step}

.control
tran $&step 4u 0 $&step

* find the input at each edge of STOP, rising on the way up and falling on the way down
meas tran up_v find v(vd) when v(stop)=v(half) rise=1
meas tran down_v find v(vd) when v(stop)=v(half) fall=1
let offset_mv = 500*(up_v + down_v)
let hysteresis_mv = 1000*(up_v - down_v)
print offset_mv hysteresis_mv

* search for the trip point in DC as a second method, by bisection within
* 1 mV of the transient's figure, so a gap above 1 mV fails the search
let low = (up_v + down_v)/2 - 1m
let high = (up_v + down_v)/2 + 1m
set low = "$&low"
set high = "$&high"
set bracketed = 1
alter vd dc = $low
op
if v(stop) > v(half)
  echo Error: the DC search finds STOP high 1 mV below the transient offset
  set bracketed = 0
end
alter vd dc = $high
op
if v(stop) < v(half)
  echo Error: the DC search finds STOP low 1 mV above the transient offset
  set bracketed = 0
end
repeat 14
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter vd dc = $middle
  op
  if v(stop) > v(half)
    set high = "$middle"
  else
    set low = "$middle"
  end
end

* The offset is named by the transient's plot, because every analysis makes its own plot current.
if $bracketed
  let dc_offset_mv = 500*($low + $high)
  let method_gap_mv = abs(dc_offset_mv - tran1.offset_mv)
  print dc_offset_mv method_gap_mv
end
.endc
.end
