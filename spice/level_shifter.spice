* Forced 1.2 V to 3.3 V level shifter

.subckt level_shifter vdd vss vddl a set clear y yb

* input complement on vddl
xinv_p ab a vddl vddl sg13_hv_pmos w=1u l=0.5u            ; short, full drive at vddl 1.08 V
xinv_n ab a vss vss sg13_hv_nmos w=0.5u l=0.5u            ; minimum, NMOS is the stronger side

* free while neither set nor clear is high
xfree_p1 free_mid set vdd vdd sg13_hv_pmos w=1u l=0.5u    ; minimum logic
xfree_p2 free clear free_mid vdd sg13_hv_pmos w=1u l=0.5u ; minimum logic
xfree_n1 free set vss vss sg13_hv_nmos w=0.5u l=0.5u      ; minimum logic
xfree_n2 free clear vss vss sg13_hv_nmos w=0.5u l=0.5u    ; minimum logic

* input pull-downs, cut off while forced
xin_a a_mid a vss vss sg13_hv_nmos w=3u l=0.5u            ; wide, wins against the latch PMOS at vddl 1.08 V
xgate_a latb free a_mid vss sg13_hv_nmos w=3u l=0.5u      ; series gate, full vdd drive
xin_ab ab_mid ab vss vss sg13_hv_nmos w=3u l=0.5u         ; matched to xin_a
xgate_ab lat free ab_mid vss sg13_hv_nmos w=3u l=0.5u     ; matched to xgate_a

* force pull-downs
xset latb set vss vss sg13_hv_nmos w=1u l=0.5u            ; full vdd drive against the latch PMOS
xclear lat clear vss vss sg13_hv_nmos w=1u l=0.5u         ; matched to xset

* cross-coupled latch
xlat_p lat latb vdd vdd sg13_hv_pmos w=0.3u l=1u          ; weak, so that the input side flips it
xlatb_p latb lat vdd vdd sg13_hv_pmos w=0.3u l=1u         ; matched to xlat_p

* output drivers
xy_p y latb vdd vdd sg13_hv_pmos w=1u l=0.5u              ; switch gates in the blocks
xy_n y latb vss vss sg13_hv_nmos w=0.5u l=0.5u            ; minimum, balanced edges
xyb_p yb lat vdd vdd sg13_hv_pmos w=1u l=0.5u             ; matched to xy_p
xyb_n yb lat vss vss sg13_hv_nmos w=1u l=0.5u             ; wider than xy_n, so yb falls with y rising although lat rises late

.ends level_shifter
