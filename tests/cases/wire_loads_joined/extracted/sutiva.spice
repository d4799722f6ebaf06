* sutiva, extracted by Magic
* The top-level wires are in 5 fF, out 6 fF and bias 8 fF. Both amplifiers'
* inputs are on in, so each adds its own 2.8 fF there.
.subckt sutiva vdd vss in out
X0 bias bias vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 out in vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X2 out bias vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X3 out in vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X4 out bias vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Cw0 in vss 9e-15
Cw1 in out 1e-15
Cw2 in xchannel_xfirst_inner 3e-16
Cw3 in xchannel_xfeed_inner 3e-16
Cw4 out vss 1.4e-14
Cw5 bias vdd 1.1e-14
Cw6 bias vss 3e-15
Cw7 bias xchannel_xbias_node1 2e-16
.ends sutiva
