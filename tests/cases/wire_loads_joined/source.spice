* Bias source of the test channel

.subckt source vdd vss b
xp b b vdd vdd sg13_hv_pmos w=1u l=1u
.ends source
