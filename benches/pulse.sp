Sutiva pulse response to a 1 uA photocurrent step with 2 pF

.include board.inc
.include power_pins.inc
.include trim_pins.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param cpd=2p
.option method=gear reltol=1e-4

* Keep the edge times in step with EDGES in benches/pulse.py, which cuts the
* waveform into one window for each edge.
.param rise_at=1u fall_at=3u edge=1n

* photocurrent step of 1 uA, on at 1 us and off at 3 us, powered up and at code 0 throughout
istep pdn vref pwl(0 0 {rise_at} 0 {rise_at+edge} 1u {fall_at} 1u {fall_at+edge} 0)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save out vload
tran 1n 5u 0 1n
wrdata pulse.dat v(out) v(vload)
.endc
.end
