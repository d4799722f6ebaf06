* Boosted common-gate input

.subckt input_stage vdd vss in ins vref d nbias pbias pd en

* common-gate device
xm12 d gate in vss sg13_hv_nmos w=10u l=1u ng=2           ; gm/ID 15 at 5 uA, gm 75 uS puts the input pole near 6 MHz with 2 pF

* sink at in, five nbias units behind a drain-side switch
xsink_on in en sink_top vss sg13_hv_nmos w=4u l=0.5u      ; drain-side switch, so its drop leaves the 5 uA alone
xsink1 sink_top nbias vss vss sg13_hv_nmos w=2u l=8u      ; nbias unit, area for the chain match, L for flicker
xsink2 sink_top nbias vss vss sg13_hv_nmos w=2u l=8u      ; nbias unit
xsink3 sink_top nbias vss vss sg13_hv_nmos w=2u l=8u      ; nbias unit
xsink4 sink_top nbias vss vss sg13_hv_nmos w=2u l=8u      ; nbias unit
xsink5 sink_top nbias vss vss sg13_hv_nmos w=2u l=8u      ; nbias unit

* A1 tail, two pbias units
xtail_on tail_top pd vdd vdd sg13_hv_pmos w=4u l=0.5u     ; series switch, a few mV at 2 uA
xtail1 tail pbias tail_top vdd sg13_hv_pmos w=3u l=6u     ; pbias unit
xtail2 tail pbias tail_top vdd sg13_hv_pmos w=3u l=6u     ; pbias unit

* A1 input pair, common well at the tail; M10 is the offset device at vref
xm11 mirror ins tail tail sg13_hv_pmos w=8u l=1u ng=2     ; gm/ID 15 at 1 uA, 15 uS sets the loop unity gain with cc
xm10 first vref tail tail sg13_hv_pmos w=8u l=1u ng=2     ; matched to M11, drawn as a quad with it

* mirror load, diode under M11 so that A1 inverts from ins to the gate of M12
xm8 mirror mirror vss vss sg13_hv_nmos w=2u l=4u ng=2     ; gm/ID 8, two 1 um fingers for the quad
xm9 first mirror vss vss sg13_hv_nmos w=2u l=4u ng=2      ; matched to M8

* inverter, three pbias units as its load
xm5 gate first vss vss sg13_hv_nmos w=6u l=4u ng=6        ; three mirror sizes at 3 uA, so its VGS equals the diode's
xload_on load_top pd vdd vdd sg13_hv_pmos w=6u l=0.5u     ; series switch, a few mV at 3 uA
xload1 gate pbias load_top vdd sg13_hv_pmos w=3u l=6u     ; pbias unit
xload2 gate pbias load_top vdd sg13_hv_pmos w=3u l=6u     ; pbias unit
xload3 gate pbias load_top vdd sg13_hv_pmos w=3u l=6u     ; pbias unit

* Miller compensation with nulling resistor
* The resistor sits on the first-stage side, near 0.8 V, because the kit's rppd
* model lost the operating point at ss, -20 C with its body at the 1.9 V gate.
xcc gate cc_mid cap_cmim w=23u l=23u                      ; 0.8 pF, loop unity gain near 3 MHz with 15 uS
xrz cc_mid first vss rppd w=0.5u l=116u b=0               ; 60 kOhm, 1.5/gm5, moves the Miller zero into the left half plane

* power-down clamps
xgate_off gate pd vref vss sg13_hv_nmos w=1u l=0.5u       ; holds M12 off at vref, halfway to its working level
xfirst_off first pd vss vss sg13_hv_nmos w=1u l=0.5u      ; holds the inverter off
xhold in pd vref vss sg13_hv_nmos w=2u l=0.5u             ; holds in at vref until pd_in is released

.ends input_stage
