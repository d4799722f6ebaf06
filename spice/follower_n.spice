* N-type regulated-cascode follower

.subckt follower_n vdd vss n out nbias pbias pcas pd_in pd_out en_out

* Sink at n, ten nbias units. They have no switch of their own: nbias is off
* in power-down, and n is clamped while pd_in is asserted, so no current flows.
* A switch here kicked n through its gate at every power-down.
xsink1 n nbias vss vss sg13_hv_nmos w=2u l=8u          ; nbias unit, area for the chain match, L for flicker
xsink2 n nbias vss vss sg13_hv_nmos w=2u l=8u          ; nbias unit
xsink3 n nbias vss vss sg13_hv_nmos w=2u l=8u          ; nbias unit
xsink4 n nbias vss vss sg13_hv_nmos w=2u l=8u          ; nbias unit
xsink5 n nbias vss vss sg13_hv_nmos w=2u l=8u          ; nbias unit
xsink6 n nbias vss vss sg13_hv_nmos w=2u l=8u          ; nbias unit
xsink7 n nbias vss vss sg13_hv_nmos w=2u l=8u          ; nbias unit
xsink8 n nbias vss vss sg13_hv_nmos w=2u l=8u          ; nbias unit
xsink9 n nbias vss vss sg13_hv_nmos w=2u l=8u          ; nbias unit
xsink10 n nbias vss vss sg13_hv_nmos w=2u l=8u         ; nbias unit

* regulating amplifier
xamp gate n vss vss sg13_hv_nmos w=1.5u l=2u               ; gm/ID 10 at 1 uA, sets n near 0.8 V
xload_on load_on pd_in vdd vdd sg13_hv_pmos w=3u l=0.5u    ; series switch, 3 mV at 1 uA
xload gate pbias load_on vdd sg13_hv_pmos w=3u l=6u        ; pbias unit, 1 uA

* loop compensation
xcomp gate vss cap_cmim w=7u l=7u                          ; 75 fF keeps the amplifier below the pole at n

* Steer both output currents below their cascodes, to out or to a rail. The
* follower runs from the release of pd_in, so the shared cascode gates have
* settled before pd_out, and out only sees the drains of cascodes whose
* gates do not move.
xcascode out gate n_out vss sg13_hv_nmos w=6u l=0.5u ng=2   ; gm/ID 15 at 6 uA, low saturation voltage for out down to 1.1 V
xsteer_out n_out en_out n vss sg13_hv_nmos w=2u l=0.5u      ; 10 mV at 5 uA, inside the regulated loop
xsteer_fix n_out pd_out n_out vss sg13_hv_nmos w=1u l=0.5u  ; half-size shorted switch on the opposite edge, cancels the gate feedthrough
xcascode_dump vdd gate n_dump vss sg13_hv_nmos w=6u l=0.5u ng=2 ; matched to the cascode, so the loop is alike in both states
xsteer_dump n_dump pd_out n vss sg13_hv_nmos w=2u l=0.5u    ; matched to the out side

* Hold each unused source node of a cascode at a level that keeps it off: the
* dump side while the output is on, the out side while it is steered away. A
* floating dump node stopped the whole-chip operating point at ss, -20 C, and
* a floating out side was left at whatever level leakage set. The PMOS nodes
* are held at pcas and the out-side NMOS node at the amplifier output, near
* their working levels. The keepers are weak, because they overlap their
* steering switch for a moment.
xkeep_n n_dump pd_out vdd vdd sg13_hv_pmos w=1u l=10u        ; weakest hv device at 1 um
xkeep_p top_dump pd_out pcas vdd sg13_hv_pmos w=1u l=10u     ; as xkeep_n
xkeep_n_out n_out pd_out gate vss sg13_hv_nmos w=1u l=10u    ; as xkeep_n
xkeep_p_out top_out en_out pcas vdd sg13_hv_pmos w=1u l=10u  ; as xkeep_n

* Cascoded source at out, five pbias units. Like the sink, it has no switch:
* it flows into the dump until pd_out is released.
xsource1 top pbias vdd vdd sg13_hv_pmos w=3u l=6u          ; pbias unit, area for the chain match, L for flicker
xsource2 top pbias vdd vdd sg13_hv_pmos w=3u l=6u          ; pbias unit
xsource3 top pbias vdd vdd sg13_hv_pmos w=3u l=6u          ; pbias unit
xsource4 top pbias vdd vdd sg13_hv_pmos w=3u l=6u          ; pbias unit
xsource5 top pbias vdd vdd sg13_hv_pmos w=3u l=6u          ; pbias unit
xpsteer_out top_out pd_out top vdd sg13_hv_pmos w=4u l=0.5u ; 10 mV at 5 uA
xpsteer_fix top_out en_out top_out vdd sg13_hv_pmos w=2u l=0.5u ; as xsteer_fix
xsource_cas out pcas top_out vdd sg13_hv_pmos w=10u l=1u ng=2 ; gm/ID 10 at 5 uA, L 1 um for output resistance
xpsteer_dump top_dump en_out top vdd sg13_hv_pmos w=4u l=0.5u ; matched to the out side
xsource_cas_dump vss pcas top_dump vdd sg13_hv_pmos w=10u l=1u ng=2 ; matched to the out side

* Clamp the loop slowly in power-down. A fast gate clamp stopped the cascode
* before pd_out had steered out to the dump, and out rose by 180 mV.
xgate_off gate pd_in vss vss sg13_hv_nmos w=1u l=10u       ; weak, takes about 100 ns
xn_off n pd_in vss vss sg13_hv_nmos w=1u l=10u             ; weak, holds n with follower_p off

.ends follower_n
