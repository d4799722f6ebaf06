* P-type regulated-cascode follower

.subckt follower_p vdd vss d n nbias pbias pd en

* source into d, ten pbias units
xsource1 feed pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit, 1 uA at gm/ID 5, area for the chain match
xsource2 feed pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xsource3 feed pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xsource4 feed pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xsource5 feed pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xsource6 feed pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xsource7 feed pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xsource8 feed pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xsource9 feed pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xsource10 feed pbias vdd vdd sg13_hv_pmos w=3u l=6u     ; pbias unit

* drain switch and regulated cascode
xsource_on d pd feed vdd sg13_hv_pmos w=8u l=0.5u ng=2     ; drain-side switch, 12 mV at 10 uA and no error in the current
xcascode n gate d vdd sg13_hv_pmos w=6u l=0.5u ng=2        ; gm/ID 12 at 4 uA, short for small gate and source capacitance

* regulating amplifier
xamp gate d vdd vdd sg13_hv_pmos w=3u l=2u                 ; gm/ID 8 at 1 uA, sets d about 0.9 V below vdd
xload gate nbias load_on vss sg13_hv_nmos w=2u l=8u        ; nbias unit, 1 uA
xload_on load_on en vss vss sg13_hv_nmos w=1u l=0.5u       ; series switch, 2 mV at 1 uA

* loop compensation
xcomp gate vdd cap_cmim w=10u l=10u                        ; 0.15 pF keeps the amplifier below the pole at d

* power-down clamps
xgate_off gate en vdd vdd sg13_hv_pmos w=1u l=0.5u         ; minimum size, holds the cascode off
xd_off d en vdd vdd sg13_hv_pmos w=1u l=0.5u               ; minimum size, holds d while M12 is off

.ends follower_p
