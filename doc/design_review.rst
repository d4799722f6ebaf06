Design review
=============

The plan of Sutiva was reviewed before any circuit was drawn, and twice by
reviewers who had only the specification and the plan. Each row below is a
failing case that a reviewer could show, with the fix that the design now
carries and the testbench or run that covers it. No limit was eased for any
of them.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A1 took its output on the sense side of a pair whose reference side
       was a diode at vref. The loop gain was then positive, the input
       latched to a rail, and a DC solution on the unstable balance still
       read -2.7 Ohm at 1 Hz, inside a 10 Ohm row.
     - The pair's output is the drain of M10 (gate at vref) and the
       mirror's diode sits under M11 (gate at ins), so A1 inverts from ins
       to the gate of M12.
     - ``loop`` fails its run on positive feedback at the lowest frequency.
       ``dc`` prints the input resistance with its sign and the distance of
       in from vref, held by the rows ``input_resistance_sign`` and
       ``input_at_vref``. ``wake`` starts from power-down at every corner.
   * - R2
     - serious
     - The noise budget left out the devices that make the PMOS gate line.
       At 1 uA and gm/ID 10 they give 8.6 pA/rtHz at 85 C.
     - The PMOS gate line is fed at 5 uA into a diode at gm/ID 5.
     - ``noise`` at every corner.
   * - R3
     - serious
     - The Miller capacitor's right-half-plane zero left 45.1 degrees at
       ff, 85 C with 2 pF and M12 at 4.4 uA.
     - An rppd nulling resistor of 1.5/gm5 (60 kOhm) in series with the
       Miller capacitor.
     - ``loop`` for 0 to 2 pF with M12 at 4.4 and 7.6 uA, at every corner.
   * - R4
     - serious
     - The drift after trim grows with the offset that was trimmed. At an
       untrimmed bound of 400 nA the trimmed offset reaches 92 to 111 nA
       at ss, -20 C.
     - The untrimmed offset is budgeted at 230 nA.
     - ``trim`` prints the untrimmed offset of every sample beside the
       trimmed one.
   * - R5
     - serious
     - A reset that redrew the mismatch sample would trim one die and
       measure another.
     - ``trim`` runs one circuit in the ngspice shared library, so every
       operating point of a run sees one draw, and measures code 0 twice
       across a reset.
     - ``trim`` fails its run unless the two readings agree within 1 nA.
   * - R6
     - serious
     - Scanning all 31 codes in each of the 324 trim runs costs about 150
       core-minutes.
     - The code is predicted from the offset at code 0 and its neighbours
       are checked, six operating points at most. No planted fault aims at
       the offset or wake rows.
     - ``trim`` prints ``choice_points``, the operating points solved to
       choose the code. The whole CI run is timed.
   * - R7
     - moderate
     - With the source of follower_p under pd_out, M12 had no drain current
       after pd_in, and in fell to 0 V.
     - pd_in releases follower_p with the input stage, and in is held at
       vref until then.
     - ``wake`` at every corner.
   * - R8
     - moderate
     - In power-down the iref current flowed to vss through the gate-line
       switch, ten times the power-down limit.
     - pd_bias opens the iref path in series. The testbenches feed iref
       from a kit PMOS mirror. The sequencer gates its clock while idle.
     - ``pd`` at tt, ss and ff at 85 C, printing the vdd, vddl and iref
       shares.
   * - R9
     - moderate
     - With vddl at 0 V and vdd up, a cross-coupled shifter keeps whatever
       state power-up left, and the macro can start without its sequence.
     - A vddl-present detector in bias forces every pd asserted and the
       trim to zero through a force input of each level shifter.
     - ``supply`` at ss, -20 C and ff, 85 C, from both latch states.
   * - R10
     - moderate
     - With the clock stopped, enable low had to pass two synchroniser
       flops before any pd was asserted.
     - enable low and rst_n low clear the sequencer asynchronously; only
       the rise of enable is synchronised.
     - Icarus cases in ``tb/sequencer_tb.sv``: clock stopped then enable
       low, rst_n with no clock, a short enable pulse, and enable dropped
       at each step.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The valid flag comes from a fixed count, and no row compared it with
       the settled output. A count that raised valid at 4.2 us while the
       output settled at 4.8 us passed every row.
     - ``wake`` reports ``t_wake_us`` from enable to valid, and the time of
       valid less the settling time of out as ``valid_margin_us``.
     - Row ``valid_after_settling`` (at least 0) at every corner.
   * - S2
     - moderate
     - Ringing in a follower loop is hidden at out behind the 8 MHz load
       pole, so an overshoot row measured there passes a loop with 22
       degrees of margin.
     - ``follow`` measures the overshoot in each follower's own cascode
       current, with the follower_p cascode at 2.4 and 5.6 uA.
     - Row ``follower_overshoot`` at every corner.
   * - S3
     - moderate
     - The wake-up was run with the trim at code 0, so a slow DAC after
       pd_out could not be seen.
     - ``wake`` runs at codes +15, -15 and +1. The DAC's own settling after
       pd_out is a design target of trim_dac.
     - Rows ``wake_time`` and ``valid_after_settling`` over the three codes.
   * - S4
     - moderate
     - A row with only an upper limit passes a large negative figure, such
       as an offset of -150 nA or a model bandwidth 40% low.
     - ``offset_na`` is printed as a magnitude. The model's
       ``bw_err_pct`` will be printed as a magnitude too.
     - ``tests/test_trim.py`` prints -150 nA as 150 nA and tests the search
       with offsets of both signs. ``tests/test_model.py`` reads a model 40%
       low and 40% high both as an error of 40%.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The untrimmed offset spread with a sigma of about 190 nA over 50
       samples at tt and reached 427 nA in CI, so the 575 nA trim range
       covered only about 3 sigma.
     - The units that set the ratio of the PMOS and NMOS chains grew at the
       same W/L (nbias unit 2 um by 8 um, pbias unit 3 um by 6 um), each a
       separate instance, and the pbias line is fed at 10 uA. The sigma is
       71 nA over 50 samples at tt on the schematic.
     - Row ``untrimmed_offset_spread`` (sigma of ``trim.offset_code0_na``
       at most 120 nA over the twelve samples of CI). ``make
       offset-spread`` runs 50 samples at tt outside CI.
   * - F2
     - moderate
     - The trim step was 38.3 nA and the full scale 575 nA.
     - The DAC's trunk is 1.42 squares, which centres the step on 40 nA.
     - Row ``trim_step`` (36 to 44 nA) at every corner.
   * - F3
     - serious
     - At the release of pd_out, out jumped to 2.2 V at tt and 2.4 V at
       ss, -20 C for about 100 ns, because the source at out conducted
       before the follower_n cascode gate had ramped up.
     - follower_n runs from pd_in, and pd_out steers both output currents
       below their cascodes, to out or to a rail. The DAC is released with
       pd_in and parks its current while powered down. Weak keepers hold
       the unused dump nodes, and half-size shorted devices cancel the
       gate feedthrough of the steering switches.
     - Rows ``out_above_vload`` (at most 100 mV) and ``out_below_vload``
       (at most 400 mV) on ``wake`` at every corner, through three
       wake-ups and three power-downs. ``valid_after_settling`` and
       ``wake_time`` still hold.
   * - F4
     - moderate
     - bias, level_shifter and trim_dac carried no estimated wire loads on
       their inner nets.
     - The kit's cparasitic on the gate lines inside bias, the detector's
       tap and sense, the DAC's inner nodes and the shifter's latch nodes.
     - Every row at every corner, ``supply_sequencing`` for the detector.

Review of the layout, model and datasheet plan
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - A model that took the boosted input as a two-pole section damped by
       the loop's phase margin gave 2.7 MHz where the transistors give
       8.9 MHz at tt with 2 pF. The input's current division has a zero
       at A1's unity-gain frequency and a damping of about 0.68.
     - The model evaluates the current division with A1(s) as measured on
       the block, in cascade with the follower and load poles. gm12 and A1
       are measured from small-signal runs, since an extracted netlist has
       no operating-point probes.
     - Row ``model_bandwidth`` at every corner (2.9 to 7.5% from the
       model bench). ``tests/test_model.py`` checks the current division
       against its closed form with a zero at A1's unity-gain frequency, the
       -3 dB frequency of second-order sections of known damping, and the
       fit of A1 on a known amplifier.
   * - L2
     - serious
     - Once input_stage is drawn, a fault that patches only its schematic
       no longer reaches the simulation, which uses the extracted netlist.
     - A fault in a drawn cell patches the schematic and the layout script
       alike and rebuilds the layout (``build = "make layout"``). The A1
       fault now swaps the drains of the pair in both.
     - The faults check of ``signoff/sutiva.toml``.
   * - L3
     - serious
     - The model re-fits its parameters from the blocks, so a slip in a
       block moves the model with it and ``model_bandwidth`` can't catch
       it.
     - The planted fault that must move a model figure is caught by an own
       row on one of the model's own figures with a design-target limit.
     - Row ``model_trim_residual`` (at most 30 nA, half a step of 60 nA)
       holds the largest offset that the trim procedure leaves on the model
       over the trim range. The planted fault ``trim_dac_crossed_select``
       crosses the select lines of two DAC branches and raises it from
       20 nA to 60 nA at tt.
   * - L4
     - moderate
     - The kit's KLayout LVS deck is not run.
     - Not adopted. signoff's lvs check makes the match with Magic and
       netgen, and the project runs no second copy of a check that signoff
       makes. The README lists the deck as not run.
     - The README's list of what is not built.
   * - L5
     - moderate
     - The undrawn blocks carried no estimated wire loads on their inner
       nets.
     - As F4.
     - As F4.

Review of the changed plan
--------------------------

The changes made while the core was drawn (the unit growth, the pbias line
at 10 uA, the DAC and follower_n released by pd_in with pd_out steering the
outputs, the keepers and the new rows) were reviewed by one reviewer with
the specification, the plan and a list of the changes, with short runs in a
scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - The larger units load the gate lines four times as much, and the
       lines reached 1% of final 1.24 to 1.98 us after pd_bias, against a
       bias step of 1 us. pbias had not started when pd_in released the
       input, and in fell to between 0.07 and 0.34 V, where a real
       photodiode conducts forward.
     - The bias step is 18 cycles (1.8 us) and the output step 6 cycles
       (0.6 us), so the wake time grows by 0.2 us. The gate of M12 is held
       at vref in power-down rather than at vss, halfway to its working
       level, so the loop closes before in can fall far.
     - Row ``input_held_at_wake`` (in at least 0.6 V through every
       wake-up and power-down of ``wake``) at every corner.
   * - D2
     - moderate
     - The wake testbench powered down only with light on, where out
       starts 100 mV below vload. Dark, at ff, 85 C, out rose 121 mV
       above vload on the schematic and 80 mV extracted.
     - ``wake`` adds a fourth wake-up in the dark, which ends in a dark
       power-down, and every wake-up now ends in a power-down.
     - Rows ``out_above_vload`` and ``out_below_vload``.
   * - D3
     - moderate
     - While out was steered away, the sources of the out-side cascodes
       floated, so their level, and the excursion at the next release,
       were set by the simulator's node shunt.
     - Weak keepers hold the out-side nodes while out is steered away
       (the NMOS one at the amplifier output, the PMOS one at pcas).
     - Rows ``out_above_vload`` and ``out_below_vload``.
   * - D4
     - moderate
     - The offset budget was not restated after the unit change. The
       plan's 19% drift over the row's 120 nA sigma gives 105 nA after
       trim at 3 sigma.
     - The trim runs show a drift of about 9% from 27 to 85 C and a DNL of
       0.04 LSB, so quantisation is about 21 nA. With a measured sigma of
       93 nA over the CI samples (87 nA over 50), the worst trimmed offset
       in CI is 34.6 nA against 80.
     - Row ``offset_trimmed`` and ``untrimmed_offset_spread``.
   * - D5
     - moderate
     - Each of the 324 trim runs takes about 20 s, which brings the CI
       estimate to about 227 of the 240 core-minutes allowed, about 114
       minutes on 2 cores.
     - The choice of code at 27 C and 3.3 V is still repeated for each of
       the nine conditions, because testbenches share no results, but
       every operating point now starts from node sets of a nearby
       solution or of committed start points, and none goes through gmin
       stepping. The 324 runs took 36 core-minutes in the clean-clone CI
       run with every leaf extracted, and the whole run 95 core-minutes
       and 16 minutes on 8 cores.
     - The timed CI run, recorded in the design notes.

Review of the modes, the remaining leaves and the hard macro
------------------------------------------------------------

The plan's sections on the released channel, the remaining leaves, the
ambient-light cancellation, the bandwidth select, the hard macro and the CI
budget were reviewed by reading, by one reviewer with the specification, the
plan, the landed netlists and the kit's corner files. Its figures are hand
calculations. The rows named for M1 to M4 belong to the two modes and are
built with them.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - serious
     - The ambient loop closes through out, so a switched-in bandwidth
       bank puts its pole inside the loop. At tt with 10 uA of ambient
       light and code 3 the output pole is 0.31 MHz against an f_u of
       1.1 MHz, and the margin is about 30 degrees (about 20 degrees at ss,
       -20 C, where a 5 uA step rings by about half).
     - Both banks are open while the loop tracks. They are held at vload,
       and tracking nulls out to vload, so their return at the hold edge
       moves out only by the residual.
     - Rows ``alc_loop_margin`` (all five corners) and ``alc_acquire``
       (tt, ss_cold, ff_hot) at code 0, built with the ambient loop; code 3
       comes with the bandwidth select.
   * - M2
     - serious
     - The windows of ``narrow_bandwidth`` were narrower than the spread
       of the kit's load and capacitors (2.6 to 1). Code 1 gives about
       2.0 MHz at ff, 85 C against 1.6 MHz, and code 3 needs 3.5 us to
       settle at ss, -20 C against 4 us.
     - The windows follow the kit's corners: 0.7 to 2.2 MHz for code 1
       and 0.19 to 0.6 MHz for code 3, and code 3 settles within 5 us.
     - Rows ``narrow_bandwidth`` and ``narrow_settling`` at the five
       corners, with the bandwidth select.
   * - M3
     - serious
     - The sequencer raises valid 0.6 us after pd_out whatever the code.
       In code 3 out needs 2.3 us at tt and 3.5 us at ss, -20 C to settle,
       so out is 30 to 45% short of its step when valid rises.
     - The sequencer reads bw1 and bw0 and waits a count of cycles for
       each code before valid. The specification's 5 us holds in codes 0
       and 1, and the datasheet gives codes 2 and 3.
     - ``narrow_wake`` at code 1, valid after settling in codes 1 to 3,
       and the sequencer's testbench for each code, with the bandwidth
       select.
   * - M4
     - moderate
     - The ambient loop nulls out - vload, so its OTA's offset leaves
       Vos/Rload. At ff, 85 C (66 kOhm) a 1 mV sigma gives 15.3 nA sigma,
       whose 3 sigma of 46 nA alone exceeds the 40 nA budget.
     - The OTA is sized for 0.65 mV sigma, and the spread row runs at tt
       and ff, 85 C.
     - Row ``alc_residual_spread`` at tt and ff_hot, 12 mismatch samples
       at 5 uA on the extracted cells (``alc_residual_5ua`` testbench). The
       OTA's pair is 40/10 um a side and its mirror a stack of two 3/10 um
       devices a side, 0.45 mV sigma over 40 samples on the cell alone.
   * - M5
     - moderate
     - The node shunt of ``signoff/sutiva.toml`` (1 TOhm on every node)
       puts 2.1 to 2.6 pA on the ambient loop's hold node, against a
       droop budget of about 3.6 pA, in the direction of
       over-cancellation.
     - The shunt stays for now. The whole-chip operating point needs a
       pull-down of at least 0.1 pA/V (10 TOhm) on the vddl detector's
       tap, first pull node or sense, and none of the drawable devices
       tried gives it without adding to the detector's 6.3 nA or moving
       its trip points. The ambient loop's hold-state rows must not
       start from an operating point, and their droop is taken from the
       hold node's own leakage.
     - The attempts in the design notes (Node shunt kept for the vddl
       detector). ``alc_droop`` and ``alc_leak_direction`` on the ambient
       loop's own configuration without the shunt (see N2). The held-state
       rows ``alc_gain``, ``alc_noise`` and ``alc_power`` force the held
       gate to the level where tracking settles, and ``alc_residual``
       starts its transient from that level and prints the shunts' share
       of the hold node's leakage.
   * - M6
     - moderate
     - The residual rows would need about 32 whole-chip transients of
       120 us each, about 380 core-minutes at the pulse bench's rate,
       against the 67 core-minutes left of the 240.
     - A residual is read from a tracking operating point and a short
       transient through the hold edge. The trim runs, which took 15 of
       the 23 minutes of ``signoff/sutiva.toml``, now start each
       operating point from the node sets of a nearby solution.
     - ``alc_residual`` reads the load current 1.5 us after the hold edge
       and adds the droop over 100 us from the hold node's DC leakage.
       The modes' testbenches drive the pd pins from bench sources, and
       only ``alc_wake`` runs the sequencer. The timed clean-clone CI run
       is recorded in the design notes with the five slowest testbenches.

Review of the drawn leaves
--------------------------

Once all six leaves were drawn, the landed channel was reviewed by reading
its netlists, layout plots, wake waveforms, configurations and open items,
with a clean-clone run of ``.ci/run`` and testbench runs at corners that CI
does not run. It changed no part of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 28 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - serious
     - A clean-clone ``.ci/run`` failed. The copy of the planted fault
       a1_sense_side_output could not draw input_stage (FileNotFoundError
       for ``via_stack_code_pre.py`` in the temp folder), because the kit's
       PCell library writes and deletes fixed names in the shared temp
       folder on import while the copy of trim_dac_crossed_select drew at
       the same time.
     - ``layout/cells.py`` imports the kit's library on first use, with a
       temp folder of the drawing process's own, removed at exit.
     - ``tests/test_parallel_draw.py`` draws three cells in parallel
       processes and fails unless each GDS is written. The faults check of
       ``signoff/sutiva.toml`` in CI, which builds the channel's three
       planted faults at once, two of them with ``make layout``.
   * - N2
     - moderate
     - The node shunt can't leave ``signoff/sutiva.toml``, because the vddl
       detector needs at least 0.1 pA/V at its tap or sense, so a channel
       configuration without the shunt has no whole-chip operating point.
     - The hold node's droop is taken on ambient_loop alone, in its own
       configuration of kind analog without the shunt, at ff_hot.
       Whole-chip hold-state figures state the shunt's share.
     - ``alc_droop`` and ``alc_leak_direction`` in
       ``signoff/ambient_loop.toml``, which sets no node shunt.
   * - N3
     - moderate
     - The bias lines settled in 0.95 us at ff, 85 C against 1 us, and the
       bias cell's testbench loaded them with gate area only, while the
       macro adds its top-level wires.
     - The testbench adds each line's top-level wire capacitance from the
       macro's extraction (``spice/wire_loads.spice``).
     - ``bias_line_settling`` in ``signoff/bias.toml`` at tt, ss_cold and
       ff_hot.
   * - N4
     - moderate
     - The trim testbench's committed start points go stale when the top
       level changes, and every run then falls back to gmin stepping
       (about 4 s a point) with nothing printed.
     - The testbench prints the count of points that fell back
       (``gmin_points``), and ``make trim-start`` is rerun after the wire
       loads change.
     - The count in the final clean-clone CI run, in the design notes.
   * - N5
     - moderate
     - The power-down account took the sequencer's leakage from the slow-hot
       and fast-cold libraries; at ff, 85 C its cells leak more, and the
       stretch limit is missed.
     - The documents state the miss.
     - No run: the cosimulated sequencer draws nothing.
   * - N6
     - moderate
     - In the bias cell's small NMOS row, parts of the cascode and of the
       first diode lay more than 20 um from a substrate tie (LU.b), in the
       cell and in the macro; the kit's deck passes an N+ area of which any
       part is within reach.
     - A third substrate tie between the cascode and the first diode.
     - No check in CI: the specification's LU.b script is in
       ``signoff/pending``. A KLayout probe, not committed, found no part
       out of reach in any drawn cell or the macro.
