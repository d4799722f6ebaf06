Sutiva ambient loop first acquisition of 10 uA from an empty hold capacitor

.include board.inc
.include power_pins.inc
.include trim_pins.inc
.include alc_start.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param cpd=2p alc0=1 alc1=1 smp0=1 smp1=1 amb0=10u amb1=10u
.option method=gear reltol=1e-4

* An empty hold capacitor leaves the held gate at vdd, with the source off.
.param hold_at={vdd}

.control
save vmeter#branch
let band = 40n
let stop = 25u
set stop = "$&stop"

tran 5n $stop 0 20n
let error = abs(i(vmeter))
meas tran settled when error=$&band cross=last
let final = error[length(error) - 1]
if final > band
  echo "error: the load current is still outside 40 nA at the end of the run"
else
  let first_acquire_us = settled * 1e6
  echo "first_acquire_us = $&first_acquire_us"
end
.endc
.end
