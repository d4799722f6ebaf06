* Sutiva photodiode front end

.include level_shifter.spice
.include bias.spice
.include input_stage.spice
.include follower_p.spice
.include follower_n.spice
.include trim_dac.spice
.include ambient_loop.spice
.include wire_loads.spice

* The nets between the blocks are brought out of the channel, because the macro's
* schematic must hold no ideal element and the wire loads are ideal capacitors.
* The ambient loop's output comes out as cancel, joined to in one level up, so
* that the loop testbench can break the ambient loop there.
.subckt sutiva_channel vdd vss vddl in ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample d n nbias pbias pcas force hold cancel

* control pins to 3.3 V, forced while vddl is absent
xls_bias vdd vss vddl pd_bias force vss pd_bias_h en_bias_h level_shifter
xls_in vdd vss vddl pd_in force vss pd_in_h en_in_h level_shifter
xls_out vdd vss vddl pd_out force vss pd_out_h en_out_h level_shifter
xls_t4 vdd vss vddl trim4 vss force sign_h sign_hb level_shifter
xls_t3 vdd vss vddl trim3 vss force mag3_h mag3_hb level_shifter
xls_t2 vdd vss vddl trim2 vss force mag2_h mag2_hb level_shifter
xls_t1 vdd vss vddl trim1 vss force mag1_h mag1_hb level_shifter
xls_t0 vdd vss vddl trim0 vss force mag0_h mag0_hb level_shifter
xls_alc vdd vss vddl alc_en vss force alc_h alc_hb level_shifter
xls_sample vdd vss vddl sample vss force sample_h sample_hb level_shifter

* gate lines and the vddl detector
xbias vdd vss vddl iref pd_bias_h en_bias_h nbias pbias pcas force bias

* signal path
xinput vdd vss in ins vref d nbias pbias pd_in_h en_in_h input_stage
xfollow_p vdd vss d n nbias pbias pd_in_h en_in_h follower_p
xfollow_n vdd vss n out nbias pbias pcas pd_in_h pd_out_h en_out_h follower_n
xtrim vdd vss in sign_h sign_hb mag3_h mag3_hb mag2_h mag2_hb mag1_h mag1_hb mag0_h mag0_hb nbias pbias pd_in_h en_in_h trim_dac

* ambient light cancellation
xalc vdd vss cancel out vload hold nbias pbias alc_h sample_h en_in_h en_out_h ambient_loop
.ends sutiva_channel

* schematic of the drawn macro
.subckt sutiva vdd vss vddl in ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample
xchannel vdd vss vddl in ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample d n nbias pbias pcas force hold in sutiva_channel
.ends sutiva

* wire loads between the blocks
.subckt wires vdd vss in ins d n out nbias pbias pcas force
xw_in in vss cparasitic c={wire_in}
xw_ins ins vss cparasitic c={wire_ins}
xw_d d vss cparasitic c={wire_d}
xw_n n vss cparasitic c={wire_n}
xw_out out vss cparasitic c={wire_out}
xw_nbias nbias vss cparasitic c={wire_nbias}
xw_pbias pbias vdd cparasitic c={wire_pbias}
xw_pcas pcas vdd cparasitic c={wire_pcas}
xw_force force vss cparasitic c={wire_force}
.ends wires

* channel with the wire loads between blocks, as the testbenches simulate it
.subckt sutiva_wired vdd vss vddl in ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample
xchannel vdd vss vddl in ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample d n nbias pbias pcas force hold in sutiva_channel
xwires vdd vss in ins d n out nbias pbias pcas force wires
.ends sutiva_wired

* the same with the ambient loop's output on its own pin, for the loop testbench
.subckt sutiva_wired_open vdd vss vddl in ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample cancel
xchannel vdd vss vddl in ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample d n nbias pbias pcas force hold cancel sutiva_channel
xwires vdd vss in ins d n out nbias pbias pcas force wires
.ends sutiva_wired_open
