Sutiva macro transimpedance against frequency with 2 pF

.include ../spice/sutiva.spice
.include test_board.inc
.include power_pins.inc
.include trim_pins.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param pdac=1 cpd=2p

* the drawn macro, extracted whole
xdut vdd 0 vddl pdn ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample sutiva

* Start each operating point by Newton's method, with ngspice's gmin stepping
* after it. Started in gmin stepping alone (noopiter), as the channel's ac
* testbench is, the points at 1 and 2 uA failed with ss transistors and bcs
* passives at -20 C.

.include bandwidth.inc
.end
