Sutiva ambient loop residual at 1 uA after a small change while tracking

.include board.inc
.include power_pins.inc
.include trim_pins.inc
.include alc_start.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param cpd=2p alc0=1 alc1=1 smp0=1 smp1=0 tamb=100n
.option method=gear reltol=1e-4

* Start from the tracking level at 1.05 uA and let the light fall to 1 uA at
* 100 ns. From its exact level the loop would sit still even with positive
* feedback, so the 50 nA step makes a reversed loop run away before the hold
* edge, while a working loop takes it out.
.control
set levels = ( 1 )
set fall = 50n
.endc

.include alc_residual.inc
.end
