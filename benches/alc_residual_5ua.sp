Sutiva ambient loop residual at 5 uA after the hold edge

.include board.inc
.include power_pins.inc
.include trim_pins.inc
.include alc_start.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param cpd=2p alc0=1 alc1=1 smp0=1 smp1=0
.option method=gear reltol=1e-4

.control
set levels = ( 5 )
set fall = 0
.endc

.include alc_residual.inc
.end
