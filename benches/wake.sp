Sutiva wake-up with the sequencer at 1 uA and 2 pF

.include board.inc
.include sequencer_cosim.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param iin=1u cpd=2p
.option method=gear reltol=1e-4

* clock, reset and enable through 1 kOhm with 2 ns edges
* Four wake-ups in one run, since d_cosim does not survive a reset: codes +15,
* -15 and +1 at 1 uA, then code +1 in the dark, which ends in a dark power-down.
vclk clk_drive 0 pulse(0 {vddl} 50n 2n 2n 48n 100n)
rclk clk_drive clk 1k
vreset reset_drive 0 pwl(0 0 300n 0 302n {vddl})
rreset reset_drive rst_n 1k
venable enable_drive 0 pwl(0 0 1u 0 1.002u {vddl} 9u {vddl} 9.002u 0 10u 0 10.002u {vddl} 18u {vddl} 18.002u 0 19u 0 19.002u {vddl} 27u {vddl} 27.002u 0 28u 0 28.002u {vddl} 35u {vddl} 35.002u 0)
renable enable_drive enable 1k

* photocurrent off while powered down before the last wake-up
idark vref pdn pwl(0 0 27.5u 0 27.6u 1u)

* trim pins, changed while powered down
vtrim4 trim4_drive 0 pwl(0 {vddl} 9.5u {vddl} 9.502u 0 18.5u 0 18.502u {vddl})
rtrim4 trim4_drive trim4 1k
vtrim3 trim3_drive 0 pwl(0 {vddl} 18.5u {vddl} 18.502u 0)
rtrim3 trim3_drive trim3 1k
vtrim2 trim2_drive 0 pwl(0 {vddl} 18.5u {vddl} 18.502u 0)
rtrim2 trim2_drive trim2 1k
vtrim1 trim1_drive 0 pwl(0 {vddl} 18.5u {vddl} 18.502u 0)
rtrim1 trim1_drive trim1 1k
vtrim0 trim0_drive 0 {vddl}
rtrim0 trim0_drive trim0 1k

* sequencer macro, its outputs through the driver resistance of a logic cell
xsequencer clk rst_n enable seq_pd_bias seq_pd_in seq_pd_out valid vddl sequencer_cosim
rpd_bias seq_pd_bias pd_bias 1k
rpd_in seq_pd_in pd_in 1k
rpd_out seq_pd_out pd_out 1k

.control
set wr_singlescale
save enable valid out vload pdn
tran 5n 37u
wrdata wake v(enable) v(valid) v(out) v(vload)
meas tran in_min_v min v(pdn)
echo sink15 > cases.txt
echo source15 >> cases.txt
echo sink1 >> cases.txt
echo dark_sink1 >> cases.txt
.endc
.end
