* Inverting amplifier of the test channel

.subckt amp vdd vss a y b
xn y a vss vss sg13_hv_nmos w=1u l=1u
xp y b vdd vdd sg13_hv_pmos w=1u l=1u
.ends amp
