* wire loads without one on out
.param wire_in=20f
.param wire_ins=15f
.param wire_d=10f
.param wire_n=10f
