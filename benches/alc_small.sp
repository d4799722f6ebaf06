Sutiva ambient loop held-state gain, noise and power, and sampled error

.include ../spice/sutiva.spice
.include test_board.inc
.include power_pins.inc
.include trim_pins.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param alc0=1 smp0=1 cpd=2p
.param hold_at=2.5 hold_l=1e12

* channel with the ambient loop's output metered
xdut vdd 0 vddl pdn ins vref iref out pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 vload alc_en sample cancel sutiva_wired_open
vcancel_meter pdn cancel 0

* The held gate goes to a source through an inductor: 1 TH leaves it free
* from 10 Hz while tracking, 1 nH forces it to the held level.
vhold_level hold_level 0 dc {hold_at}
lhold_level hold_level xdut.hold {hold_l}

.control
set wr_singlescale

* level of the held gate where tracking settles, for 5 and 10 uA
foreach ambient 5 10
  let current = $ambient * 1u
  alterparam amb0 = $&current
  alterparam smp0 = 1
  alterparam hold_l = 1e12
  reset
  let top = @vdd[dc] - 0.3
  dc vhold_level 0.8 $&top 5m
  meas dc level when i(vhold_level)=0
  set level_$ambient = "$&level"
  destroy all
end

* Sampled error, an estimate from .noise while tracking at 10 uA: the held
* gate's integrated noise times the source's transconductance, with the
* ambient current's shot noise through the loop's closed-loop response.
alterparam amb0 = 10u
alterparam hold_at = $level_10
reset
alter @ipd[acmag] = 1
ac dec 20 10 100meg
let follow = mag(i(vcancel_meter))
let gm_c = abs(real(i(vcancel_meter)[0] / v(xdut.hold)[0]))
let hertz = real(frequency)
let band = 0
let k = 1
while k < length(hertz)
  let band = band + 0.5 * (follow[k] ^ 2 + follow[k - 1] ^ 2) * (hertz[k] - hertz[k - 1])
  let k = k + 1
end
let shot_na = sqrt(2 * 1.602177e-19 * 10u * band) * 1e9
set gm_c = "$&gm_c"
set band = "$&band"
set shot_na = "$&shot_na"
noise v(xdut.hold) ipd dec 20 10 100meg
setplot noise2
let held_na = onoise_total * $gm_c * 1e9
let sampled_na = sqrt(held_na ^ 2 + $shot_na ^ 2)
echo "sampled error: gm_c $gm_c S, loop noise bandwidth $band Hz, held gate noise share $&held_na nA, shot noise share $shot_na nA"
echo "sampled_error_na = $&sampled_na"
destroy all

* Held state from here: sample low, the gate forced to its tracked level.
* Gain of a 0 to 2 uA signal with 5 uA cancelled.
alterparam amb0 = 5u
alterparam smp0 = 0
alterparam hold_l = 1e-9
alterparam hold_at = $level_5
reset
alter @ipd[acmag] = 0
dc ipd 0 2.1u 0.1u
meas dc load_dark find i(vmeter) at=0
meas dc load_full find i(vmeter) at=2u
let gain = (load_dark - load_full) / 2u
echo "held_gain = $&gain"
destroy all

* input noise at 100 kHz and power, with 10 uA cancelled
alterparam amb0 = 10u
alterparam hold_at = $level_10
reset
noise v(out) ipd lin 1 100k 100k
setplot noise1
let picoamps = inoise_spectrum * 1e12
echo "held_noise_pa_rthz = $&picoamps"
destroy all
op
let power = (-i(vdd) * v(vdd) - i(vddl) * v(vddl) + i(viref_meter) * v(vdd)) * 1e6
let residual = i(vmeter) * 1e9
echo "held state at 10 uA: load current $&residual nA"
echo "power_uw = $&power"
.endc
.end
