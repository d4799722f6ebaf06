N-type follower alone, current steps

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

* follower_p cascode as a bench device: a current with its output resistance and capacitance
ifeed vdd n dc 2.4u
istep n vdd dc 0 pwl(0 0 1u 0 1.02u 0.2u 3u 0.2u 3.02u 0)
rfeed n vdd 50meg
cfeed n 0 40f

xdut vdd 0 n out nbias pbias pcas pd pd en follower_n

* load returned to VLOAD, metered at out
vcascode_n load out 0
xload load return 0 rhigh w=0.5u l=30.8u
xload_cap load return cap_cmim w=8.15u l=8.15u
rload return level 50
vload level 0 1.6

* wire loads as in the top cell
xw_n n 0 cparasitic c={wire_n}
xw_out out 0 cparasitic c={wire_out}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* two operating points, the follower_p cascode current at its lowest and highest
foreach feed 2.4e-6 5.6e-6
  let label = $feed * 1e9
  set label = "$&label"
  alter ifeed dc = $feed
  op
  let port = i(vcascode_n) * 1e6
  echo "out_port_ua_$label = $&port"
  echo "v_n_$label = $&v(n)"
  echo "v_out_$label = $&v(out)"

  * current steps of 0.2 uA down at 1 us and up at 3 us, as seen at out
  tran 1n 5u
  wrdata follow_{$label}.dat i(vcascode_n)
end
.endc
.end
