* wire loads with one value given without its unit
.param wire_in=20f
.param wire_ins=15f
.param wire_d=1e-14
.param wire_n=10f
.param wire_out=20f
