* Sutiva test board with the channel and its wire loads

.include ../spice/sutiva.spice
.include test_board.inc

xdut vdd 0 vddl pdn ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample sutiva_wired
