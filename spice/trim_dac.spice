* Sign-magnitude trim DAC

.subckt trim_dac vdd vss in s sb m3 m3b m2 m2b m1 m1b m0 m0b nbias pbias pd en

* Every device of the network is a pbias unit with its gate on pbias, so the
* network divides current like a resistor network at any inversion level.
* The trunk (a unit in series with 2.4 units in parallel, 1.42 squares) and
* the branches (15/4 of a unit in parallel) draw 0.59 of a unit, split
* 8:4:2:1. The saturated branches add about 1.5%, so the network draws
* 600 nA and the step is 40 nA.

* trunk
xtrunk_a trunk1 pbias vdd vdd sg13_hv_pmos w=3u l=6u              ; pbias unit, tracks the 1 uA of the line
xtrunk_b split pbias trunk1 vdd sg13_hv_pmos w=7.1u l=6u ng=2     ; 2.4 units, sets the 40 nA step

* binary branches from split
xbit3 out3 pbias split vdd sg13_hv_pmos w=6u l=6u ng=2            ; two units, eight steps
xbit2 out2 pbias split vdd sg13_hv_pmos w=3u l=6u                 ; one unit, four steps
xbit1_a bit1_mid pbias split vdd sg13_hv_pmos w=3u l=6u           ; two units in series, two steps
xbit1_b out1 pbias bit1_mid vdd sg13_hv_pmos w=3u l=6u            ; second of the pair
xbit0_a bit0_mid1 pbias split vdd sg13_hv_pmos w=3u l=6u          ; four units in series, one step
xbit0_b bit0_mid2 pbias bit0_mid1 vdd sg13_hv_pmos w=3u l=6u      ; second of four
xbit0_c bit0_mid3 pbias bit0_mid2 vdd sg13_hv_pmos w=3u l=6u      ; third of four
xbit0_d out0 pbias bit0_mid3 vdd sg13_hv_pmos w=3u l=6u           ; fourth of four

* steer each branch to the output or the dump, so no branch ever stops
xsel3 selected m3 out3 vss sg13_hv_nmos w=0.5u l=0.5u             ; 2.3 V of gate drive at 1 V, small charge
xdump3 dump m3b out3 vss sg13_hv_nmos w=0.5u l=0.5u               ; matched to the select switch
xsel2 selected m2 out2 vss sg13_hv_nmos w=0.5u l=0.5u             ; as for bit 3
xdump2 dump m2b out2 vss sg13_hv_nmos w=0.5u l=0.5u               ; as for bit 3
xsel1 selected m1 out1 vss sg13_hv_nmos w=0.5u l=0.5u             ; as for bit 3
xdump1 dump m1b out1 vss sg13_hv_nmos w=0.5u l=0.5u               ; as for bit 3
xsel0 selected m0 out0 vss sg13_hv_nmos w=0.5u l=0.5u             ; as for bit 3
xdump0 dump m0b out0 vss sg13_hv_nmos w=0.5u l=0.5u               ; as for bit 3

* Park the selected current in the dump while powered down. The selected node
* then stays near the level of in, so the release puts little charge on in.
xon_selected selected_on en selected vss sg13_hv_nmos w=1u l=0.5u ; a few mV at 600 nA
xpark dump pd selected vss sg13_hv_nmos w=1u l=0.5u               ; matched to the output side
xon_dump dump_on vdd dump vss sg13_hv_nmos w=1u l=0.5u            ; always on, gives the dump the same switch drop

* dump held near the level of in to keep the branch outputs still
xdump_diode dump_on dump_on vss vss sg13_hv_nmos w=2u l=8u        ; nbias unit, about 0.8 V at full dump

* sign: source into in, or sink through the mirror
xsource in sb selected_on vss sg13_hv_nmos w=1u l=0.5u            ; a few mV at 600 nA
xsink mirror s selected_on vss sg13_hv_nmos w=1u l=0.5u           ; matched to the source switch

* Build each side of the sink mirror as a self-cascode. The wide top device
* raises the output resistance at full scale to over 250 MOhm, about three
* times that of the plain stack of units.
xmirror_top mirror mirror mirror_mid vss sg13_hv_nmos w=4u l=1u   ; gm/ID about 15, keeps the units below it near saturation
xmirror_a mirror_mid mirror mirror_low vss sg13_hv_nmos w=1u l=4u ; small, so one 40 nA step charges the mirror quickly
xmirror_b mirror_low mirror vss vss sg13_hv_nmos w=1u l=4u        ; as xmirror_a
xoutput_top in mirror output_mid vss sg13_hv_nmos w=4u l=1u       ; matched to the diode side
xoutput_a output_mid mirror output_low vss sg13_hv_nmos w=1u l=4u ; matched to the diode side
xoutput_b output_low mirror vss vss sg13_hv_nmos w=1u l=4u        ; matched to the diode side
xmirror_off mirror pd vss vss sg13_hv_nmos w=0.5u l=0.5u          ; short, no DC current when on

.ends trim_dac
