* amp, extracted by Magic
* Ports are listed in another order than in the schematic. Port a carries
* 2.8 fF, y 4.5 fF and b 1.0 fF.
.subckt amp a b y vdd vss
X0 y a vss vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 y b vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Cw0 a vss 2e-15
Cw1 a y 5e-16
Cw2 y vss 4e-15
Cw3 b vdd 1e-15
Cw4 a inner 3e-16
.ends amp
