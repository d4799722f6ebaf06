* Ambient light cancellation loop

.subckt ambient_loop vdd vss in out vload hold nbias pbias alc sample en_in en_out

* track while the loop is on, sampling, and both pd pins are released
xtrack_n1 track_b alc track_n2 vss sg13_hv_nmos w=2u l=0.5u      ; NAND4, four in series
xtrack_n2 track_n2 sample track_n3 vss sg13_hv_nmos w=2u l=0.5u  ; NAND4
xtrack_n3 track_n3 en_in track_n4 vss sg13_hv_nmos w=2u l=0.5u   ; NAND4
xtrack_n4 track_n4 en_out vss vss sg13_hv_nmos w=2u l=0.5u       ; NAND4
xtrack_p1 track_b alc vdd vdd sg13_hv_pmos w=1u l=0.5u           ; NAND4, minimum logic
xtrack_p2 track_b sample vdd vdd sg13_hv_pmos w=1u l=0.5u        ; NAND4
xtrack_p3 track_b en_in vdd vdd sg13_hv_pmos w=1u l=0.5u         ; NAND4
xtrack_p4 track_b en_out vdd vdd sg13_hv_pmos w=1u l=0.5u        ; NAND4
xtrack_inv_p track track_b vdd vdd sg13_hv_pmos w=1u l=0.5u      ; minimum logic
xtrack_inv_n track track_b vss vss sg13_hv_nmos w=0.5u l=0.5u    ; minimum logic

* The OTA's park opens and closes two gate delays after the hold switch
* moves, so the switch is open before the OTA's output leaves the held level.
xlate_inv1_p late_b track vdd vdd sg13_hv_pmos w=1u l=0.5u       ; minimum logic
xlate_inv1_n late_b track vss vss sg13_hv_nmos w=0.5u l=0.5u     ; minimum logic
xlate_inv2_p late late_b vdd vdd sg13_hv_pmos w=1u l=0.5u        ; minimum logic
xlate_inv2_n late late_b vss vss sg13_hv_nmos w=0.5u l=0.5u      ; minimum logic

* source and pedestal on while the loop is on and pd_in is released
xsource_n1 source_b alc source_n2 vss sg13_hv_nmos w=1u l=0.5u   ; NAND2
xsource_n2 source_n2 en_in vss vss sg13_hv_nmos w=1u l=0.5u      ; NAND2
xsource_p1 source_b alc vdd vdd sg13_hv_pmos w=1u l=0.5u         ; NAND2
xsource_p2 source_b en_in vdd vdd sg13_hv_pmos w=1u l=0.5u       ; NAND2
xsource_inv_p source source_b vdd vdd sg13_hv_pmos w=1u l=0.5u   ; minimum logic
xsource_inv_n source source_b vss vss sg13_hv_nmos w=0.5u l=0.5u ; minimum logic

* cancellation source
xlimit limit pbias vdd vdd sg13_hv_pmos w=8u l=1u                ; about 15 pbias units, in triode below 11 uA, where it degenerates the source
xsource drain hold limit vdd sg13_hv_pmos w=24u l=8u ng=4        ; gm/ID 4 at 11 uA, long for its flicker noise and the loop's gain
xsource_on in source drain vss sg13_hv_nmos w=2u l=0.5u          ; 2.3 V of gate drive at in, 20 mV at 11 uA

* pedestal
xpedestal_on in source pedestal_top vss sg13_hv_nmos w=1u l=0.5u ; drain-side switch, as in the input sink
xpedestal pedestal_top nbias vss vss sg13_hv_nmos w=2u l=8u      ; one nbias unit

* out sensed only while tracking, the input parked at vload otherwise
xsense_on sense track out vss sg13_hv_nmos w=1u l=0.5u           ; a few kOhm against the pair's gate
xsense_park sense track_b vload vss sg13_hv_nmos w=1u l=0.5u     ; matched to xsense_on

* OTA, out on the diode side, so that out above vload raises the held gate
xpair_sense mirror sense tail vss sg13_hv_nmos w=40u l=10u ng=4  ; area for the offset, 0.45 mV sigma with the mirror
xpair_ref ota vload tail vss sg13_hv_nmos w=40u l=10u ng=4       ; matched to xpair_sense
xmirror_diode mirror mirror mirror_top vdd sg13_hv_pmos w=3u l=10u  ; two in series, gm/ID 4 at 0.5 uA, a fifth of the pair's
xmirror_diode_top mirror_top mirror vdd vdd sg13_hv_pmos w=3u l=10u  ; upper half of the diode
xmirror_out ota mirror ota_top vdd sg13_hv_pmos w=3u l=10u           ; matched to xmirror_diode
xmirror_out_top ota_top mirror vdd vdd sg13_hv_pmos w=3u l=10u       ; matched to xmirror_diode_top
xtail_on tail source tail_top vss sg13_hv_nmos w=2u l=0.5u       ; drain-side switch, on with the source
xtail tail_top nbias vss vss sg13_hv_nmos w=2u l=8u              ; one nbias unit

* Park the output on the mirror's diode, about 1 V below vdd. The hold switch's
* gate at vdd then stands well above both its ends, and its leakage stays
* that of its junctions.
xpark ota late mirror vdd sg13_hv_pmos w=1u l=0.5u               ; 2.3 V of gate drive

* PMOS hold switch with a half-size dummy; both junctions leak towards vdd
xhold_on hold track_b ota vdd sg13_hv_pmos w=0.6u l=0.4u         ; small, for its charge
xhold_dummy hold track hold vdd sg13_hv_pmos w=0.3u l=0.4u       ; takes back the switch's channel charge

* Hold capacitor, 6 pF to vdd, behind a resistor. While tracking, the
* resistor's zero near 1 MHz gives the loop back the phase that the OTA's
* gate area costs at out.
xzero hold store vss rppd w=0.5u l=51u b=0                       ; 26 kOhm
xhold1 store vdd cap_cmim w=25.8u l=25.8u                        ; 1 pF unit
xhold2 store vdd cap_cmim w=25.8u l=25.8u                        ; 1 pF unit
xhold3 store vdd cap_cmim w=25.8u l=25.8u                        ; 1 pF unit
xhold4 store vdd cap_cmim w=25.8u l=25.8u                        ; 1 pF unit
xhold5 store vdd cap_cmim w=25.8u l=25.8u                        ; 1 pF unit
xhold6 store vdd cap_cmim w=25.8u l=25.8u                        ; 1 pF unit

.ends ambient_loop
