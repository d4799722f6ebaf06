* sutiva, extracted by Magic, with the channel's nets under the instance's prefix (xchannel_bias, not bias)
.subckt sutiva vdd vss in out
X0 xchannel_bias xchannel_bias vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 xchannel_mid in vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X2 xchannel_mid xchannel_bias vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X3 out xchannel_mid vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X4 out xchannel_bias vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Cw0 in vss 7e-15
Cw1 in xchannel_mid 5e-16
Cw2 in xchannel_xfirst_inner 3e-16
Cw3 xchannel_mid vss 9e-15
Cw4 xchannel_mid out 5e-16
Cw5 xchannel_mid xchannel_xsecond_inner 3e-16
Cw6 out vss 1e-14
Cw7 xchannel_bias vdd 1.1e-14
Cw8 xchannel_bias vss 3e-15
Cw9 xchannel_bias xchannel_xbias_node1 2e-16
Cw10 xchannel_mid xchannel_bias 4e-16
.ends sutiva
