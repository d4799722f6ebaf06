* Sutiva test board around the device under test

.param vdd=3.3 vddl=1.2
.param iin=0 cpd=2p pdac=0 vac=0 iac=0

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vbench bench 0 {vdd}

* references through their source resistance
vref_source vref_source 0 1.0
rref vref_source vref 50
vload_source vload_source 0 1.6
rload_source vload_source vload 50

* iref from a kit PMOS mirror of a 1 uA bench current
iref_bench mirror 0 1u
xref_diode mirror mirror bench bench sg13_hv_pmos w=2u l=4u
xref_out iref_feed mirror bench bench sg13_hv_pmos w=2u l=4u
viref_meter iref_feed iref 0

* photodiode, its far end at vref
ipd pdn vref dc {iin} ac {pdac}
cpd pdn vref {cpd}
rshunt pdn vref 100meg

* ambient light, and the ambient loop's pins through 1 kOhm: each starts at
* its 0 level and moves to its 1 level at its time (default: never)
.param amb0=0 amb1=0 tamb=1 alc0=0 alc1=0 talc=1 smp0=0 smp1=0 tsmp=1
iamb pdn vref pwl(0 {amb0} {tamb} {amb0} {tamb+10n} {amb1})
valc alc_drive 0 pwl(0 {alc0*vddl} {talc} {alc0*vddl} {talc+2n} {alc1*vddl})
ralc alc_drive alc_en 1k
vsample sample_drive 0 pwl(0 {smp0*vddl} {tsmp} {smp0*vddl} {tsmp+2n} {smp1*vddl})
rsample sample_drive sample 1k

* sense probe, at rest but in the loop testbench
vprobe ins pdn dc 0 ac {vac}
iprobe 0 pdn dc 0 ac {iac}

* load, metered at out
vmeter out load 0
xrload load vload 0 rhigh w=0.5u l=30.8u
xcload load vload cap_cmim w=8.15u l=8.15u
