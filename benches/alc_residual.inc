* Residual of the held cancellation 100 us after the hold edge

* The including deck sets levels (ambient light in uA) and fall (a change of
* the light while tracking, in A) before this file.
.param tsmp=2u
.csparam hold_edge={tsmp}

* The switch reads as open in an AC analysis, so the droop's runs force the
* held level through this resistor as well.
rhold_force hold_level hold_meter 1e18

.control
set wr_singlescale

* Eleven nodes of ambient_loop sit at the held level (hold, store, three
* inside the rppd and one inside each of the six cap_cmim), each with its
* 1 TOhm node shunt.
set shunted_nodes = 11
save vmeter#branch vhold_meter#branch xdut.hold
let window = 300n
let stop = hold_edge + 1.5u
let from = stop - window
set stop = "$&stop"
set from = "$&from"

foreach ambient $levels
  let current = $ambient * 1u
  let start = current + $fall
  alterparam amb0 = $&start
  alterparam amb1 = $&current
  alterparam smp0 = 1
  alterparam hold_at = 2.5
  reset

  * Sweep down from the source nearly off. Upwards, the first operating point,
  * with the source at its limiter and no light, was lost at tt.
  let top = @vdd[dc] - 0.3
  dc vhold_level $&top 0.8 -20m
  meas dc level when i(vhold_meter)=0
  set level = "$&level"
  alter vhold_level dc = $level

  * track, hold, and read the load current at the end
  tran 2n $stop 0 10n
  meas tran residual avg i(vmeter) from=$from to=$stop
  meas tran held find v(xdut.hold) at=$stop
  set residual = "$&residual"
  set held = "$&held"

  * hold the node at its held level in the holding state
  alter @vsample[pwl] = [ 0 0 1 0 ]
  alter vhold_level dc = $held
  alter rhold_force resistance = 1
  op
  let leak = i(vhold_meter)
  let shunt = $shunted_nodes * v(xdut.hold) / 1e12
  set leak = "$&leak"
  set shunt = "$&shunt"

  * hold node's capacitance and the source's transconductance to the load
  alter @vhold_level[acmag] = 1
  ac lin 1 10k 10k
  let farads = imag(i(vhold_meter)) / (2 * pi * 10k)
  let siemens = real(i(vmeter))
  alter @vhold_level[acmag] = 0

  * The meter carries the node's leakage, so the node moves by -leak / C
  * once it is released.
  let droop = -siemens * $leak * 100u / farads
  let signed_na = ($residual + droop) * 1e9
  let worst_na = (abs($residual) + abs(droop)) * 1e9
  let residual_na = $residual * 1e9
  let droop_na = droop * 1e9
  let leak_pa = $leak * 1e12
  let shunt_pa = $shunt * 1e12
  let device_pa = ($leak - $shunt) * 1e12
  let cap_pf = farads * 1e12
  let gm_us = siemens * 1e6
  echo "ambient $ambient uA: tracking level $level V, held at $held V, transient residual $&residual_na nA"
  echo "ambient $ambient uA: leakage out of the hold node $&leak_pa pA, node shunts $&shunt_pa pA, devices $&device_pa pA"
  echo "ambient $ambient uA: $&cap_pf pF, $&gm_us uS to the load, droop $&droop_na nA in 100 us"
  echo "residual_{$ambient}ua_na = $&signed_na"
  echo "residual_na = $&worst_na"
end
.endc
