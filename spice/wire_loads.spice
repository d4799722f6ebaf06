* Wire loads between the blocks, from the extracted macro less its extracted leaves.
* Written by layout/wire_loads.py (make wire-loads); do not edit.
.param wire_in=31.286f
.param wire_ins=12.605f
.param wire_d=2.749f
.param wire_n=5.760f
.param wire_out=19.288f
.param wire_nbias=34.185f
.param wire_pbias=45.632f
.param wire_pcas=10.676f
.param wire_force=50.064f
