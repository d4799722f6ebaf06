* Bias gate lines and vddl detector

.subckt bias vdd vss vddl iref pd en nbias pbias pcas force

* reference diode behind its switch
xref_on iref en nbias vss sg13_hv_nmos w=2u l=0.5u          ; series switch, a few mV at 1 uA
xref nbias nbias vss vss sg13_hv_nmos w=2u l=8u             ; the nbias unit, 1 uA, area for the chain match

* pbias line, fed at 10 uA
xpfeed1 feed nbias vss vss sg13_hv_nmos w=2u l=8u        ; nbias unit; its error moves all 15 uA of PMOS sources
xpfeed2 feed nbias vss vss sg13_hv_nmos w=2u l=8u        ; nbias unit
xpfeed3 feed nbias vss vss sg13_hv_nmos w=2u l=8u        ; nbias unit
xpfeed4 feed nbias vss vss sg13_hv_nmos w=2u l=8u        ; nbias unit
xpfeed5 feed nbias vss vss sg13_hv_nmos w=2u l=8u        ; nbias unit
xpfeed6 feed nbias vss vss sg13_hv_nmos w=2u l=8u        ; nbias unit
xpfeed7 feed nbias vss vss sg13_hv_nmos w=2u l=8u        ; nbias unit
xpfeed8 feed nbias vss vss sg13_hv_nmos w=2u l=8u        ; nbias unit
xpfeed9 feed nbias vss vss sg13_hv_nmos w=2u l=8u        ; nbias unit
xpfeed10 feed nbias vss vss sg13_hv_nmos w=2u l=8u       ; nbias unit
xpcascode pbias ncas feed vss sg13_hv_nmos w=10u l=4u ng=5  ; same density as the units, so the feed VDS follows nbias; short for a fast start
xpdiode1 pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit, gm/ID 5, strong inversion for low noise
xpdiode2 pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xpdiode3 pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xpdiode4 pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xpdiode5 pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xpdiode6 pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xpdiode7 pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xpdiode8 pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xpdiode9 pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u      ; pbias unit
xpdiode10 pbias pbias vdd vdd sg13_hv_pmos w=3u l=6u     ; pbias unit

* pcas line
xcfeed pcas nbias vss vss sg13_hv_nmos w=2u l=8u            ; nbias unit, 1 uA
xcdiode pcas pcas vdd vdd sg13_hv_pmos w=0.7u l=10u         ; deep strong inversion, leaves the out source 0.54 to 0.67 V

* Bias the feed cascode two diode drops up, from a copy of the pcas branch.
* An unmatched feed VDS would put every PMOS source about 3% above the NMOS
* sinks, and the chains carry 15 uA each, so that alone is over 400 nA of offset.
xnsource ncas pcas vdd vdd sg13_hv_pmos w=0.7u l=10u        ; copy of the pcas diode, about 1 uA
xndiode1 ncas ncas ndiode vss sg13_hv_nmos w=2u l=8u        ; nbias unit
xndiode2 ndiode ndiode vss vss sg13_hv_nmos w=2u l=8u       ; nbias unit

* nbias start-up kick. Its stop time follows the kick node's capacitance, so
* that node is kept short in the layout.
xkick_on kick_top pd vdd vdd sg13_hv_pmos w=1u l=0.5u       ; short switch, drops little of the kick current
xkick kick_top kick nbias vss sg13_hv_nmos w=0.3u l=3u      ; narrow and long, so its current into nbias stays small
xkick_arm kick en vdd vdd sg13_hv_pmos w=2u l=0.5u          ; short, charges the kick gate within the power-down
xkick_stop kick nbias vss vss sg13_hv_nmos w=2u l=7u        ; shorter than an nbias unit, ends the kick before nbias overshoots at ff

* power-down pulls
xn_off nbias pd vss vss sg13_hv_nmos w=2u l=0.5u            ; short and wide, so the lines fall fast at power-down
xp_off pbias en vdd vdd sg13_hv_pmos w=2u l=0.5u            ; as xn_off
xc_off pcas en vdd vdd sg13_hv_pmos w=2u l=0.5u             ; as xn_off

* vddl detector pull-up, a long diode and two devices gated by vddl
xdrop1 drop1 tap vdd vdd sg13_hv_pmos w=0.3u l=10u          ; seven in series, a 70 um diode that holds the current to 1 to 16 nA
xdrop2 drop2 tap drop1 vdd sg13_hv_pmos w=0.3u l=10u        ; part of the diode
xdrop3 drop3 tap drop2 vdd sg13_hv_pmos w=0.3u l=10u        ; part of the diode
xdrop4 drop4 tap drop3 vdd sg13_hv_pmos w=0.3u l=10u        ; part of the diode
xdrop5 drop5 tap drop4 vdd sg13_hv_pmos w=0.3u l=10u        ; part of the diode
xdrop6 drop6 tap drop5 vdd sg13_hv_pmos w=0.3u l=10u        ; part of the diode
xdrop7 tap tap drop6 vdd sg13_hv_pmos w=0.3u l=10u          ; part of the diode
xpull1 pull1 vddl tap vdd sg13_hv_pmos w=0.3u l=10u         ; weakened as vddl rises, fully on with vddl at 0 V
xpull2 sense vddl pull1 vdd sg13_hv_pmos w=0.3u l=10u       ; second of the pair

* vddl detector sense stack
xsense1 sense vddl sense1 vss sg13_hv_nmos w=0.3u l=10u     ; twelve in series, 120 um puts the trip at 0.83 to 1.04 V
xsense2 sense1 vddl sense2 vss sg13_hv_nmos w=0.3u l=10u    ; part of the stack
xsense3 sense2 vddl sense3 vss sg13_hv_nmos w=0.3u l=10u    ; part of the stack
xsense4 sense3 vddl sense4 vss sg13_hv_nmos w=0.3u l=10u    ; part of the stack
xsense5 sense4 vddl sense5 vss sg13_hv_nmos w=0.3u l=10u    ; part of the stack
xsense6 sense5 vddl sense6 vss sg13_hv_nmos w=0.3u l=10u    ; part of the stack
xsense7 sense6 vddl sense7 vss sg13_hv_nmos w=0.3u l=10u    ; part of the stack
xsense8 sense7 vddl sense8 vss sg13_hv_nmos w=0.3u l=10u    ; part of the stack
xsense9 sense8 vddl sense9 vss sg13_hv_nmos w=0.3u l=10u    ; part of the stack
xsense10 sense9 vddl sense10 vss sg13_hv_nmos w=0.3u l=10u  ; part of the stack
xsense11 sense10 vddl sense11 vss sg13_hv_nmos w=0.3u l=10u ; part of the stack
xsense12 sense11 vddl vss vss sg13_hv_nmos w=0.3u l=10u     ; part of the stack

* output buffer
xinv_p senseb sense vdd vdd sg13_hv_pmos w=0.3u l=4u        ; long, leaks little while sense creeps up to tap
xinv_n senseb sense vss vss sg13_hv_nmos w=0.3u l=1u        ; small load on sense
xdrive_p force senseb vdd vdd sg13_hv_pmos w=1u l=0.5u      ; drives eight shifter gates and the force wire
xdrive_n force senseb vss vss sg13_hv_nmos w=2u l=0.5u      ; pulls force low firmly once vddl is present

.ends bias
