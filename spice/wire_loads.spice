* Wire loads between the blocks, from the extracted macro less its extracted leaves.
* Written by layout/wire_loads.py (make wire-loads); do not edit.
.param wire_in=18.824f
.param wire_ins=12.605f
.param wire_d=2.767f
.param wire_n=5.763f
.param wire_out=5.874f
.param wire_nbias=27.534f
.param wire_pbias=35.794f
.param wire_pcas=10.590f
.param wire_force=32.392f
