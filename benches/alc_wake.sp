Sutiva wake-up with the sequencer and 5 uA of ambient light held

.include board.inc
.include sequencer_cosim.spice
.include trim_pins.inc
.include alc_start.inc
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param cpd=2p amb0=5u amb1=5u alc0=1 alc1=1 smp0=1 smp1=0
.option method=gear reltol=1e-4

* clock, reset and enable through 1 kOhm with 2 ns edges
vclk clk_drive 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
rclk clk_drive clk 1k
vreset reset_drive 0 pwl(0 0 300n 0 302n {vddl})
rreset reset_drive rst_n 1k
venable enable_drive 0 pwl(0 0 1u 0 1.002u {vddl} 9u {vddl} 9.002u 0)
renable enable_drive enable 1k

* 1 uA signal on top of the ambient light, on while powered down
isignal pdn vref pwl(0 0 500n 0 510n 1u)

* The sequencer is left out while the tracking level is found, because its
* d_cosim runs once per session and a reset re-creates it. Until then the pd
* pins are released by bench sources.
.param sequencer=0
.if (sequencer == 1)
xsequencer clk rst_n enable seq_pd_bias seq_pd_in seq_pd_out valid vddl sequencer_cosim
rpd_bias seq_pd_bias pd_bias 1k
rpd_in seq_pd_in pd_in 1k
rpd_out seq_pd_out pd_out 1k
.else
vpd_bias pd_bias 0 0
vpd_in pd_in 0 0
vpd_out pd_out 0 0
vvalid valid 0 0
.endif

.control
set wr_singlescale
save enable valid out vload pdn vhold_meter#branch

* find the tracking level at 5 uA
let top = @vdd[dc] - 0.3
dc vhold_level $&top 0.8 -20m
meas dc level when i(vhold_meter)=0

* start powered down and holding that level, then wake and power down again
alterparam hold_at = $&level
alterparam smp0 = 0
alterparam sequencer = 1
reset
tran 5n 10u
wrdata wake v(enable) v(valid) v(out) v(vload)
meas tran in_min_v min v(pdn)
echo ambient5 > cases.txt
.endc
.end
