Regulated-cascode follower steps and impedances

.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/bias.spice
.include ../spice/follower_p.spice
.include ../spice/follower_n.spice
.include ../spice/wire_loads.spice
.option method=gear reltol=1e-4

* supplies, one ammeter a block
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsupply_bias vdd vdd_bias 0
vsupply_p vdd vdd_p 0
vsupply_n vdd vdd_n 0
vsupply_ref vdd vdd_ref 0

* everything powered up
vpd pd 0 0
ven en 0 {vdd}

* reference current from a PMOS mirror
ibench mirror 0 1u
xref_diode mirror mirror vdd_ref vdd_ref sg13_hv_pmos w=2u l=4u
xref_out iref mirror vdd_ref vdd_ref sg13_hv_pmos w=2u l=4u

xbias vdd_bias 0 vddl iref pd en nbias pbias pcas force bias

* M12 as seen from d, its source held at vref
isink d source dc 7.6u
istep d source dc 0 pwl(0 0 1u 0 1.02u 0.2u 3u 0.2u 3.02u 0)
rm12 d source 5meg
cm12 d 0 50f
vsource source 0 1.0
iac 0 d dc 0 ac 0

* followers, with ammeters on the n link and at out
xfollow_p vdd_p 0 d n_p nbias pbias pd en follower_p
vcascode_p n_p n_n 0
xfollow_n vdd_n 0 n_n out nbias pbias pcas pd pd en follower_n
vcascode_n load out 0

* load returned to VLOAD
xload load return 0 rhigh w=0.5u l=30.8u
xload_cap load return cap_cmim w=8.15u l=8.15u
rload return level 50
vload level 0 dc 1.6 ac 0

* wire loads as in the top cell
xw_d d 0 cparasitic c={wire_d}
xw_n n_n 0 cparasitic c={wire_n}
xw_out out 0 cparasitic c={wire_out}
xw_nbias nbias 0 cparasitic c={wire_nbias}
xw_pbias pbias vdd cparasitic c={wire_pbias}
xw_pcas pcas vdd cparasitic c={wire_pcas}
xw_force force 0 cparasitic c={wire_force}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7 noinit
set measured = 0
set d_worst = 0
set rout_worst = 1e30

* two operating points, follower_p cascode at its lowest and highest current
foreach target 2.4e-6 5.6e-6
  let label = $target * 1e9
  set label = "$&label"

  * set the sink so that the follower_p cascode carries the target
  let sink = 10e-6 - $target
  set sink = "$&sink"
  repeat 3
    alter isink dc = $sink
    op
    let sink = $sink + i(vcascode_p) - $target
    set sink = "$&sink"
  end
  alter isink dc = $sink
  op

  * levels and supply currents
  let cascode = i(vcascode_p) * 1e6
  let port = i(vcascode_n) * 1e6
  let supply_p = i(vsupply_p) * 1e6
  let supply_n = i(vsupply_n) * 1e6
  let supply_bias = i(vsupply_bias) * 1e6
  echo "cascode_p_ua_$label = $&cascode"
  echo "out_port_ua_$label = $&port"
  echo "v_d_$label = $&v(d)"
  echo "v_n_$label = $&v(n_n)"
  echo "v_out_$label = $&v(out)"
  echo "idd_follower_p_ua_$label = $&supply_p"
  echo "idd_follower_n_ua_$label = $&supply_n"
  echo "idd_bias_ua_$label = $&supply_bias"
  let top = v(vdd) - 1.0
  set top = "$&top"
  let drop = 1.6 - v(out)
  set drop = "$&drop"

  * resistance at d
  alter iac acmag = 1
  alter vload acmag = 0
  ac lin 1 10 10
  let resistance = real(v(d))
  echo "d_ohm_$label = $&resistance"
  let measured = $measured + (resistance gt 0)
  set measured = "$&measured"
  if resistance > $d_worst
    set d_worst = "$&resistance"
  end

  * output resistance with out at 1.1 V and at vdd - 1.0 V
  alter iac acmag = 0
  alter vload acmag = 1
  set ends = ( bottom top )
  foreach index 1 2
    let level = 1.1 + ($index - 1) * ($top - 1.1) + $drop
    alter vload dc = $&level
    op
    echo "v_out_$ends[$index]_$label = $&v(out)"
    ac lin 1 10 10
    let resistance = real(v(out) / i(vcascode_n)) / 1e6
    echo "rout_$ends[$index]_mohm_$label = $&resistance"
    let measured = $measured + (resistance gt 0)
    set measured = "$&measured"
    if resistance < $rout_worst
      set rout_worst = "$&resistance"
    end
  end
  alter vload dc = 1.6
  alter vload acmag = 0

  * current steps of 0.2 uA up at 1 us and down at 3 us
  tran 1n 5u
  wrdata follow_{$label}.dat i(vcascode_p) i(vcascode_n)
end

* Print the worst figures only when all six small-signal runs gave a value, so
* that a failed run leaves them missing rather than at their start values.
if $measured eq 6
  echo "d_ohm = $d_worst"
  echo "rout_mohm = $rout_worst"
else
  echo "follow: only $measured of 6 small-signal runs measured"
end
.endc
.end
