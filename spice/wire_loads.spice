* Wire loads between the blocks, estimates until make wire-loads writes them from the macro's extraction
.param wire_in=20f
.param wire_ins=15f
.param wire_d=10f
.param wire_n=10f
.param wire_out=20f
.param wire_nbias=30f
.param wire_pbias=30f
.param wire_pcas=15f
.param wire_force=20f
