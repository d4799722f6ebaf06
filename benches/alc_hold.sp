Ambient loop hold node leakage and droop

.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/ambient_loop.spice

* supply, and in, out and vload at their working levels
vvdd vdd 0 {vdd}
vin in 0 1.0
vout out 0 1.6
vvload vload 0 1.6

* gate lines from one diode unit each at 1 uA
ibias_n vdd nbias 1u
xdiode_n nbias nbias 0 0 sg13_hv_nmos w=2u l=8u
ibias_p pbias 0 1u
xdiode_p pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u

* holding: loop on, sample low, both pd pins released
valc alc 0 {vdd}
vsample sample 0 0
ven_in en_in 0 {vdd}
ven_out en_out 0 {vdd}

* Resolve femtoamperes: the default gmin alone puts about 2 pA on the node.
.option gmin=1e-15 abstol=1e-16

* hold node forced to its held level
vhold hold 0 dc 2.5 ac 0

xdut vdd 0 in out vload hold nbias pbias alc sample en_in en_out ambient_loop

.control
* sweep the hold node, then visit the held levels that source 1, 6 and 11 uA,
* less the 1 uA pedestal
op
let top = v(vdd) - 0.3
dc vhold 0.5 $&top 2m
set sweep = $curplot

set droop = 0
set towards = 1
foreach net 0 5 10
  setplot $sweep
  let amps = $net * 1u
  meas dc level when i(vin)=$&amps
  set held = "$&level"
  alter vhold dc = $held
  op
  let leak_pa = i(vhold) * 1e12
  set leak = "$&leak_pa"

  * capacitance at the hold node and the source's transconductance at 10 kHz
  alter @vhold[acmag] = 1
  ac lin 1 10k 10k
  let farads = -imag(i(vhold)) / (2 * pi * 10k)
  let siemens = -real(i(vin))
  let change = abs($leak) * 1e-12 * 100u / farads * siemens * 1e9
  let cap_pf = farads * 1e12
  let gm_us = siemens * 1e6
  echo "net $net uA held at $held V: leakage $leak pA, $&cap_pf pF, gm $&gm_us uS, droop $&change nA"
  if change > $droop
    set droop = "$&change"
  end
  if $leak < $towards
    set towards = "$leak"
  end
  alter @vhold[acmag] = 0
end
echo "droop_na = $droop"
echo "leak_towards_vdd_pa = $towards"
.endc
.end
