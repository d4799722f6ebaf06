# Design notes

Each design failure met while Sutiva was built, with its cause and its fix. The figures are from schematic runs at tt, 3.3 V and 27 C unless a note says otherwise.

## PMOS chain ran 3% high

The pbias diode carried 5.15 uA for a 1 uA reference, so every PMOS source ran about 3% above the NMOS sinks. The 5 uA feed device sat at a VDS of 2.27 V while the iref diode sat at 0.89 V, and at L = 4 um and gm/ID 6.5 its output conductance turns that difference into 3% more current. With 15 uA in each chain the output offset came to about -0.46 uA, twice the 230 nA bound of the untrimmed offset. An NMOS cascode now holds the feed device near the VDS of the reference diode.

## Source-side switch under the input sink

The power-down switch of the 5 uA sink at in was first placed between the sink's source and vss. Its 5 mV drop degenerates a source whose gate line is referred to vss, which at gm/ID 6.5 lowers the sink by about 3% (0.16 uA of offset). The switch now sits on the drain side, where its drop only takes headroom.

## Local gate switches in the followers

A first cut of the followers switched each source's gate locally, with a pass device from the shared gate line and a clamp to the rail. At wake-up each local gate dumped its charge onto the shared line: pbias jumped to 3.23 V and nbias fell to 5 mV for a moment. The signal-carrying sources are now switched on their drain side, and only the 1 uA amplifier loads have series switches.

## Power-down pulse from d_cosim at the operating point

d_cosim holds every output at zero until Icarus first reports, and ngspice solves the operating point in that state. With pd asserted high, that released every pd for about 2 ns at t = 0. The d_cosim wrapper of the sequencer now inverts the pd outputs and the subcircuit inverts them back, so every pd is asserted from the operating point on.

## d_cosim after a reset

A wake-up bench that ran its three trim codes as three transients with a reset between them lost the co-simulation after the first reset (ngspice reported 3/0 and 4/0 port counts). The bench now runs the three wake-ups in one transient, changing the trim code while the macro is powered down.

## String tests in ngspice control loops

`if $state eq 'low'` in an ngspice control loop looks up a vector named low, warns, and takes the else branch, so the loop bench ran one state twice. The loops now step over numbers.

## Input sink 5% above its ratio

The 5 uA sink at in was first drawn as one 5 um finger, while its reference is the 1 um nbias unit. The narrow-width effect of the hv NMOS made the wide finger carry 5.28 uA instead of 5.02 uA, about 0.23 uA of output offset on its own. The sink is now five 1 um fingers, like its reference, and the offset at tt fell to -17 nA. The PMOS tail and load of A1 were split into 2 um fingers for the same reason.

## Operating point lost through the nulling resistor

One trim run of 324 (ss, -20 C, 3.6 V, sample 11) lost its operating point: gmin stepping, source stepping and the transient fallback all failed, and every node went to NaN. The kit's rppd model (r3_cmc) was the cause. Its body sat at the gate of M12, 1.9 V above the substrate terminal, and with an ideal resistor in its place, or its substrate terminal moved to its body, the same run converged. The Miller branch is now ordered capacitor first, so the resistor sits at the first-stage output near 0.8 V. The small-signal circuit is unchanged.

## Corner crossings

Each block's shortest testbench was run once by hand, outside CI, where the specification's ranges cross. The followers' testbench and the bias, shifter and DAC testbenches ran at ss, -20 C, 3.0 V and at ff, 85 C with 3.0 V (fast and hot at low supply). The dc and loop testbenches ran at ff, 85 C, 3.0 V through `signoff sim --at vdd=3.0`, and, with the dc, loop and follow decks run by hand in ngspice, with the passives against the transistors (ss transistors with bcs passives at -20 C and 3.0 V, ff transistors with wcs passives at 85 C and 3.0 V). Every block worked and met its targets there. The worst figures were a phase margin of 73.0 degrees (ff, 85 C, 3.0 V), 76.7 degrees (ff with wcs passives) and a follower overshoot of 6.1%.

## Operating points at ss, -20 C in the trim runs

With the resistor moved, two runs of 324 still lost the final operating point at ss, -20 C (sample 6, at 3.3 V and 3.6 V). Gmin and source stepping failed, and ngspice's transient fallback gave an offset 1.3 nA away from the converged one. The trim script now solves each operating point with the run's 1 TOhm node shunt first and, only where that fails, with 100 GOhm, which moves the offset by well under 0.1 nA. A result that only the transient fallback reached is rejected, and every fallback to the smaller shunt is printed in the run's log. The same sample then converged with the smaller shunt and gave 15.4 nA after trim.

The next run lost the same sample at 3.6 V with both shunts. The final measurement at the row's temperature is now reached by a DC sweep of temperature from 27 C in 1 C steps, each step starting from the last solution, and that sample then gave 15.1 nA at -20 C. The sweep costs about 3 s a run.

## Untrimmed offset above its budget

In the first whole CI run, the offset at code 0 (27 C, 3.3 V) reached 427 nA over the 324 mismatch runs, and a run of 50 samples at tt (`make offset-spread`) gave a sigma of 190 nA. Summing the threshold mismatch of each ratio device, weighted by the current it sets, accounts for all of it. The 5 uA NMOS feed of the pbias line was the largest term (about 150 nA), because its error moves all 15 uA of PMOS sources. The 10 uA sink of follower_n, the 5 uA sink at in and the pbias diode followed.

The units were grown at the same W/L, so gm/ID, headroom and noise stay put. The nbias unit is now 2 um by 8 um (four times the area) and the pbias unit 3 um by 6 um (2.25 times). The pbias line is now fed at 10 uA from ten units into ten diode units, which halves the feed's share again and lowers the line's noise. Every unit is a separate instance, so each draws its own mismatch. A run of 50 samples at tt then gave a sigma of 71 nA on the schematic, and 87 nA once the three core cells were drawn and extracted (`make offset-spread`, offsets from -161 to 194 nA), against the design target of 100 nA and the own row of 120 nA. Active power rose from 101 to 117 uW with the extra 5 uA of the pbias line.

The feed cascode was first grown with the units (20 um by 8 um). Its gate then loaded ncas, which is charged from a 1 uA branch, and the pbias line came up 1.6 us after pd_bias in the supply testbench at ss, -20 C. It is now 10 um by 4 um, at the same current density.

## Output jump at the release of pd_out

When pd_out was released, the cascoded 5 uA source at out conducted at once, while the gate of the follower_n cascode, held at vss in power-down, took about 120 ns to ramp up from its 1 uA amplifier load. out rose to 2.2 V at tt for about 100 ns. follower_n now runs from the release of pd_in, and pd_out only steers both of its output currents, to out or to a rail, so the cascode gates have settled long before out is connected.

The first steering pair sat between each cascode's drain and out. The two switches of a pair are driven by the two outputs of one level shifter, whose edges do not cross at the same time, so for about a nanosecond neither switch conducted. The cascode drain then rose by 1.2 V and emptied into out, 290 mV above vload. The switches now sit below the cascodes, each side with a matched dump cascode, so out only sees the drains of cascodes whose gates do not move. The largest excursion of a wake-up fell to 40 mV above vload at tt on the schematic.

## Trim DAC kick at its release

With the DAC released by pd_out, its selected node had risen to vdd in power-down and emptied into in at the release, and in moved by 38 mV. The selected current is now parked in the dump while powered down, and the DAC is released with pd_in, so it settles during the input stage's own step and out is still steered away.

Parking removed the charge that had started the sink mirror, and a sinking code of one step (40 nA) then took 1.2 us to charge the mirror at ss, -20 C. The sink mirror went back to 1 um by 4 um devices, which are not part of the chain ratio, and the wake-up at code +1 settles with 1.1 us to spare. A preset of the mirror to nbias in power-down was tried first. It made the supply testbench stop with 'timestep too small' at ss, -20 C where the forced shifters are released, and was removed.

## Floating dump nodes

With the output on, the source of each dump cascode had no path but the off steering switch, so its potential was set only by leakage. The whole-chip operating point of the loop testbench at ss, -20 C then failed in every continuation method, with every node at NaN. Replacing the extracted follower_n by its schematic, or removing unrelated wire loads, made it converge again, so the solution depended on the path. Weak keepers (1 um by 10 um) now hold each unused dump node while the output is on, the NMOS one at vdd and the PMOS one at pcas, near its working level.

## Excursion at power-down

Enable low asserts every pd at once. At ff, 85 C, out then rose up to 180 mV above vload for a few nanoseconds. The gate edges of the switches next to the output cascodes were the cause. The drain-side switch of the 5 uA source kicked its top node up through its gate, and the PMOS cascode passed that charge into out before pd_out had steered it away. A fast clamp on the follower_n cascode gate stopped the NMOS side first. The drain-side switches of follower_n's source and sink are gone, because the steering and the gate lines already stop both currents. Each steering switch at the out side has a half-size shorted device on the opposite edge to cancel its gate feedthrough, and the clamps of the follower_n loop are weak. The largest excursion above vload with light on was then 97 mV at ff, 85 C on the schematic, against the bound of 100 mV. Series switches on pd_in at the out side and weak gate-line pulls in bias were both tried, and both made it worse (177 and 121 mV).

## Input fell after the release of pd_in

With the larger units, the gate lines take 1.2 to 2.0 us to reach 1% of their final values after pd_bias, because nbias now carries about 450 um2 of gate from the 1 uA reference and the pcas, ncas and pbias lines follow it in turn. pbias had not started when pd_in was released after the 1 us bias step, follower_p had no current, and in fell to between 0.07 and 0.34 V. Even with the lines settled, in still fell to 0.41 V, because the gate of M12 started at vss and the inverter's 3 uA load had to slew it up through the 0.8 pF Miller capacitor while the 5 uA sink pulled in down. The sequencer's bias step is now 18 cycles (1.8 us) and its output step 6 cycles (0.6 us), which keeps valid 0.2 us or more after the settled output, and the gate of M12 is held at vref in power-down, which keeps M12 off and halves the slew. The lowest level of in through the wake testbench is now 0.87 V at ss, -20 C, extracted, and the wake time grew from 3.85 to 4.05 us.

## Dark power-down

The wake testbench first powered down only with light on, where out sits 100 mV below vload. In the dark, at ff, 85 C, out rose 121 mV above vload on the schematic and 80 mV extracted when enable fell. The testbench now ends with a dark wake-up and a dark power-down, and keepers now also hold the out-side cascode sources while out is steered away, so that their level at the next release no longer depends on the simulator's node shunt. The largest rise is 80 mV at ff, 85 C, extracted, against 100 mV. The schematic reads higher at that corner (124 mV), because the extracted cells carry more capacitance on their inner nodes. Making the nbias pull-down in bias weaker (121 to 155 mV) or stronger (105 mV at ff, -20 C) did not help, so the pulls stay as they were.

## Supply testbench at ss, -20 C

After the estimated wire loads were added inside the level shifter (2 fF on each inner net), the supply testbench stopped with 'timestep too small' at ss, -20 C where the forced shifters are released together, from one of the three starting states. The same run passes with the transient step capped at 5 ns, which the testbench now sets. The run takes about twice as long.

## Corner crossings of the drawn cells

Each drawn cell's own testbench was run once, outside CI, on its extracted netlist where the specification's ranges cross. `signoff sim` gave ss, -20 C, 3.0 V and ff, 85 C, 3.0 V (`--at vdd=3.0`), and the run decks were then rerun by hand in ngspice with the passives against the transistors (ss transistors with bcs passives at -20 C and 3.0 V, ff transistors with wcs passives at 85 C and 3.0 V).

| Cell | Figure | ss, -20 C, 3.0 V | ff, 85 C, 3.0 V | ss with bcs passives | ff with wcs passives |
|---|---|---|---|---|---|
| input_stage | phase margin with 2 pF, lowest of M12 at 4.4 and 7.6 uA | 82.1 deg | 65.8 deg | 69.0 deg | 77.4 deg |
| follower_p | overshoot of the cascode current | 5.4% | 6.1% | 6.0% | 5.4% |
| follower_n | overshoot of the output current | 0.01% | 0.8% | 0.09% | 0.03% |

Every cell worked and met its row at each crossing. input_stage and follower_n were run again after their last change (the clamp of M12's gate to vref, the out-side keepers).

The three cells drawn later were run the same way at ss, -20 C, 3.0 V (the cells' own ss_cold corner in the clean-clone CI run) and at ff, 85 C, 3.0 V, and input_stage again after its nulling resistor was folded into segments. None of the three later cells holds a passive, and the hand runs with the passives against the transistors were not repeated for the folded input_stage.

| Cell | Figure | ss, -20 C, 3.0 V | ff, 85 C, 3.0 V |
|---|---|---|---|
| input_stage (folded resistor) | phase margin with 2 pF, lowest of M12 at 4.4 and 7.6 uA | 82.5 deg | 66.1 deg |
| bias | latest gate line within 1% of final after pd_bias | 0.69 us | 0.77 us |
| level_shifter | delay from a to y at vddl 1.08 V | 6.2 ns | 5.1 ns |
| trim_dac | smallest and largest step over codes 1 to 15 | 39.06 and 40.42 nA | 39.10 and 40.62 nA |

Each met its row at both crossings.

## Slow gate lines after the release of pd_bias

Loaded with the gate area of the leaves they feed (nbias 256 um2, pbias 600.6 um2, pcas 20 um2), the bias cell's lines took 1.43 to 1.63 us to come within 1% of final after pd_bias fell, against 1 us for the cell's row, and nbias was the slowest. nbias now has a start-up kick, a small NMOS that feeds it from vdd after the release until a stop device, gated by nbias itself, pulls the kick's gate down as the line arrives. The kick draws nothing once the line has settled (12.06 uA at tt with and without it, schematic) and nothing more in power-down. The extracted cell settles in 0.70, 0.69 and 0.95 us at tt, ss, -20 C and ff, 85 C (`signoff run signoff/bias.toml`), with pcas the last line at tt and ff, 85 C and pbias at ss, -20 C.

## Kick overshoot from the kick node's wiring

The first bias layout had a kick on pcas as well, and the kick nodes carried 20 and 15 fF of wiring. The kicks stopped late, nbias overshot by 8% and pcas by 10%, and the settling time at ff, 85 C grew from 0.44 to 1.10 us. The kick devices now sit beside each other (6.7 fF on the kick node), and the stop device is 2 um by 7 um instead of an nbias unit. The settling time of that layout, with both kicks, did not fall steadily with that length (0.84, 0.76 and 0.88 us at worst for 6, 7 and 8 um, extracted), so its margin depends on the drawn wiring.

## Output excursion at power-down with the bias cell drawn

With the first drawn bias cell, out rose 120.3 mV above vload at the dark power-down of ff, 85 C in the wake testbench of a clean-clone CI run (every leaf extracted), against 100 mV, and 101 mV at ff, -20 C. At that power-down every pd pin rises at once, and nbias fell and pcas rose more slowly than before (0.58 V and 2.08 V 5 ns after enable fell, against 0.50 V and 2.30 V with the old schematic) while pd_out steered the output currents. Runs of the wake testbench at ff, 85 C outside CI (`signoff sim` with scratch configurations), with the bias schematic in an otherwise extracted channel, showed where it came from: 72.1 mV without kicks, 91.2 mV with both kicks, 94.2 mV with both arming devices made weak (0.3 um by 4 um), 83.8 mV with the pcas kick alone and 80.3 mV with the nbias kick alone. Adding the extracted cell's capacitances one at a time to the schematic showed that 12 fF between the pd and en tracks, which run side by side and switch in opposite directions, alone raised it from 80.1 to 98.7 mV.

Three changes brought it back. The pcas kick was taken out, since the lines meet their row without it (the nbias kick alone is needed, without it they took 1.75 us), which gave 113.0 mV. The pd and en tracks were moved 1.2 um apart, which cut their coupling to 3.9 fF and gave 105.5 mV. The power-down pulls of nbias, pbias and pcas were widened from 1 to 2 um, so the lines fall as fast as before, which gave 57.4 mV at ff, 85 C and 64.3 mV at ff, -20 C (every leaf extracted; 64.3 mV is the worst of the clean-clone CI run). The same change moves the excursion below vload at ss, -20 C from 229 to 336 mV, inside its 400 mV.

## Supply testbench with the bias cell drawn

With the bias cell extracted, the supply testbench at ss, -20 C stopped with 'timestep too small' about 0.1 to 0.6 us after the release of pd_in, in the first two latch starts. A 100 fF capacitor on the bench's reference mirror did not help. The deck now sets trtol to 1, so the time step follows the truncation error without the default margin of 7, and all three cases ran (246 s against about 215 s).

## Operating points of the ac and noise testbenches

With every leaf extracted, the operating point at 2 uA of the ac and noise testbenches at ss, -20 C failed in gmin stepping, source stepping and the transient fallback, while the same point converged with any one leaf left schematic. More Newton iterations (itl1 400), more gmin steps and gear integration did not help. Both decks now set noopiter, which starts each operating point in gmin stepping, and the point then converged (8.99 MHz, as with the schematic leaves).

## Node shunt kept for the vddl detector

Without the configuration's 1 TOhm node shunt, the whole-chip operating point fails at tt, with the old bias cell as well. ngspice's transient fallback then lands in another state (32.4 uA instead of 34.6 uA), and the dc testbench gave no value at any of the five corners. Taking out the vddl detector makes the point converge, and so does a pull-down of at least 0.1 pA/V (10 TOhm) to vss on the detector's tap, its first pull node or sense alone. None of the drawable devices tried gives that without changing the detector:

- an off NMOS (0.3 um by 10 um, gate at vss) on sense or on tap leaks far less than 0.1 pA/V, and the point still fails;
- four or five diode-connected NMOS from sense to vss do not help either, add about 100 nA at ff, 85 C while vddl is absent and move the detector's trip points by 5 to 7 mV;
- a second sense stack in parallel does not help and moves the threshold;
- no rhigh that fits reaches 10 TOhm, and any smaller one draws more than the detector's 6.3 nA.

The shunt therefore stays in `signoff/sutiva.toml`, and the testbenches of the DAC keep their own. The detector is unchanged (6.3 nA at tt, trips at 0.954 V rising and 0.915 V falling on a 500 us ramp of vddl).

## Level shifter edges at power-down

With the first drawn level shifter, and bias and the trim DAC still schematic, out rose 106.9 mV above vload at the power-down of ff, 85 C in the wake testbench, against 100 mV. The wiring on the latch nodes (2.2 fF between lat and latb, about 1 fF from each output wire beside its driver's gate) slowed the weak latch PMOS, so en_out_h fell 0.9 ns after pd_out_h instead of 0.5 ns, and follower_n's cancellation of the feedthrough relies on those two edges meeting. The static clear track now runs between lat and latb, each output rises in a column 0.6 um in from its driver, and the NMOS that pulls yb down is 1 um wide instead of 0.5 um, so yb falls in step with y. out then rose 91.6 mV above vload at ff, 85 C, with bias and the trim DAC still schematic. The shifter's own testbench at first loaded y with the pd_out gates, while the pd_in gates (33.3 um2, with more wide short devices) make the slower edge, and it now loads y and yb with the pd_in and en_in gates of one shifter.

## Trim DAC layout

The first trim DAC layout failed lvs with the sink mirror's gate shorted to its output, which came from a GDS left over from an earlier version of the script, and a fresh drawing matched. drc then found contacts too near the gate (Cnt.f, Gat.d), an n-well without a tie within reach at the top of the cell (LU.a, fixed with a tie along the top), a Via1 enclosure (V1.b) and two Activ widths and spacings (Act.a, Act.b). The cell's step testbench lost its operating points at the sinking codes, where the mirror carries no current at code 0, and it sets the same 1 TOhm node shunt as the channel.

## Substrate ties of the bias cell's small row

The small NMOS row of the bias cell had its substrate ties at x = 6.4 and 62.8 um only, and the nbias units' tie lies 20.75 um below the row's top half. So the right end of the cascode (x = 26.9 to 34.1 um) and the left of the first diode (x = 35.6 to 42.8 um) lay more than 20 um from any tie, which breaks LU.b as the specification states it, also in the macro. The kit's deck passed both, because it flags an N+ area only when no part of it is within reach. A third tie now sits in the 1.5 um gap between the cascode and the first diode, and reaches the vss track by a Metal3 spine, since the nbias unit's drain below takes Metal1 there. The cell's size is unchanged. A probe in KLayout (N+ Activ outside NWell, less the ties grown by 20 um) then found no part out of reach in any drawn cell or in the macro; the probe is not committed and is not the specification's script, which is still not built. The wire loads moved with the macro's extraction (`make wire-loads`): nbias from 34.02 to 34.19 fF and pbias from 45.65 to 45.63 fF.

## A1 is no two-pole amplifier

The first model took A1 as two poles, with the second placed from A1's phase at unity gain. At tt that phase is -86.7 degrees, less lag than one pole gives, because the nulling resistor puts a zero below the second pole, so no second pole fits. A1 is now a first pole, a second pole and a zero, and the last two are fitted to the measured transfer from 0.1 to 12 times the unity-gain frequency. The fit is made on gm12 (1 + A1) as the drain current that in and ins move together, not on A1 alone, because M12's own transfer from in is not flat above 1 MHz. The bandwidth error fell from 9.3% to 4.4% at tt. Over the corners it is 2.9 to 7.5% (model bench, extracted core), so ff, 85 C and ss, -20 C lie above the 5% aimed at. What is left comes mostly from taking the load as one pole.

## Node poles read from a phase

The poles at d and n were first read from the phase of each follower's current transfer at 10 MHz, which gave 38 pF at d. A regulated cascode's input turns inductive above the bandwidth of its amplifier, so its phase is no RC pole. The bench now takes each node's pole from the -3 dB frequency of the follower's current transfer (about 110 MHz at d and 300 MHz at n at tt) and reports the input resistance and that pole.

## Gate line noise counted in every block

The model's first noise figure was 7.1 pA/rtHz at tt against 2.65 pA/rtHz from the noise testbench, because each block bench had its own bias cell, and the noise of the iref mirror and the pbias feed reached every block alone, without the cancellation between the PMOS and NMOS chains. A noiseless buffer on each line was not enough, because it copies the line's noise too. The block benches now take each line's DC level through a 1 GOhm, 1 F filter before the buffer. The line noise comes from one run of the bias cell, with the lines weighted by their summed effect on the channel, each measured on the blocks as an equivalent photocurrent. The model then gives 2.65 pA/rtHz at tt and 2.79 pA/rtHz at ff, 85 C, the same as the noise testbench.

## A vector named as a node

In the block decks, `let nbias = i(vdmeter)` made a vector with the name of the node nbias, and wrdata wrote the node's value instead, so the nbias line read 6 A/V. The measured vectors now carry names that no node has (`response_nbias`).

## ngspice's two-point linear sweep

`ac lin 2 1k 10meg` runs a single point in ngspice 45. The model bench uses three points, or a sweep per decade.

## rppd body in the extraction

Magic puts the body of the 116 um rppd nulling resistor on a net of its own with about 15 fF to the substrate and no device, and signoff ties it to ground through 1e15 Ohm. The body's capacitance therefore loads neither end of the resistor in the extracted netlist. Its share of the Miller network is small next to the 0.8 pF capacitor, and it was left as it is.

## Pulse overshoot above its design target

With 2 pF the pulse response to a 1 uA step overshoots by 11% at ss, -20 C and up to 20% at ff, 85 C (pulse bench, extracted cells), against a design target of 15%. The overshoot comes from the zero that the input's current division puts at A1's unity-gain frequency, not from the loop's phase margin, which stays above 65 degrees. `make a1-sweep` sweeps that frequency in the Python model fitted at tt in the clean-clone CI run with the macro's wire loads, with A1's DC gain, second pole and zero kept:

| A1 unity gain (MHz) | Overshoot (%) | Settling to 1% (us) | Bandwidth (MHz) |
|---|---|---|---|
| 0.30 | 2.9 | 0.73 | 6.90 |
| 0.68 | 5.5 | 0.53 | 7.43 |
| 1.10 | 7.6 | 0.42 | 7.96 |
| 2.61 (design) | 12.0 | 0.26 | 9.52 |
| 4.00 | 14.0 | 0.21 | 10.51 |

A slower A1 lowers the overshoot, but the zero then lies close to the closed-loop pole, and the rest of the step comes as a slow tail, so the settling time grows nearly threefold and the bandwidth falls by a quarter. The model's overshoot is about 4 points below the pulse bench's at tt (12.0% against 16.0%). It takes each follower node as a single pole, so its figures give the trend and not the transistors' values. A1 is kept as it is, the row stays printed as an unmet stretch row, and the narrow codes of the bandwidth select are the way to a few percent of overshoot.

## Sequencer idle current

The flow's power report gives the routed sequencer a leakage of 85 nW with the slow library (1.08 V, 125 C) and 53 nW with the fast one (1.32 V, -40 C), or 79 nA and 40 nA from vddl. Neither library is fast and hot, where the sequencer's cells leak most, and with the sequencer counted the power-down current misses the stretch limit of 100 nA at ff, 85 C. OpenSTA averages the leakage over the logic states, so these figures are estimates only.

## Parallel draws deleting the kit's temp files

A clean-clone CI run failed in the planted faults of the channel, where signoff builds each fault's copy with `make layout` at the same time. The kit's PCell library writes each device module to a fixed name in the system temp folder on import and deletes it again, so one draw deleted the other's `via_stack_code_pre.py`. `layout/cells.py` now imports the library on the first device it draws, after setting a temp folder of the process's own (`tempfile.tempdir`, removed at exit), and the macro script, which draws no device, never imports it. `tests/test_parallel_draw.py` starts three draws at once and fails unless each writes its GDS. With the old `layout/cells.py` it failed 3 of 6 runs on this machine, and with the new one it passed 20 of 20.

## Macro assembly

The leaf pins are labels on short stubs, and several lie under a cell's own Metal2 tracks. Each pin's access point in `layout/sutiva.py` is a spot on the pin's net where a via stack up to Metal3 or Metal4 clears the cell's other metal and vias by the kit's spacings. The trim DAC's sign and enable stubs end under its pd track, so the macro carries them up in Metal1 past the track before their vias.

The first draw of the macro failed lvs, because the two vss shields of the input pair began at the left edge with no via to the vss spine, and input_stage's vss then reached the rest of the net only through the substrate. The shields now start on the spine. drc found a via stack 0.2 um from a via of input_stage on its vdd strip (V1.b, M1.b) and a 0.21 um notch between the Metal2 pad on the vertical `in` strip and the strip's own landing (M2.b), and both access points moved along their strips. The first LEF placed the edge pins 0.15 um outside the outline, because each wire runs half its width past its ends, and a wire that meets the edge now stops flush with it. With these repairs the macro passed drc, lvs, lef and pex, and its configuration ended in SIGNOFF PASS (`signoff run signoff/sutiva_macro.toml`).

Four Metal4 wires cross the room kept for the bandwidth banks right of follower_n: the vss stubs of follower_n and follower_p at y = 45.67 and 57.52 um, `out` at 61.49 um and follower_n's vdd stub at 78.20 um. The banks must keep their own Metal4 clear of them.

The planted fault of the macro types the access points of follower_n's nbias and pbias pins the wrong way round, so each gate line lands on the other's track. lvs reports nbias and pbias unmatched.

## Wire loads from the macro

The top-level wire loads of `spice/wire_loads.spice` now come from the macro's extraction less the extraction of each leaf (`make wire-loads`, capacitance only). The generator first looked for the nets between blocks under the channel instance's prefix (xchannel_d), but Magic names them as the schematic of `sutiva` does (d), because they are nets of the macro's own subcircuit, and the first run stopped on the missing names. The generator now reads the plain names, and its test case uses them.

| Net | Estimate (fF) | From the macro (fF) |
|---|---|---|
| in | 20 | 18.8 |
| ins | 15 | 12.6 |
| d | 10 | 2.8 |
| n | 10 | 5.8 |
| out | 20 | 5.9 |
| nbias | 30 | 27.5 |
| pbias | 30 | 35.8 |
| pcas | 15 | 10.6 |
| force | 20 | 32.4 |

With these loads every row of `signoff/sutiva.toml` still held in the clean-clone CI run. The smaller loads at out and d raised the channel's worst bandwidth with 2 pF from 7.35 to 7.60 MHz (ss_hot), the pulse overshoot at ff_hot from 20.1 to 20.2%, out's largest rise above vload through the wake-ups from 64 to 69 mV (ff_cold) and its largest fall below from 336 to 350 mV (ss_cold), and the overshoot of follower_n's own testbench from 0.8 to 1.6% (ff_hot). The channel's bandwidth with 2 pF at its worst current agrees with the whole extracted macro's within 0.7% (9.18 against 9.21 MHz at tt, 8.68 against 8.74 MHz at ss_cold and 8.64 against 8.65 MHz at ff_hot).

The estimated loads could not stay in the macro's schematic, because signoff's lvs refuses the kit's `cparasitic` as an ideal element. `sutiva` therefore holds one instance of `sutiva_channel`, which brings the loaded nets out as pins, and the testbenches simulate `sutiva_wired`, the same channel with its wire loads. The bias cell's testbench adds the macro's capacitance of nbias, pbias and pcas to its gate-area load. Its latest line settled in 0.70, 0.71 and 0.965 us at tt, ss_cold and ff_hot (`signoff sim signoff/bias.toml bias_lines`, extracted cell), against 0.70, 0.69 and 0.95 us with the gate area alone, so 35 ns of the 1 us row are left at ff, 85 C.

The trim testbench's start points name the channel's inner nodes, and the new level of hierarchy renamed them (xdut.xls_t4.lat became xdut.xchannel.xls_t4.lat). With the old file, two trim runs at tt went to gmin stepping for 1 and 2 of their operating points, with the same offsets, and the testbench now prints that count as `gmin_points`. `make trim-start` solved the start points again on a trim run at tt with the macro's wire loads. Their DC levels were unchanged, since a wire load has no DC effect, and both runs printed `gmin_points = 0`.

`make offset-spread` with every leaf extracted and the macro's wire loads gave a sigma of 71.5 nA for the offset at code 0 over 50 samples at tt, against 87 nA with the first three leaves extracted.

## Macro at the corner crossings

The macro's row was run once outside CI on the extracted macro where the specification's ranges cross. `signoff sim signoff/sutiva_macro.toml macro_ac` gave a worst bandwidth with 2 pF of 9.21 MHz at tt, 8.74 MHz at ss, -20 C, 3.0 V (ss_cold) and 8.65 MHz at ff_hot, and 8.60 MHz at ff, 85 C, 3.0 V (`--at vdd=3.0`). The run decks were then rerun by hand in ngspice with the passives against the transistors. ff transistors with wcs passives at 85 C and 3.0 V gave 8.04 MHz. With ss transistors and bcs passives at -20 C and 3.0 V, the point at 0 uA gave 10.3 MHz, but the points at 1 and 2 uA lost their operating point in gmin stepping, source stepping and the transient fallback, because the testbench then started each point in gmin stepping (noopiter), as the channel's ac testbench must at ss, -20 C. Started by Newton's method, with ngspice's gmin stepping after it, the same deck converged there and gave 10.3, 11.1 and 11.9 MHz at 0, 1 and 2 uA, and the ff crossing again gave 8.04 MHz. The macro's testbench now starts that way, and it gives the same figures as before at tt, ss_cold, ff_hot and ff, 85 C, 3.0 V.

## Hold switch leaking from a parked OTA

The first ambient loop parked its OTA's output at vdd through a weak PMOS while holding. The hold switch's gate and its OTA side then both sat at vdd, so its subthreshold current ran at Vgs = 0, and the hold node leaked 15.4 pA at ff, 85 C (alc_hold testbench on the cell's schematic), a droop of 11 nA in 100 us against 5 nA. With the park removed the node leaked 0.13 pA, and with a hold switch 2 um long 0.58 pA, at twice the switch's charge. The OTA now parks its output on its mirror's diode, about 1 V below vdd, so the switch's gate stands at least 0.3 V above both its ends, and the leakage is that of its junctions: 0.17 pA at ff, 85 C, a droop of 0.11 nA. At 27 C and -20 C the net leakage is under 0.06 pA and of either sign, where the gate tunnelling of the source into its drain at `in` balances the junctions, so the direction row applies at ff_hot.

## Ambient loop margin lost at out

The first ambient loop (4 pF, the source 24/4 um, no resistor at the hold capacitor) gave 29.0 degrees of phase margin at ss, -20 C with 10 uA of ambient light and 47.9 degrees at tt, at f_u of 1.25 and 0.98 MHz (alc_loop testbench, ambient_loop schematic, the other leaves extracted). The OTA's input pair (two 320 um2 gates, for its offset) loads out through the sense switch while tracking and moves the output pole from about 12 MHz to about 3 MHz. A quarter of the pair's area gave 60.2 degrees and a ninth of the mirror's 37.3 degrees, so the pair's gate is the cause, and its area is set by the offset. The fix keeps the pair: the source is now 8 um long (a lower gm at 11 uA, and less flicker noise), a 26 kOhm rppd in series with the hold capacitor puts a zero near 1 MHz, and the capacitor is 6 pF, which moves the whole loop down. 35 kOhm gave less margin (57.9 degrees with 4 pF), because the flat gain above the zero pushed the crossing up. A rppd in series with the source to compress gm over the current range left the OTA without headroom at ss, -20 C and 11 uA (47 dB of loop gain, 51.4 degrees). With the fix the margin at ss, -20 C is 75.2 degrees at 10 uA and 83.8 degrees at 0 uA on the schematic. In the clean-clone CI run, with every cell extracted and the 40 um pair below, the worst margin is 68.7 degrees (ss_cold, 10 uA), and a 1 to 6 uA step settles within 40 nA in 2.7 us at most.

## Offset of the ambient loop's OTA

The OTA's offset over 40 mismatch samples at tt (the cell alone, out swept across vload) had a sigma of 0.67 mV with a pair of 32/10 um and a plain PMOS mirror of 3/10 um, against the 0.65 mV that the residual budget takes. A stacked mirror (two 3/10 um devices a side) gave 0.61 mV, a pair of 40/10 um 0.51 mV, and both together 0.45 mV. With the stacked mirror and the 32 um pair, the residual's spread at ff, 85 C was 9.49 nA over 12 samples (alc_residual_5ua, all cells schematic) against 10 nA, and 11.35 nA with the plain mirror. With both changes it is 8.60 nA on the schematic and 7.92 nA with every cell extracted, for 5 degrees less phase margin at ss, -20 C (70.2 against 75.2 degrees on the schematic, 68.7 degrees extracted). The pair's fingers are 20 um tall, so the cell grew by 4 um and the macro's shifter row moved up by as much.

## Tracking operating point of the whole channel

With the loop tracking, the whole-chip operating point failed at 10 uA of ambient light in every stepping method, with or without a node set on the held gate, because the loop's DC gain is that of an integrator. The ambient testbenches therefore find the tracking level first: the held gate is tied to a source, whose DC sweep finds the level where the OTA's output current is zero. The loop-gain and sampled-error testbenches keep the gate on that source through 1 TH, a short at DC and open from 10 Hz, and the held-state testbenches force it through 1 nH. The transients start from the same level through a switch that opens at 1 ns.

## Ambient testbenches and the model's OTA

ngspice 45 treats a voltage-controlled switch as open in an AC analysis, so the residual testbench's droop runs force the held level through a resistor of 1e18 Ohm that they set to 1 Ohm, beside the switch that starts the transients. A DC sweep before the transient used up the d_cosim sequencer of the ambient wake-up testbench ("VVP simulation has already run"), so that testbench leaves the sequencer out while it finds the tracking level, with the pd pins held low, and resets with it in. The first operating point of an upward sweep of the held level (0.8 V, the source at its limiter, no light) was lost at tt in the residual testbench after about 90 s of stepping, and its sweeps now run down from vdd - 0.3 V. In the residual at 1 uA, a loop with its OTA's inputs swapped could sit still on its own unstable balance and pass, so that testbench reaches 1 uA by a 50 nA fall of the light while tracking.

Once the OTA's mirror was stacked, the model took the OTA as one pole fitted to its phase at 1 MHz and gave an f_u of 1.03 MHz against the transistors' 0.887 MHz at ss, -20 C with 10 uA (16.1% against 15%). The OTA's output falls towards half its DC value as the mirrored half drops out, and its pair lags as well, so the model now takes gm_ota (1 + M(s)) / 2 with the mirror's pole in M(s) and one more pole on the whole, both fitted to magnitude and phase from 0.3 to 3 MHz. The difference is now under 1.6% at every corner.

## Drawing the ambient loop

`signoff extract` of the first drawing of ambient_loop ran into its 15-minute time-out, with Magic stalled in ext2spice, because two Metal3 spines stood 0.04 um apart (also a drc error); moving one fixed both. The first drawing's drc also found pSD spacing errors between the small PMOS devices, fixed with one implant box a row, and a few Metal1 and TopMetal1 errors at vias. Ties that met only through the well or the substrate are joined in metal. The six hold capacitor units lie in one block of 3 by 2 over the cell, OTA pair included, because a block beside the devices would have made the cell about 58 by 130 um; the kit's deck has no rule against a MIM over active devices.

In the macro, the first out sense track at y = 78.3 um overlapped follower_n's vdd stub at 78.2 um and shorted vdd to out in lvs; the track runs at 79.1 um. The wider cell pushed the trim DAC from x = 66.7 to 94.6 um, where its output reaches `in` along the ambient loop's track, and two of its stubs first landed on bias's vddl and pd_bias lines; the position clears both by only about 0.2 um, which a comment in `layout/sutiva.py` states. The macro is 248 x 168 um, 28 um taller than before. The wire loads changed with it (`make wire-loads`): in from 18.8 to 31.3 fF, out from 5.9 to 19.3 fF, nbias from 27.5 to 34.0 fF, pbias from 35.8 to 45.7 fF and force from 32.4 to 50.1 fF. With these loads and the loop's devices on in and out, the channel's worst bandwidth with 2 pF fell from 7.60 to 7.26 MHz (ss_hot), the macro's from 8.65 to 8.15 MHz (now at ss_cold), and the bias lines settle in 0.95 us at ff, 85 C against 1 us.

## Ambient loop at the corner crossings and in bright light

The loop's shortest testbench (alc_residual_1ua) and its loop gain (alc_loop) were run once outside CI, with every cell extracted, where the specification's ranges cross. ss transistors with bcs passives at -20 C and 3.0 V gave a residual of 9.5 nA at 1 uA and phase margins of 81.7 and 74.5 degrees at 0 and 10 uA. ff transistors with wcs passives at 85 C and 3.0 V gave 8.9 nA and 84.7 and 79.5 degrees. At 15 uA of ambient light the loop tracked at tt and at both crossings, with margins of 77.5 to 81.8 degrees and a residual of 8.0 to 10.2 nA including the droop. At 20 uA neither testbench found a tracking level, at any of the three. The source's limiter caps it at about 15 uA, below the 21 uA that 20 uA of light and the 1 uA pedestal need, so the loop rests at the limit and out stays below vload by the excess through the load. The limiter is the plan's, to bound the source whatever the held gate does, and 20 uA is the plan's goal beyond its 10 uA. The runs used a scratch configuration with those corners, outside the repository.

## CI time

The last clean-clone CI run before this work took 24 minutes and 157 core-minutes on 8 cores, with about 118 core-minutes in the 324 runs of the trim testbench and the supply testbench running alone for the last 3 minutes. A profile of one trim run at ss, -20 C (16 s) showed three operating points in gmin stepping at about 4.4 s each, the first one and the first of each code's sign, while a point started from the node sets of a nearby solution converged in 0.2 s and reloading the deck took 0.85 s. The trim script now starts every operating point from node sets: of the same code, or of the latest code of the same sign, with the level shifters of the changed bits flipped, and for the first point and the first sinking code from start points committed in `benches/trim_start.txt` (`make trim-start`). Node sets only start a point, so the codes, samples, conditions and corners are unchanged, and four samples at ss, -20 C, 3.0 V gave the same trimmed offsets as before within 0.1 pA. Those four runs took 99 core-seconds with the old script and 36 with the new one on the same machine, and no trim run of the final CI went through gmin stepping.

With the three new cell configurations and every leaf extracted, the clean-clone CI run (`bash .ci/run`) took 16 minutes 19 seconds and 95 core-minutes on 8 cores, a second run 16 minutes 38 seconds and 93 core-minutes, and a third after the last code change 15 minutes 29 seconds and 86 core-minutes, all with the same figures. In the first, `signoff/sutiva.toml` took 12.8 minutes for its rows and 2 minutes for its three planted faults. The installation, the build and the five cell configurations before it took 1.2 minutes, and trim_dac's configuration after it 15 seconds. The five slowest testbenches, in core-minutes, were:

| Testbench | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| trim | 324 | 35.9 | 0.2 |
| wake | 5 | 11.9 | 2.5 |
| loop | 5 | 10.7 | 2.5 |
| supply | 2 | 6.0 | 3.1 |
| model | 5 | 3.8 | 0.8 |

In the run's file times, the testbenches start in the order of the rows that first name them, so the supply testbench, whose row is the project's last, still runs alone for about the last 3 minutes. No run on 2 cores was timed.

With the macro drawn, its own configuration and its wire loads, the clean-clone CI run (`bash .ci/run`, in a clone beside the shared lock, so the lock check ran) took 14 minutes 47 seconds and 80 core-minutes on 8 cores, against 15 minutes 29 seconds and 86 core-minutes for the last run before. Two earlier clean-clone runs of the same circuits, before the macro's testbench changed its start and before the two ac testbenches shared their measurement, took 15 minutes 38 seconds and 15 minutes 30 seconds (87 core-minutes), and all three gave the same figures. In the last run `signoff/sutiva.toml` took 10.8 minutes for its rows and 2.3 minutes for its three planted faults, `signoff/sutiva_macro.toml` 20 seconds with its drc, lvs, pex, lef, row and fault, and the installation, the build (the macro and its LEF included) and the five cell configurations before them 1.1 minutes. All 324 trim runs printed `gmin_points = 0`. The five slowest testbenches, in core-minutes, were:

| Testbench | Runs | Core-minutes | Longest run (min) |
|---|---|---|---|
| trim | 324 | 30.3 | 0.2 |
| wake | 5 | 9.2 | 2.0 |
| loop | 5 | 7.8 | 1.8 |
| supply | 2 | 5.7 | 3.1 |
| model | 5 | 3.0 | 0.7 |

The macro's own ac testbench took 0.3 core-minutes at its three corners. No run on 2 cores was timed.

With the ambient loop, its eight testbenches, the model's loop and the planted fault of its OTA, the clean-clone CI run (`bash .ci/run` in a fresh clone beside the lock) took 25 minutes 55 seconds and about 175 core-minutes on 8 cores, against 14 minutes 47 seconds and 80 core-minutes before. `signoff/sutiva.toml` took 18.7 minutes for its 43 rows and 5.5 minutes for its four planted faults, of which the OTA's rebuilds the layout and reruns the 1 uA residual at the five corners. 246 unit tests passed, and every configuration ended in SIGNOFF PASS. All 324 trim runs printed `gmin_points = 0` after `make trim-start` on a trim run at tt of the new top level. The five slowest testbenches, in core-minutes:

| Testbench | Core-minutes |
|---|---|
| trim (324 runs) | 36.6 |
| alc_residual_5ua (24 mismatch runs) | 17.6 |
| alc_residual (four levels at five corners) | 12.8 |
| wake | 12.1 |
| model | 10.2 |

About 4.5 s of each ambient run goes into every whole-chip operating point in gmin stepping, and 8 to 20 s into each sweep for the tracking level, most of it where the output clips. A second clean-clone run on the final commit, after only documents and the datasheet script had changed, gave the same figures in 28 minutes 25 seconds (20.1 minutes for the rows and 6.3 for the faults). A third, after a change to documents alone, gave the same figures and the same datasheet tables and plots in 32 minutes 35 seconds and about 200 core-minutes (22.9 minutes for the rows and 7.5 for the faults), in a clone with no lock beside it, so the lock check did not run. The run time thus moves by up to a quarter from run to run, and the same code runs over the 30 minutes at times.

A fourth clean-clone run, after the bias cell's third substrate tie, gave the same figures within 0.2% in 70 minutes 33 seconds (48.1 minutes for the rows and 16.0 for the faults, in a clone with no lock beside it). All 324 trim runs printed `gmin_points = 0`. The five slowest testbenches, in core-minutes from the file times of the run's folders:

| Testbench | Core-minutes |
|---|---|
| alc_residual_5ua (24 mismatch runs) | 44.7 |
| trim (324 runs) | 40.9 |
| alc_residual (four levels at five corners) | 37.2 |
| wake | 36.6 |
| loop | 25.0 |

The wake testbench took three times its 12.1 core-minutes of the ambient-loop run. Run outside CI at tt, side by side on the same machine, it took 412 s on the commit before the tie and 395 s on the commit with it, so the machine ran slower that day and the tie did not slow the circuit. The bandwidth select must therefore bring its own cut, for example node sets for the ambient testbenches' operating points.

