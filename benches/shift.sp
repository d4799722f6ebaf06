Level shifter alone, delay from a to y at the lowest vddl

.param vdd=3.3 vddl=1.2
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option method=gear reltol=1e-4

* The row holds at the lowest vddl whatever the corner, so vddl is fixed here.
vvdd vdd 0 {vdd}
vvddl vddl 0 1.08

* sequencer output as a 1.08 V pulse with 2 ns edges behind 5 kOhm
vdrive drive 0 pulse(0 1.08 100n 2n 2n 250n 1u)
rdrive drive a 5k

xdut vdd 0 vddl a 0 0 y yb level_shifter

* Load y with the pd_in gates, which slow the edge most (33.3 um2 over four
* blocks, and wider short devices than pd_out), and yb with the en_in gates
* of the same shifter.
xy_tail_on vdd y vdd vdd sg13_hv_pmos w=4u l=0.5u
xy_load_on vdd y vdd vdd sg13_hv_pmos w=6u l=0.5u
xy_gate_off 0 y 0 0 sg13_hv_nmos w=1u l=0.5u
xy_first_off 0 y 0 0 sg13_hv_nmos w=1u l=0.5u
xy_hold 0 y 0 0 sg13_hv_nmos w=2u l=0.5u
xy_source_on vdd y vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2
xy_follower_load_on vdd y vdd vdd sg13_hv_pmos w=3u l=0.5u
xy_follower_gate_off 0 y 0 0 sg13_hv_nmos w=1u l=10u
xy_n_off 0 y 0 0 sg13_hv_nmos w=1u l=10u
xy_park 0 y 0 0 sg13_hv_nmos w=1u l=0.5u
xy_mirror_off 0 y 0 0 sg13_hv_nmos w=0.5u l=0.5u
xyb_sink_on 0 yb 0 0 sg13_hv_nmos w=4u l=0.5u
xyb_load_on 0 yb 0 0 sg13_hv_nmos w=1u l=0.5u
xyb_gate_off vdd yb vdd vdd sg13_hv_pmos w=1u l=0.5u
xyb_d_off vdd yb vdd vdd sg13_hv_pmos w=1u l=0.5u
xyb_on_selected 0 yb 0 0 sg13_hv_nmos w=1u l=0.5u

.control
tran 0.1n 600n

* time both edges from half of vddl at a to half of vdd at y
let half = v(vdd)[0] / 2
meas tran rise_s trig v(a) val=0.54 rise=1 targ v(y) val=$&half rise=1
meas tran fall_s trig v(a) val=0.54 fall=1 targ v(y) val=$&half fall=1
let rise_ns = rise_s * 1e9
let fall_ns = fall_s * 1e9
let delay_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
