P-type follower alone, current steps

.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/bias.spice
.include ../spice/wire_loads.spice
.option method=gear reltol=1e-4

* supplies and the bias cell, powered up
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 0
ven en 0 {vdd}
ibench mirror 0 1u
xref_diode mirror mirror vdd vdd sg13_hv_pmos w=2u l=4u
xref_out iref mirror vdd vdd sg13_hv_pmos w=2u l=4u
xbias vdd 0 vddl iref pd en nbias pbias pcas force bias

* M12 as seen from d, its source held at vref
isink d source dc 7.6u
istep d source dc 0 pwl(0 0 1u 0 1.02u 0.2u 3u 0.2u 3.02u 0)
rm12 d source 5meg
cm12 d 0 50f
vsource source 0 1.0

xdut vdd 0 d n nbias pbias pd en follower_p

* follower_n input as a bench device: its regulated node near 0.74 V, metered
vcascode_p n n_load 0
rfollower n_load level 100
cfollower n_load 0 40f
vlevel level 0 0.74

* wire loads as in the top cell
xw_d d 0 cparasitic c={wire_d}
xw_n n 0 cparasitic c={wire_n}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* two operating points, the cascode at its lowest and highest current
foreach target 2.4e-6 5.6e-6
  let label = $target * 1e9
  set label = "$&label"

  * set the sink so that the cascode carries the target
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
  let cascode = i(vcascode_p) * 1e6
  echo "cascode_p_ua_$label = $&cascode"
  echo "v_d_$label = $&v(d)"

  * current steps of 0.2 uA up at 1 us and down at 3 us
  tran 1n 5u
  wrdata follow_{$label}.dat i(vcascode_p)
end
.endc
.end
