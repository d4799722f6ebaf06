Sutiva transimpedance against frequency with 2 pF

.include board.inc
.include power_pins.inc
.include trim_pins.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param pdac=1 cpd=2p

* Start each operating point in gmin stepping. The direct Newton start lost
* the 2 uA point at ss, -20 C once every leaf was extracted.
.option noopiter

.include bandwidth.inc
.end
