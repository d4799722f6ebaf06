* Wire loads between the blocks, from the extracted macro less its extracted leaves.
* Written by layout/wire_loads.py (make wire-loads); do not edit.
.param wire_in=25.164f
.param wire_ins=12.605f
.param wire_d=2.767f
.param wire_n=5.763f
.param wire_out=18.161f
.param wire_nbias=29.819f
.param wire_pbias=44.337f
.param wire_pcas=10.673f
.param wire_force=50.936f
