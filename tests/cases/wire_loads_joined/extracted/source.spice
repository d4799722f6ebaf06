* source, extracted by Magic
* Port b carries 4.2 fF.
.subckt source vdd vss b
X0 b b vdd vdd sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Rfloat0 node1 0 1e15
Cw0 b vss 3e-15
Cw1 b vdd 1e-15
Cw2 b node1 2e-16
.ends source
