* sutiva, extracted by Magic
* The top-level wires are in 5 fF, mid 3 fF and 0.4 fF to bias, out 6 fF
* and bias 8 fF. Every other capacitance is the leaves' own.
.subckt sutiva vdd vss in out
X0 bias bias vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 mid in vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X2 mid bias vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X3 out mid vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X4 out bias vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Cw0 in vss 7e-15
Cw1 in mid 5e-16
Cw2 in xchannel_xfirst_inner 3e-16
Cw3 mid vss 9e-15
Cw4 mid out 5e-16
Cw5 mid xchannel_xsecond_inner 3e-16
Cw6 out vss 1e-14
Cw7 bias vdd 1.1e-14
Cw8 bias vss 3e-15
Cw9 bias xchannel_xbias_node1 2e-16
Cw10 mid bias 4e-16
.ends sutiva
