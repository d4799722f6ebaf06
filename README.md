# Sutiva

Sutiva is the photodiode current-input front end of a wearable pulse-oximetry and photoplethysmography chip on IHP SG13G2. It converts a photocurrent of 0 to 2 uA into a voltage across a 100 kOhm load, a transimpedance of 100 dBOhm, while the photodiode sees an input resistance well under an ohm. The input is a gm-boosted common-gate stage: a high-gain amplifier A1 drives the gate of the common-gate device M12, so the input resistance falls as 1/(A1 gm12) and the photodiode's junction capacitance no longer sets the bandwidth. A P-type and an N-type regulated-cascode current follower carry the signal current to the load. The macro powers down between LED pulses, and a SystemVerilog sequencer wakes it in a fixed order. An ambient-light cancellation loop around the input stage samples the daylight photocurrent (up to 10 uA) while the LEDs are off and holds a current that cancels it while they are on.

Every device is an sg13_hv MOS transistor on a 3.3 V supply, and the 1.2 V control pins are shifted up inside the macro. The circuit follows the reference paper on a gm-boosted common-gate transimpedance amplifier with ohmic input resistance for biomedical applications (its section 2 and Figs. 3 and 4), moved from a split 1.8 V supply to a single 3.3 V supply with the input held at a reference level vref.

## Block diagram

```
 vddl 1.2 V domain                        vdd 3.3 V domain
 enable --+
 clk -----+ sequencer -- pd_bias, pd_in, pd_out --> level_shifter x3 --+
 rst_n ---+     +--> valid                                            v
 trim4..0 -------------------------------------> level_shifter x5 --> trim_dac --> in
 iref (1 uA) --------------------------------------------------------> bias -- gate lines to every block

 alc_en, sample --------------------------------> level_shifter x2 --> ambient_loop --> in (cancels ambient light, senses out - vload)
 photodiode -- in --+ force  +-------------+  d  +------------+  n  +------------+
 (cathode)          +------->| input_stage |---->| follower_p |---->| follower_n |--> out -- rhigh 100k || 0.1 pF -- vload
 ins (sense) -------+ sense  | A1 + M12    |     | P-type RGC |     | N-type RGC |
 vref ---------------------->+-------------+     +------------+     +------------+
```

## Results

The figures below come from the clean-clone CI run of 2026-12-25 (`bash .ci/run`, which runs `make test` and with it `signoff run signoff/sutiva.toml`), at the five corners: tt (3.3 V, 27 C), ss and ff at -20 C and 85 C (3.0 V with wcs passives, 3.6 V with bcs passives). It ended in SIGNOFF PASS, as did the seven cell configurations and the macro's. All seven leaf cells are simulated from their extracted layouts (capacitance only), joined by the capacitance of the wires between the blocks that the extraction of the drawn macro gives (`spice/wire_loads.spice`). The model rows come from the Python model, fitted at each corner to runs of the same blocks. Each figure is the worst value over the corners where the row applies. `doc/datasheet.md` gives the least, typical and greatest values with their plots. Every row of the specification is measured with the ambient loop off (`alc_en` low).

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Transimpedance, 0 to 2 uA | 99.5 to 100.5 dBOhm | 100.01 dBOhm | tt | extracted leaves |
| Current gain, 0 to 2 uA | 0.97 to 1.03 | 0.99999 | ss, 85 C | extracted leaves |
| Input resistance at DC | 10 Ohm at most | 0.155 Ohm | ss, 85 C | extracted leaves |
| -3 dB bandwidth with 2 pF | 1 MHz at least | 7.26 MHz | ss, 85 C | extracted leaves |
| Phase margin of the boosted loop, 0 to 2 pF, M12 at 4.4 and 7.6 uA | 45 deg at least | 65.8 deg | ff, 85 C | extracted leaves |
| Follower overshoot in the cascode currents | 15% at most | 6.0% | ff, -20 C | extracted leaves |
| Input noise at 100 kHz with 2 pF | 10 pA/rtHz at most | 2.80 pA/rtHz | ff, 85 C | extracted leaves |
| Offset after trim, 12 samples, -20 to 85 C, 3.0 to 3.6 V | 80 nA at most | 30.9 nA | ff with bcs passives, -20 C, 3.6 V, sample 12 | extracted leaves |
| Untrimmed offset, sigma of 12 samples | 120 nA at most | 82.6 nA | ff with bcs passives, -20 C, 3.0 V | extracted leaves |
| Wake-up to valid at 1 uA with 2 pF, codes +15, -15 and +1 | 5 us at most | 4.05 us | every corner | extracted leaves |
| valid after out has settled | 0 us at least | 0.12 us | ff, 85 C | extracted leaves |
| out above vload through wake-ups and power-downs, with light and dark | 100 mV at most | 67 mV | ff, 85 C | extracted leaves |
| out below vload through wake-ups and power-downs, with light and dark | 400 mV at most | 326 mV | ss, -20 C | extracted leaves |
| Lowest level of in through wake-ups and power-downs | 0.6 V at least | 0.87 V | ss, -20 C | extracted leaves |
| Pulse settling to 1% after a 1 uA step with 2 pF | 1 us at most | 0.30 us | ss, 85 C | extracted leaves |
| Pulse overshoot with 2 pF (stretch, a design target) | 15% at most | 20.1%, missed at tt and both ff corners | ff, 85 C | extracted leaves |
| Active power | 200 uW at most | 117.5 uW | tt | extracted leaves |
| Power-down current at 85 C (stretch) | 100 nA at most | 20.5 nA in the macro, and missed at ff, 85 C with the sequencer counted | ff, 85 C | extracted leaves, and the flow's estimate |
| Trim step, DNL and settling | 36 to 44 nA, 0.5 LSB, 1 us | 40.15 nA, 0.042 LSB, 0.23 us | ff, 85 C and ss, 85 C | extracted leaves |
| vddl absent: every pd asserted, and the trim, alc_en and sample at zero, from both latch starts | met | met | ss, -20 C and ff, 85 C | extracted leaves |
| Model bandwidth against the transistors, 1 uA, 2 pF | 15% at most | 6.9% (1.7% at ss, 85 C) | ff, 85 C | model |
| THD at 1 uA and 100 kHz (stretch) | 1% at most | 0.00002% | ss, 85 C | model |
| Offset left by the trim procedure over the trim range | 30 nA at most | 20.5 nA | ff, -20 C | model |
| Sequencer testbench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus | logic |
| Sequencer slack with a 5% derate (setup, hold) and route violations | 0 at least, 0 | 78.5 ns, 0.130 ns, 0 | OpenROAD flow | logic |

The power-down row counts the vdd, vddl and iref pins in ngspice, where the d_cosim sequencer draws nothing. The flow bench adds an estimate of the sequencer's idle current from the leakage in OpenROAD's power report: 78.6 nA with the slow library (1.08 V, 125 C) and 40.3 nA with the fast one (1.32 V, -40 C). Neither library is fast and hot, where the sequencer's cells leak most, and with the sequencer counted the power-down current misses the stretch limit of 100 nA at ff, 85 C. The model's noise at 100 kHz with 2 pF agrees with the noise testbench within 1% at tt and ff, 85 C, and the noise testbench lists its five largest contributors at each corner. `make offset-spread` gave a sigma of 71.5 nA for the offset at code 0 over 50 samples at tt before the ambient loop was added. The loop's devices change every device's mismatch draw, so the 12 samples of the offset row are new ones.

### Ambient-light cancellation

The rows of the ambient loop are the project's own, with the limits of the plan, in `signoff/sutiva.toml` (and its droop in `signoff/ambient_loop.toml`, which sets no node shunt). The held-state rows force the held gate to the level where tracking settles, and the residual rows read the load current 1.5 us after the hold edge and add the droop over 100 us from the hold node's DC leakage, the node shunts' 2 pA included.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Residual 100 us after the hold edge, 0, 1, 5 and 10 uA of ambient light | 40 nA at most | 16.0 nA | ff, -20 C | extracted leaves |
| Residual at 1 uA after a 50 nA change while tracking (the planted fault's testbench) | 40 nA at most | 14.8 nA | ff, 85 C | extracted leaves |
| Residual spread, sigma of 12 samples at 5 uA, tt and ff, 85 C | 10 nA at most | 7.9 nA | ff, 85 C | extracted leaves |
| Acquisition of a 1 to 6 uA step to within 40 nA, tt and both -20 C/85 C extremes | 5 us at most | 2.67 us | tt | extracted leaves |
| First acquisition with the hold capacitor empty, 10 uA | 20 us at most | 10.8 us | ss, -20 C | extracted leaves |
| Phase margin of the ambient loop, 0 and 10 uA, 2 pF | 60 deg at least | 68.7 deg | ss, -20 C | extracted leaves |
| Current gain of a 0 to 2 uA signal with 5 uA held | 0.97 to 1.03 | 0.99999 | ss, 85 C | extracted leaves |
| Input noise at 100 kHz, 2 pF, 10 uA held | 5 pA/rtHz at most | 3.41 pA/rtHz | ff, 85 C | extracted leaves |
| Sampled error of the held current at 10 uA, an estimate from .noise, tt and ss, 85 C | 10 nA rms at most | 5.25 nA | tt | extracted leaves |
| Wake-up with 5 uA held, enable to out within 1% | 5 us at most | 3.77 us | ff, 85 C | extracted leaves |
| out above and below vload through that wake-up and power-down | 100 mV, 400 mV at most | 57 mV, 293 mV | ff, -20 C and ss, -20 C | extracted leaves |
| Power with 10 uA held | 200 uW at most | 157.1 uW | tt | extracted leaves |
| Droop over 100 us of holding, from the DC leakage at 1, 6 and 11 uA, ambient_loop alone | 5 nA at most | 0.22 nA | ff, 85 C | extracted ambient_loop |
| Model's unity-gain frequency of the loop against the transistors', 0 and 10 uA | 15% at most | 1.6% | ss, -20 C | model |

The loop's shortest testbench and its loop gain were also run once outside CI with the passives against the transistors at 3.0 V, and at 15 and 20 uA of ambient light. Up to 15 uA the loop tracks and meets its rows there. At 20 uA it does not, because the source's limiter of about 15 uA bounds it (`doc/design_notes.md`).

Six planted faults are caught: A1 taking its output on the sense side (schematic and layout of input_stage, caught by `input_at_vref`), crossed select lines in the trim DAC (schematic and layout, caught by the model's `model_trim_residual`), the ambient loop's OTA inputs swapped (schematic and layout of ambient_loop, caught by `alc_residual_1ua`), the sequencer synchronising the fall of enable (caught by `sequencer_bench`), a unit of follower_n's sink left open in its layout (caught by lvs in `signoff/follower_n.toml`) and follower_n's gate lines crossed in the macro (caught by lvs in `signoff/sutiva_macro.toml`).

Each leaf cell also has a configuration of kind analog of its own (`signoff/CELL.toml`), with drc (the kit's KLayout deck), lvs (Magic and netgen), pex and one row on a testbench of that cell alone at tt, ss, -20 C and ff, 85 C. All seven ended in SIGNOFF PASS in the same CI run.

| Cell | Size | Row | Limit | Worst, extracted |
|---|---|---|---|---|
| input_stage | 83.0 x 28.7 um | phase margin of the boosted loop with 2 pF (`boost`) | 45 deg at least | 66.1 deg, ff, 85 C |
| follower_p | 44.4 x 20.4 um | overshoot of the cascode current (`follow_p`) | 15% at most | 5.8%, ff, 85 C |
| follower_n | 32.4 x 34.8 um | overshoot of the output current (`follow_n`) | 15% at most | 0.7%, ff, 85 C |
| bias | 132.8 x 32.1 um | latest gate line within 1% of final 1 us after pd_bias, with the channel's gate load and the macro's wires (`bias_lines`) | 1 us at most | 0.95 us, ff, 85 C |
| level_shifter | 18.1 x 12.5 um | delay from a to y at vddl 1.08 V, with the pd_in and en_in switch gates (`shift`) | 50 ns at most | 6.2 ns, ss, -20 C |
| trim_dac | 55.1 x 34.1 um | every step over codes 1 to 15 of both signs (`dac_steps`) | 36 to 44 nA | 39.06 to 40.65 nA, ss, -20 C and ff, 85 C |
| ambient_loop | 83.4 x 59.3 um | droop of the held current over 100 us from the hold node's DC leakage at 1, 6 and 11 uA (`alc_hold`), and that leakage's direction | 5 nA at most, towards vdd | 0.22 nA and 0.39 pA towards vdd, ff, 85 C |

![Layout of the seven leaf cells](doc/plots/layout.png)

## Hard macro

The channel is delivered as one GDS cell `sutiva` of 248.0 x 168.0 um with its LEF. `layout/sutiva.py` places the seven leaf cells and ten level shifters as references and joins their pins with listed wires, Metal3 vertical and Metal4 horizontal, and `layout/sutiva_lef.tcl` writes the LEF with Magic (`lef write -hide`). The bias cell lies along the bottom, the signal path (input_stage, follower_p, follower_n) across the middle, the ambient loop above input_stage beside `in` with the trim DAC to its right, and the level shifters in a row of twelve slots along the top. The ambient loop's output joins `in` on a track below the trim DAC, which also carries the DAC's output to `in`. `in` and `ins` run from the left edge to input_stage as a pair between two vss lines. The room right of follower_n beside `out` is kept for the bandwidth banks, and two free slots of the shifter row for their control pins.

| Pin | Edge | Position (um) | Metal |
|---|---|---|---|
| vss, vdd | bottom | x = 2.00, 4.50 (1.0 um wide) | Metal3 |
| iref, ins, in, vref | left | y = 19.50, 35.80, 36.60, 38.20 | Metal4 |
| vload | left | y = 107.36 | Metal4 |
| out | right | y = 61.49 | Metal4 |
| trim4 to trim0 | top | x = 51.09, 71.09, 91.09, 111.09, 131.09 | Metal3 |
| vddl | top | x = 119.76 | Metal3 |
| pd_bias, pd_in, pd_out | top | x = 151.09, 171.09, 191.09 | Metal3 |
| alc_en, sample | top | x = 12.09, 32.09 | Metal3 |

Positions are those of the pin's centre line from the macro's lower left corner, and signal pins are 0.3 um wide. The sequencer stays a digital macro of its own from the kit's OpenROAD flow, whose `pd_bias`, `pd_in` and `pd_out` outputs join the pins of the same names on the top edge.

`signoff/sutiva_macro.toml` (kind analog) checks the whole macro with drc, lvs, pex and lef, and simulates the extracted macro in one row. In the clean-clone CI run it ended in SIGNOFF PASS.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| -3 dB bandwidth with 2 pF at 0, 1 and 2 uA (`macro_ac`) | 1 MHz at least | 8.15 MHz (8.78 MHz at tt, 8.44 MHz at ff, 85 C) | ss, -20 C | extracted macro |

Its planted fault types the access points of follower_n's nbias and pbias pins the wrong way round in `layout/sutiva.py`, and lvs catches it. The capacitance of the wires between the blocks in the macro's extraction, less the leaves' own, is written by `layout/wire_loads.py` (`make wire-loads`) into `spice/wire_loads.spice`, which every row of `signoff/sutiva.toml` uses. The macro's schematic `sutiva` holds the channel `sutiva_channel` alone, because lvs takes no ideal element, and the testbenches simulate `sutiva_wired`, the channel with those wire loads.

![Layout of the whole macro](doc/plots/macro.png)

The clean-clone CI run above took 25 minutes 55 seconds and about 175 core-minutes on 8 cores, against 14 minutes 47 seconds and 80 core-minutes before the ambient loop. A second clean-clone run on the final commit, after only documents and the datasheet script had changed, gave the same figures in 28 minutes 25 seconds, a third, after a change to documents alone, in 32 minutes 35 seconds, over the specification's aim of 30 minutes, and a fourth, after the bias cell's third substrate tie, in 70 minutes 33 seconds, with the same figures within 0.2%. In that fourth run the wake testbench took over 2.5 times its earlier time, and outside CI its run at tt took 412 s on the commit before the tie and 395 s on the commit with it, side by side on the same machine, so the machine ran slower, not the circuit. All 324 trim runs started every operating point from its node sets, with none in gmin stepping. No run on 2 cores was timed. `signoff/pending` lists what is not built or not met, with its reason, and CI prints it first.

## Not built, and why

- The specification's own script for LU.b and the wide-metal spacing rules is not written. signoff's drc check runs the kit's KLayout deck, which holds both rules, and the project writes no check that signoff makes. The deck's LU.b flags an N+ area only when no part of it lies within 20 um of a substrate tie, so an area partly out of reach passes it, while the specification asks it of every part; that part of the rule has no check in CI.
- The kit's KLayout LVS deck is not run. signoff's lvs check makes the match with Magic and netgen, for the same reason.
- The pulse overshoot with 2 pF misses its design target of 15% at tt and at both ff corners. The row is a stretch row. The overshoot is the zero of the input's current division at A1's unity-gain frequency, and a slower A1 trades it for a slow tail and less bandwidth (`make a1-sweep`, figures in `doc/design_notes.md`), so A1 is kept.
- The node shunt of 1 TOhm stays in `signoff/sutiva.toml`, because the vddl detector's stack needs a pull-down that no drawable device gives without changing the detector (`doc/design_notes.md`).

## Blocks

The supply currents are from the follow and dac testbenches at tt. The units that set the ratio of the PMOS and NMOS chains are one nbias unit (2 um by 8 um) and one pbias unit (3 um by 6 um), repeated as separate instances.

| Block | Contents | Supply current at tt |
|---|---|---|
| input_stage | M12 at 5 uA with its sink of five nbias units at in; A1 as a PMOS pair (M11 at ins, M10 at vref) with its mirror's diode under M11, an NMOS inverter at 3 uA, and a 0.8 pF MIM Miller capacitor with a 60 kOhm rppd nulling resistor | 5 uA in A1 |
| follower_p | source of ten pbias units into d, PMOS cascode regulated by a 1 uA amplifier, 0.15 pF compensation | 11 uA |
| follower_n | sink of ten nbias units at n, NMOS cascode regulated by a 1 uA amplifier, cascoded source of five pbias units; it runs from pd_in, and pd_out steers both output currents below their cascodes to out or to a rail | 6 uA |
| bias | iref diode behind its power-down switch, nbias with a start-up kick, pbias fed at 10 uA through a cascoded feed, pcas, and the vddl-present detector | 12 uA plus iref |
| level_shifter | cross-coupled 1.2 V to 3.3 V shifter with set and clear inputs for the detector, one for each control pin | none static |
| trim_dac | sign-magnitude DAC of 15 steps of 40 nA, a PMOS unit network that is always flowing and steered to in or to a dump, parked in the dump while powered down, with an NMOS mirror for the sinking sign | 0.6 uA |
| ambient_loop | PMOS cancellation source into in (24/8 um) below a limiter of about 15 uA, with its gate on 6 pF of MIM behind a 26 kOhm rppd; a 1 uA pedestal sink at in; an OTA (NMOS pair 40/10 um, stacked PMOS mirror) that senses out through a switch closed only while tracking; a PMOS hold switch with its dummy; the tracking logic | 1 uA in the OTA, and the cancellation current with the light it cancels |

Every device is sized from the project's own gm/ID tables (`make sizing`, plot in `doc/plots/gmid.png`), and each device line in `spice/` carries the reason for its size. `doc/design_review.rst` lists the cases that the reviews of the plan found and the testbench that covers each, and `doc/design_notes.md` the design failures met while building.

## Using it

You need the tools of the `chip` machine: ngspice 45 with the IHP SG13G2 kit in `$PDK_ROOT`, Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with pip, and `signoff`, the project's sign-off command. `make` and `make test` install the Python packages of `requirements.txt` themselves. Two commands cover the work:

| Command | What it does |
|---|---|
| `make` | builds the gm/ID tables, the sequencer's d_cosim model and runs the main testbenches at the typical corner, printing their table |
| `make test` | runs the tests of the project's own measurement code, then `signoff run` on every configuration in `signoff/`, printing the open items first |
| `make layout` | draws the seven leaf cells and the macro into `build/gds` and writes the macro's LEF into `build/lef` (also part of `make`) |
| `make wire-loads` | extracts the macro and its leaves and writes the capacitance of the wires between the blocks into `spice/wire_loads.spice` |
| `make datasheet` | draws the plots in `doc/plots` and fills the tables of `doc/datasheet.md` from a finished sign-off run (`build/signoff/sutiva`, or `SIGNOFF_RUN=folder`) |
| `make offset-spread` | runs the trim testbench on 50 mismatch samples at tt, outside CI, and prints the sigma of the offset at code 0 |
| `make a1-sweep` | sweeps the model's pulse overshoot, settling and bandwidth with 2 pF against A1's unity-gain frequency, from the model bench of a finished sign-off run |
| `make trim-start` | solves the start points of the trim testbench's operating points (`benches/trim_start.txt`) in a trim run folder (`TRIM_RUN=folder`) |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in `signoff/pending` with its reason.

## Files

| Folder | Contents |
|---|---|
| spice | one hand-written subcircuit a file, the top cell `sutiva.spice`, and the wire loads between blocks that `layout/wire_loads.py` writes |
| benches | ngspice testbenches, the test board they share (`test_board.inc`, and `board.inc` with the channel on it), and the measurement scripts |
| sizing | the gm/ID sweep deck and the script that writes its tables |
| rtl, tb | the sequencer and its Icarus testbenches |
| flow | the OpenROAD configuration of the sequencer and its script |
| layout | one gdstk script for each drawn cell, the module they share for placing the kit's PCells, the macro's script of placements and wires, its LEF script for Magic, the wire load generator and the drawing code of the layout plot |
| model | the Python model of the channel |
| mk | make rules of the sequencer and the layout |
| signoff | the sign-off configuration, the copy of the locked limits and the open items |
| doc | the datasheet and the script that draws its plots and fills its tables, the design review table, the design notes |
| tests | tests of the measurement code, with their inputs in tests/cases |
