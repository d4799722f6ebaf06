* wire loads in the generator's format, with unround values on d and out
.param wire_in=20.000f
.param wire_ins=15.000f
.param wire_d=10.500f
.param wire_n=10.000f
.param wire_out=22.250f
.param wire_nbias=30.000f
