Sutiva ambient loop gain by Tian's method

.include ../spice/sutiva.spice
.include test_board.inc
.include power_pins.inc
.include trim_pins.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param alc0=1 smp0=1 cpd=2p
.param avac=0 aiac=0 hold_at=2.5

* channel with the ambient loop broken between its source and in
xdut vdd 0 vddl pdn ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample cancel sutiva_wired_open

* The tracking operating point at 10 uA failed, because the loop's DC gain is
* that of an integrator. The held gate is therefore tied through 1 TH to a
* source set to the level where the OTA's output current is zero, which
* shorts it at DC and leaves it free from 10 Hz.
vhold_level hold_level 0 dc {hold_at}
lhold_level hold_level xdut.hold 1e12

* Tian's probe: in is the loading side, the source's output the driving side
valc_probe pdn cancel dc 0 ac {avac}
ialc_probe 0 cancel dc 0 ac {aiac}

.control
set wr_singlescale
echo > cases.txt

* tracking, with no ambient light and with 10 uA
foreach ambient 0 10
  let current = $ambient * 1u
  alterparam amb0 = $&current
  alterparam avac=0
  alterparam aiac=0
  reset

  * level of the held gate where tracking settles
  let top = @vdd[dc] - 0.3
  dc vhold_level 0.8 $&top 5m
  meas dc level when i(vhold_level)=0
  alterparam hold_at = $&level
  destroy all

  alterparam avac=1
  reset
  ac dec 20 10 1g
  set voltage_run = $curplot
  let volts = v(cancel)
  let amps = i(valc_probe)
  alterparam avac=0
  alterparam aiac=1
  reset
  ac dec 20 10 1g
  let volts = v(cancel)
  let amps = i(valc_probe)
  wrdata loop_ambient_$ambient {$voltage_run}.volts {$voltage_run}.amps volts amps
  echo ambient_$ambient >> cases.txt
  destroy all
end
.endc
.end
