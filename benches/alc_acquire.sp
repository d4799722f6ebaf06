Sutiva ambient loop acquisition of a 1 to 6 uA step while tracking

.include board.inc
.include power_pins.inc
.include trim_pins.inc
.include alc_start.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param cpd=2p alc0=1 alc1=1 smp0=1 smp1=1
.param amb0=1u amb1=6u tamb=500n
.option method=gear reltol=1e-4
.csparam step_at={tamb}

.control
save vmeter#branch vhold_meter#branch
let band = 40n
let stop = step_at + 8u
set stop = "$&stop"

* find the tracking level at 1 uA, sweeping down from the source nearly off
let top = @vdd[dc] - 0.3
dc vhold_level $&top 0.8 -20m
meas dc level when i(vhold_meter)=0
alter vhold_level dc = $&level

* step the light while tracking
tran 2n $stop 0 10n
let error = abs(i(vmeter))
meas tran settled when error=$&band cross=last from=$&step_at
let final = error[length(error) - 1]
if final > band
  echo "error: the load current is still outside 40 nA at the end of the run"
else
  let acquire_us = (settled - step_at) * 1e6
  echo "acquire_us = $&acquire_us"
end
.endc
.end
