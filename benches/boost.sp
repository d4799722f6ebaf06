Boosted loop of the input stage alone, with 2 pF

.param vdd=3.3 vddl=1.2
.param iin=0 trim=0 vac=0 iac=0
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/bias.spice
.include ../spice/wire_loads.spice

* supplies and the bias cell, powered up
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vpd pd 0 0
ven en 0 {vdd}
ibench mirror 0 1u
xref_diode mirror mirror vdd vdd sg13_hv_pmos w=2u l=4u
xref_out iref mirror vdd vdd sg13_hv_pmos w=2u l=4u
xbias vdd 0 vddl iref pd en nbias pbias pcas force bias

* reference through its source resistance
vref_source vref_source 0 1.0
rref vref_source vref 50

* photodiode, its far end at vref, and the trim DAC as a bench current
ipd pdn vref dc {iin}
cpd pdn vref 2p
rshunt pdn vref 100meg
itrim pdn 0 dc {trim}

* Tian's probe between in and ins
vprobe ins pdn dc 0 ac {vac}
iprobe 0 pdn dc 0 ac {iac}

xdut vdd 0 pdn ins vref d nbias pbias pd en input_stage

* follower_p input as a bench device: about 40 Ohm at 2.45 V, with its node capacitance
vfollower follower 0 2.45
rfollower d follower 40
cfollower d 0 60f

* wire loads as in the top cell
xw_in pdn 0 cparasitic c={wire_in}
xw_ins ins 0 cparasitic c={wire_ins}
xw_d d 0 cparasitic c={wire_d}

.control
set wr_singlescale
echo > cases.txt

* M12 at its lowest current (dark, trim sourcing 600 nA) and highest (2 uA, trim sinking 600 nA)
foreach state 0 1
  if $state = 0
    set name = low
    alterparam iin = 0
    alterparam trim = -600n
  else
    set name = high
    alterparam iin = 2u
    alterparam trim = 600n
  end

  * inject a voltage, then a current, at the break between in and ins
  alterparam vac=1
  alterparam iac=0
  reset
  ac dec 20 1 1g
  set voltage_run = $curplot
  let volts = v(pdn)
  let amps = i(vprobe)
  alterparam vac=0
  alterparam iac=1
  reset
  ac dec 20 1 1g
  let volts = v(pdn)
  let amps = i(vprobe)
  wrdata loop_$name {$voltage_run}.volts {$voltage_run}.amps volts amps
  echo $name >> cases.txt
  destroy all
end
.endc
.end
