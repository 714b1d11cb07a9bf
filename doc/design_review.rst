=====================================
abi_rzsigmadelta design review record
=====================================

1. Scope
========

The plan was read, before any design work, by reviewers who had no part in it
and were given only the specification and the plan. They worked concrete cases
through it and reported the faults they could show. A second reading of the
plan and the specification added cases C1 and C2. The first landed schematic
was then read again, netlists and waveforms, which gave cases S1 to S5
(section 3). The bias and integrator changes that came out of them changed the
plan, and the changed plan was read by a reviewer who had no part in it and
was given only the specification and the changed plan (section 4). Each table
keeps the failing case, its severity, the fix, and the test or run that covers
it. Figures name their run and say whether the schematic or the extracted
layout of the drawn cells (rz_dac1, integrator) was simulated. The signed-off
modulator was then reviewed as a designer would at a design review, from its
netlists, waveforms, benches and documents and from runs of the reviewer's
own, which gave cases V1 to V10 (section 6), and the landings of those
repairs were read again, which gave cases L1 to L4 (section 7).

2. Findings
===========

The findings are listed in the order in which they were reported.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the input pins on the integrating node, the 2 pF source took the
       first integrator's capacitance from 4 to 6 pF (UGF 1.35 MHz, under the
       1.528 MHz row) and the 10 MOhm source capped its DC gain at 54 dB.
     - serious
     - Every integrator input is the source of a common-gate PMOS (MCP, MCN)
       at about 0.37 mS, a 23 MHz input pole against 2.5 pF. The datasheet
       states a source capacitance of 0 to 2 pF.
     - integrator_ac with the 2 pF source (CI), and ``make integrator-ac-0pf``
       (UGF 1.982 and 1.989 MHz at 2 and 0 pF, typical, schematic).
   * - R2
     - Resistor and MIM corners alone move 1/(R C) by +22% and -17%, which
       leaves almost nothing of the 25% UGF window.
     - serious
     - The bias is a beta multiplier built on the unit device of the output
       pair, so g_m follows 1/R over process; its K = 4 device is one wide
       finger, which holds g_m against temperature (doc/failures.rst 4.10).
       The typical UGFs are 1.94 and 1.95 MHz. The switched-capacitor bias
       stays the fallback; the crossings hold without it (section 5).
     - integrator_ac at the three corners (CI) and at the crossings
       (``make crossings``, section 5).
   * - R3
     - Sized without the current-factor term, DAC1 reached a true 3 sigma of
       0.52% and a 30-sample run failed about half the time.
     - serious
     - Each NMOS source is an 8 x 10 um stack of 57.6 um (4608 um2) and each
       PMOS source a 4 x 10 um stack of 24 um (960 um2). With the kit's
       mismatch the threshold term dominates, and it falls with the stack's
       total length at a fixed current (see A1).
     - dac_residual with 30 samples on the extracted DAC1 (CI);
       ``make dac-residual-200`` outside CI (section 5).
   * - R4
     - The first integrator's outputs drained into the second integrating
       node and lost their headroom; at ff, 85 C and 3.0 V the node reached
       2.6 V.
     - serious
     - Outputs and DACs land on summing nodes held by common-gate devices.
       The integrating node sits at one unit V_gs and its sink is a long
       stack without a cascode.
     - integrator_ac gain at +35 uA and -35 uA output, at every corner (CI).
   * - R5
     - A DAC source switched onto the integrating node recharges its steering
       node each period, a leak of C_X fs that cuts the in-loop gain to
       42.5 dB.
     - serious
     - Sources steer between the summing node and a dump node held at the
       summing-node voltage by a replica of the common-gate device (MDR).
     - dac_leak prints the in-loop leak per g_m, held under 1/1000 by the
       project's row dac1_inloop_leak (CI).
   * - R6
     - The whole-modulator run was estimated at 23 minutes a corner, near
       the sign-off default, and a fault on that bench would add three more.
     - serious
     - Device budgets per cell, minutes = 45 on the modulator bench, and no
       planted fault on that bench. The drawn cells are simulated from Magic's
       extraction with the parallel units of each matched array merged back
       into one device of the same finger width (tools/merge_parallel.tcl),
       so a unit grid costs no simulation time and keeps every capacitance.
     - The modulator bench prints its MOS count and accepted timepoints,
       held by the project's rows under 250 and 250,000; README records them
       per corner and the CI wall time.
   * - R7
     - The model could not agree within 1.5% when it read figures from other
       benches and no bench measured DAC1's charge per pulse.
     - serious
     - The modulator command bench runs its own DAC1 charge and block runs
       and starts the model from the transistor states at cycle 64.
     - model_agreement at every corner: 0.00% FS at typical, slow_cold and
       fast_hot (modulator bench, extracted, clean-clone CI run of
       2026-12-22; an earlier run with the 26-period DAC transient read 0.52%
       at fast_hot, one decision).
   * - R8
     - A 10 MOhm IREF source at a 1 V pin loses 1% of IREF, which with the
       other DC errors used most of the 2% row.
     - moderate
     - IREF from a 1 GOhm cascoded bench source, a cascoded IREF mirror, and
       a written DC-mean budget.
     - dc_mean_typical and dc_mean_corners; the modulator bench prints the
       IREF pin voltage.
   * - R9
     - The bitstream had no mapping: BS is 0 or 1 and a swapped pin pair
       reads -0.5.
     - moderate
     - The figure is 100 abs(mean(2 BS - 1) - 0.5); positive input flows into
       INP; BS = 1 sinks DAC1 from INP.
     - Unit tests of tools/bitstream_mean.tcl and the +5 uA modulator run.
   * - R10
     - No corner paired VDDD = 1.08 V with VDDA = 3.6 V, the level shifter's
       worst case.
     - moderate
     - CK4's amplitude follows vddd, and level_up runs at both crossings.
     - clock_path bench at the corners (CI). The clock path was also run once
       at both crossings outside CI: level_up delay 0.54 ns at (ss, -40 C,
       1.08 V, 3.6 V) and 0.37 ns at (ff, 85 C, 1.32 V, 3.0 V), window within
       0.03 ns of 3T/4, no decision error.
   * - R11
     - At the planned noise and +22% UGF the ideal loop reached 76.4 dB against
       the 78 dB stretch.
     - moderate
     - Noise target of 0.4 nA and the UGF centring of R2.
     - peak_sndr and peak_sndr_stretch (model_sndr). At the landed noise of
       0.51 to 0.54 nA the model gives 79.53, 80.36 and 77.14 dB at typical,
       slow_cold and fast_hot, so the stretch is still missed at fast_hot.
   * - C1
     - The input was only said to flow into INP and out of INN. Read as one
       floating source, full scale doubles, and a noise source that drives
       +i into INP and -i out of INN halves the input-referred figure.
     - serious
     - The input is I(INP) - I(INN), full scale +5 uA into one pin and 5 uA
       out of the other. Every bench drives half of its source into each pin.
     - noise prints input_scale, the differential input current per unit of
       its test source, held at 1 by the project's row noise_input_scale.
       Driving the full source into each pin gives input_scale = 2 and
       halves the figure (0.329 against 0.657 nA at typical).
   * - C2
     - A noise run in the zero state alone leaves out the reference mirror's
       noise, which appears while both sources of one side are on.
     - moderate
     - The noise bench runs the zero state and a pulse state with the servo
       balancing the pulse current, and weights the powers 1/4 and 3/4.
     - input_noise (CI). At typical the zero state alone gives 0.621 nA, the pulse state 0.669 nA and the weighted figure 0.657 nA.

3. Review of the landed schematic
=================================

The cases below came from reading the netlists and waveforms of the first
landing and from runs outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Input noise tracked the constant-gm current, which is about 40% above
       typical at fast_hot: 0.758 nA at fast_hot and 0.749 nA at (ff, 85 C,
       3.0 V), against 0.7 nA.
     - serious
     - The summing-node sources and sinks of both integrators take their
       current from IREF through bias_ref and a source-line diode in each
       integrator, 15 uA per side in the first and 40 uA in the second. Only
       the output pair follows the constant-gm bias, through the CMFB
       reference. The first integrator's sinks became 4 x 10 um stacks.
     - input_noise at every corner (CI) and at the crossings. Extracted,
       run of 2026-12-22: 0.513, 0.477 and 0.535 nA at typical, slow_cold
       and fast_hot.
   * - S2
     - No bench applied the loop's input current at a summing node, so the
       second integrator's common-gate device could turn off at slow_cold
       (failure 1.5) without failing any row.
     - serious
     - integrator_ac passes 24.5 uA (first) and 60.8 uA (second) differential
       through the common-gate devices in both directions, each with the
       output at 0 and +-35 uA, and takes it back at the integrating node. A
       dead side costs up to 6 dB of gain, which the gain row alone would
       not see, so the bench also prints the fall of the gain under that
       current, held to 1 dB by the project's rows summing_node_first and
       summing_node_second. The second integrator's summing node now carries
       40 uA per side.
     - summing_node_first and summing_node_second at every corner (CI). The
       first landing's schematic with this bench gives 6.1 dB at slow_cold
       (miss) and 0.61 dB at typical; the present design 0.007 dB or less
       (extracted). The planted fault fault.circuit is caught by the same row.
   * - S3
     - The loop starts railed from its operating point. A +8 uA run at
       slow_cold left the rail only after 92 periods, so its 384-period record
       held 28 railed periods.
     - moderate
     - The modulator bench prints start_periods, the periods before the first
       decision change, held to 48 or fewer at every corner by the project's
       row loop_start.
     - loop_start (CI); ``make modulator-start-8u`` outside CI (section 5).
   * - S4
     - bias_startup settled during its 100 us ramp and printed 0, which says
       nothing about a fast power-up.
     - moderate
     - The bench ramps VDDA in 100 us and then in 1 us and holds the worse.
       It probes VBP, VCG, VPD and both integrator source lines.
     - bias_startup at every corner (CI). Extracted, run of 2026-12-22:
       7.9, 7.2 and 8.6 us after the 1 us ramp at typical, slow_cold and
       fast_hot, the source lines of the integrators last.
   * - S5
     - The UGF moved from 1.68 MHz (slow_cold) to 2.40 MHz (fast_hot) on the
       schematic, most of the 25% window, before any extracted capacitance.
     - moderate
     - None beyond R2; the crossings and the extracted rows show the window
       holds without the switched-capacitor bias.
     - integrator1_ugf and integrator2_ugf on the extracted integrator at
       every corner (CI) and at the crossings (section 5).

4. Review of the changed plan
=============================

The reviewer worked hand calculations through the changed plan. The
findings below are entered as reported, with the fix that was made.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - With 5 x 36/10 NMOS and 4 x 24/10 PMOS sources the residual spread
       is about 0.14% at typical and 0.16% at slow_cold, so 3 sigma reaches
       the 0.5% row and a fixed 30-sample set fails about half the time.
       The extracted array gave 0.526% with one seed set.
     - serious
     - NMOS sources and the IREF mirror lengthened to 8-device stacks at the
       same W/L (57.6 and 86.4 um wide). The extra units cost no simulation
       time because the drawn units are merged (R6). 200 seeds of the
       schematic give a standard deviation of 0.103%.
     - dac_residual, 30 samples, extracted (CI): -0.302 / +0.348%.
       ``make dac-residual-200`` outside CI (section 5).
   * - A2
     - Four whole-modulator mismatch decks add about 90 CPU minutes to CI.
     - serious
     - Kept, because a whole-circuit mismatch row is required; the decks run
       in parallel with the corners, and the CI wall time is recorded in the
       README. A 16-sample target exists outside CI and has not been run yet.
     - CI wall time (README); ``make modulator-mismatch-16``.
   * - A3
     - Each mismatch sample is held to the 2% typical row, while the DC-mean
       budget already spends 1.6% without an offset line.
     - moderate
     - No change: the typical DC-mean figure of the nominal run is 0.00%, and
       the model_offset row will give the offset budget its own line.
     - modulator_mismatch (CI).
   * - A4
     - A common-mode current at the first summing node moved the first
       integrator's pair current, and with its output sources on VBP the
       difference reached the second summing node: 0.5 uA moved the second
       integrator's g_m by 3.3% (schematic, typical).
     - moderate
     - The first integrator's output sources mirror the CMFB sense diode, so
       they follow the pair. The same 0.5 uA now moves the second
       integrator's sense current by 0.05%. The sense pair and the output
       pair share the 3 um finger, so the mirror is exact.
     - integrator_ac, UGF2 at every corner (CI).
   * - A5
     - The IREF node and its stacked gates take several microseconds to
       charge, so a settle time taken on VBP and VCG alone passes while the
       core is unbiased.
     - minor
     - bias_startup probes VPD and both integrator source lines as well, with
       IREF present from the start of the ramp. The modulator bench starts
       from its operating point, as stated in the bench.
     - bias_startup (CI).
   * - A6
     - The plan's device table summed to 214, not 211.
     - minor
     - Counts taken from the netlists: 248 MOS on the schematic (226 before
       the steering drive of V1 and the two-device level_down of V9, 234
       before the static clock path), and the same count simulated with both
       drawn cells merged.
     - modulator_devices (CI).
   * - A7
     - "+5 uA" input could be read as 5 uA on each pin.
     - minor
     - Already fixed as C1.
     - noise_input_scale (CI).
   * - A8
     - A 100 mV margin per device fails by construction on series stacks.
     - minor
     - The margin is taken per stack, on its top device; the gain rows with
       the summing-node and output set points are the check.
     - integrator_ac (CI).


5. Runs outside CI
==================

Each block's shortest bench was run at crossings of the specification's
ranges, once with every block as a schematic (``make crossings-schematic``)
and once with the drawn cells extracted (``make crossings``), on 2026-12-24
(commit 8d3f77d). The crossings are ss transistors with bcs passives at
-40 C and with wcs passives at 85 C, ff transistors with bcs passives at
-40 C (VDDA 3.6 and 3.0 V) and with wcs or bcs passives at 85 C (3.0 V), and
for the clock path ss at -40 C with VDDA 3.6 V and VDDD 1.08 V (README
section 1 gives each supply).
Every row held in both. The smallest margins of the extracted run are listed
below. The schematic run differs from it by under 1% in every UGF, DC gain
and phase margin and by at most 2.3% in the start-up time; the summing-node
losses, all under 0.01 dB, differ by up to 13%.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Figure
     - Value
     - Limit
   * - ss, 85 C, 3.0 V, wcs passives
     - UGF of integrator 1 / 2
     - 1.571 / 1.561 MHz
     - 1.528 MHz
   * - ff, -40 C, 3.6 V, bcs passives
     - UGF of integrator 1 / 2
     - 2.399 / 2.481 MHz
     - 2.546 MHz
   * - ff, -40 C, 3.0 V, bcs passives
     - UGF of integrator 1 / 2
     - 2.390 / 2.455 MHz
     - 2.546 MHz
   * - ff, 85 C, 3.0 V, wcs passives
     - DC gain of integrator 2
     - 55.3 dB
     - 50 dB
   * - ff, 85 C, 3.0 V, bcs passives
     - CMFB phase margin, integrator 1
     - 54.2 deg
     - 45 deg
   * - ff, 85 C, 3.0 V, wcs passives
     - input noise
     - 0.535 nA
     - 0.7 nA
   * - ff, 85 C, 3.0 V, wcs passives
     - in-loop leak of DAC1
     - 0.31 per mille
     - 1 per mille
   * - ff, 85 C, 3.0 V, wcs passives
     - bias start-up after the 1 us ramp
     - 8.7 us
     - 20 us
   * - ff, -40 C, VDDD 1.32 V, VDDA 3.6 V
     - steering lead (static clock path, schematic)
     - 0.098 ns
     - 0 ns
   * - ss, -40 C, VDDD 1.08 V, VDDA 3.6 V
     - level_up delay, window error U (static clock path, schematic)
     - 0.57 ns, -0.015 ns
     - 0.25 ns window error

The UGF window holds at every crossing run without the switched-capacitor
bias.

The DAC1 residual with 200 mismatch samples (``make dac-residual-200``,
extracted) lies between -0.302 and +0.321% at typical and between -0.329 and
+0.350% at slow_cold (mean +- 3 sigma).

The whole modulator at +8 uA and slow_cold (``make modulator-start-8u``,
extracted, run of 2026-12-24 at commit 8d3f77d) changes its first decision
after 89 periods, so 25 of its 384 measured periods are still railed (the
target fails on that loop_start figure, as it should); its mean reads 0.21%
of full scale from the 0.8 it should read, the model agrees to the
decision, and the model's second state started clipped at its 40 uA range. At the +5 uA of the CI runs the first change comes after
41, 44 and 40 periods at typical, slow_cold and fast_hot (loop_start, limit
48).

The 16-sample whole-modulator run (``make modulator-mismatch-16``, 2026-12-24)
is in V6; CI runs four samples.

6. Review of the signed-off modulator
=====================================

The cases below came from a review of the signed-off landing. Runs named
"records" are the make targets of README section 3, whose run folders and
logs are kept in build/records; every figure says whether the drawn cells
were extracted (the other blocks are schematics).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Make-before-break was judged at VDDA/2, but each PMOS switch has its
       source on a summing node near 1.8 V and turns near 1.1 V. Taken there,
       the falling lead was -0.066, -0.065 and -0.071 ns at typical,
       slow_cold and fast_hot: both switches of a source were off at every
       edge.
     - serious
     - clock_path builds a replica of the first summing node with a
       diode-connected switch and takes every steering crossing at its gate
       level; steering_overlap judges that lead. The landed drive makes each
       line of a pair rise only after its complement has fallen (U =
       NOR(QHB, WB, UB), UB = not(QH.W + U), V and VB alike; doc/failures.rst
       4.1). It had made whole-modulator runs stop until V9's cause was
       found and level_down lost its regenerative pair.
     - steering_overlap at every corner (CI): +0.168, +0.208 and +0.144 ns at
       typical, slow_cold and fast_hot with the static clock path (schematic,
       clean-clone CI run of 2026-12-25, commit 000d694), +0.098 ns least over the
       crossings, at ff, -40 C, VDDA 3.6 V (schematic runs of 2026-12-24,
       section 5); the seven whole-modulator runs of that CI run went
       through.
   * - V2
     - The datasheet gave one power figure and no split.
     - moderate
     - A power bench runs the top with each block on its own supply source
       and checks that the blocks add up to the supplies. The datasheet has
       the table by block at the three corners and says plainly that
       fast_hot, 3.37 mW, is over the typical limit; doc/failures.rst 4.6
       says what sets the output-pair current.
     - ``make modulator-power``, runs of 2026-12-24 at commit 8d3f77d
       (first integrator and DAC1 extracted): 2.519, 1.901 and 3.368 mW at
       typical, slow_cold and fast_hot, the integrators and the comparator
       69% and 71% of it at typical and fast_hot. The runs of 2026-12-23
       gave 2.446 and 3.218 mW, and the slow_cold one stopped at 3.6 us (V9).
   * - V3
     - The model is linear, and there was no record of the transistors'
       distortion.
     - moderate
     - ``make modulator-sine`` runs the whole transistor modulator and the
       loop model, with the same corner's block figures, on a -3 dBFS sine at
       12.5 kHz over 64 + 2048 periods, both reduced by one weighted sine fit
       (tools/sine_fit.py) to HD2, HD3 and in-band error, and sets the
       transistors against the median and worst of 32 model records. The
       model takes the first integrator's bend, both summing nodes' losses
       (L4) and DAC1's pulse against the input current through its summing
       node (datasheet section 6).
     - ``make modulator-sine``, runs of 2026-12-24 (static clock path, first
       integrator and DAC1 extracted): both corners ran through. HD2 -91.14
       and -91.76 dBc, HD3 -76.95 and -77.31 dBc and in-band error -82.94
       and -82.76 dBFS on transistors at typical and fast_hot. The record
       holds two cycles, and 32 model records within 0.2% of its amplitude
       and 0.5% of its first UGF spread its HD3 over about 20 dB, so the
       bench prints their median and worst, and ``make
       modulator-sine-amplitudes`` adds four transistor records within 0.2%
       of the amplitude. The excess over the model came from DAC1's pulse,
       which shrinks with the square of the input current through its
       summing node and which the model had taken at zero input (doc/failures.rst
       4.9). With that bend in the model (three loop_dac runs), the model's
       HD3 median is -78.12 and -77.37 dBc and the transistors' median of five
       amplitudes -80.18 and -77.31 dBc; the SNDR rows use it (peak SNDR
       77.15, 77.52 and 76.33 dB, so the stretch row is missed at every
       corner). DAC2's pulse against its summing node is not modelled;
       its error reaches the input through the first integrator's gain.
   * - V4
     - Overload recovery was never simulated, and the railed start grows with
       the input.
     - serious
     - ``make modulator-overload`` holds the input at 1.5 of full scale for 64
       periods, steps it to half scale and prints the periods to the first
       decision change and until the 64-period running mean is back within 2%
       of full scale (tools/overload_figures.tcl). The running mean counts the
       decisions before the step, so a loop that followed at once would reach
       it at 64 periods and every hold adds to that. Not fixed. The first integrator's state reaches 1.10 V differential in overload against a normal swing of -0.03 to +0.15 V, and its unwinding sets the hold. Clamps on the states were tried and none is landed, because each made the operating point fail (doc/failures.rst 4.8).
     - ``make modulator-overload``, runs of 2026-12-24 (commit 8d3f77d,
       first integrator and DAC1 extracted): first decision change after
       39, 41 and 38 periods and running mean back after 92, 94 and 93 at
       typical, slow_cold and fast_hot. Three clamps were tried and not
       landed (doc/failures.rst 4.8), so the row stays in signoff/pending
       (overload_recovery).
   * - V5
     - ``make modulator`` ran five whole-modulator simulations for 53 minutes
       on a fresh clone and stopped for want of the loop model.
     - serious
     - The target builds the model and runs the nominal alone (--samples 0);
       it prints the bitstream mean, the power and the model's agreement.
     - tests/test_make_targets.py (CI): ``make -n -B`` of the main job and the
       long records holds the netlists, layouts, extraction and the model
       before the run. ``make modulator`` from this checkout ran through (2026-12-23).
   * - V6
     - ``make modulator-mismatch-16`` had never run.
     - minor
     - Run once; the target now runs RECORD_JOBS samples at a time.
     - ``make modulator-mismatch-16``, run of 2026-12-24 at typical (static
       clock path, first integrator and DAC1 extracted): the nominal and all
       16 samples ran through (139,700 to 142,800 accepted timepoints), mean
       error 0.00% of full scale in five samples, 0.52% in ten and 1.04% in
       sample 11, within the 2% row. The run of 2026-12-23 on the previous
       clock path had three samples stopped.
   * - V7
     - Wire loads sat in netlist/modulator.spice and as fixed copies in
       loop_dac.sp and clock_path.sp, so a change to one left the window,
       overlap and coefficient rows judging another.
     - moderate
     - netlist/wire_loads.spice holds every inter-block load as one
       subcircuit that each bench joining blocks instantiates;
       netlist/modulator.spice holds the blocks alone. clock_path's switch
       gates are now PMOS devices on a replica summing node.
     - tests/test_wire_loads.py (CI) fails on a fixed capacitor on a net
       between blocks in benches/ and on a bench that joins blocks without
       wire_loads, with a test case of each in tests/cases. loop_integrators
       stays a listed miss: with the loads one model_offset sample's
       operating point did not converge (doc/failures.rst 4.5).
   * - V8
     - ``--at iin=`` no longer changed the input of the modulator bench: the
       deck's own default came after the header, while the figures and the
       model used other values; ``make modulator-start-8u`` simulated +5 uA.
     - serious
     - tools/loop_bench.py writes each default ahead of the header; the input
       reaches the deck, the figures and the model alike; a run parameter that
       no part of the bench reads is an error.
     - tests/test_loop_bench.py (CI), RunParameters. The run of -9 uA at typical showed the figures follow the input (0.42% mean error at -0.9 of full scale); ``make modulator-start-8u`` ran again on 2026-12-23 at +8 uA: 93 periods to the first decision change, mean error 0.73% (section 5).
   * - V9
     - Whole-modulator runs stopped with "timestep too small" away from the
       +5 uA of CI.
     - serious
     - Cause found (doc/failures.rst 4.2): a Newton attempt that runs away
       at a regenerative pair of the clock path reaches voltages where the
       kit's PSP model returns NaN, and ngspice starts each retry of the
       kit's OSDI devices from that NaN iterate, so the step falls to its
       minimum. level_down is two thick-oxide NMOS devices with no
       regenerative pair. clock_phases is static CMOS, every stored node
       written through a transmission gate and held by clocked feedback that
       is off while the gate writes. level_up is a current-mirror shifter
       with no latch. The whole-modulator decks start their operating point
       from one consistent clock-path state (a nodeset), since the static
       latches made it fail at -9 uA. ``make modulator-dc-sweep`` runs five
       DC levels from -0.9 to +0.9 of full scale at the three corners, each
       judged against its own mean; a run that stops fails it.
     - ``make modulator-dc-sweep``, runs of 2026-12-24 at commit 8d3f77d
       (first integrator and DAC1 extracted): all 15 runs went through, with
       137,000 to 146,000 accepted timepoints, mean errors 0.05 to 1.15% of
       full scale and the model within two decisions (1.04%) everywhere
       (datasheet section 8 has each level). Before the redraw 2 of 15 had
       stopped (-4.7 and +0.37 uA at typical, 8.17 and 16.2 us).
   * - V10
     - The datasheet gave the decimator's words but not its frequency
       response.
     - moderate
     - Datasheet section 11 gives the response from the RTL's own impulse
       response under Icarus, with its plot, the droop and the alias
       rejection.
     - ``make decimator-response`` and tests/test_decimator_response.py
       (CI), run of 2026-12-23: droop 0.43, 1.74 and 11.77 dB at 10, 20 and
       50 kHz; alias rejection 11.77 dB for the 50 kHz band, 37.86 dB for
       20 kHz and 57.68 dB for 10 kHz.

7. Review of the repairs
========================

The landings of the repairs above were read again as at a design review: the
changed cells, the benches, the pending list and the records, and
whole-modulator waveforms of new DC levels at the three corners (first
integrator and DAC1 extracted). The cases found are below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The loop starts from railed states, so its start grows with a
       positive input. The operating point holds each DAC in one state, and
       an integrator with a static input can only sit at its rail. The states
       unwind at (full scale - input) / C: 26 periods at +0.13 of full scale,
       146 at +0.9 (typical). The overload hold of V4 is the same mechanism.
     - serious
     - Not fixed. Clamps on the states were tried and not landed
       (doc/failures.rst 4.8): each made the whole modulator's operating point
       fail at typical. The start against the input is recorded, and the
       datasheet (section 8) gives the time to the first word clear of it.
     - ``make modulator-dc-sweep``, runs of 2026-12-24 at commit 8d3f77d:
       first decision change after 13 to 14 periods at -0.9 of full scale,
       16 to 39 at -0.47 (39 where the operating point railed the states
       negative), 24 to 26 at +0.037, 51 to 55 at +0.63 and 143 to 153 at
       +0.9, over the three corners; listed in signoff/pending
       (overload_recovery).
   * - L2
     - Stops still in the records: 2 of 15 DC levels and 1 of 16 mismatch
       samples.
     - serious
     - The clock path is static CMOS and level_up has no latch (V9,
       doc/failures.rst 4.2).
     - V9 and V6.
   * - L3
     - The power by block, overload and mismatch-16 records predated the
       landed clock path.
     - moderate
     - Rerun on the landed design.
     - V2, V4 and V6.
   * - L4
     - Distortion above the model at fast_hot: HD2 -89.5 and HD3 -85.0 dBc on
       transistors against -97.8 and -89.5 dBc on the loop model, and an
       in-band error 6.7 dB above the model's (``make modulator-sine``,
       nominal devices).
     - serious
     - The model takes the first integrator's output bend and both summing
       nodes' losses from two sweeps of loop_integrators, and the SNDR rows use
       it (datasheet section 6). The static transfer is odd to six digits, so
       it gives no HD2, and its HD3 lies near -100 dBc at -3 dBFS. On 262,144
       periods the model's own HD3 is -83.9 dBc, so a 2048-period fit, which
       moves between -81 and -92 dBc when one term is switched, cannot tell a
       3 dB difference near -85 dBc. DAC1's pulse against the input current
       through its summing node was the missing part: with it the
       transistors' medians of five amplitudes lie 0.1 to 4.1 dB under the
       model's median over 32 records in HD2 and HD3 at both corners (V3).
     - tests/model_loop.test and tests/test_model_sweep.py (CI): a linear
       transfer repeats the recorded bits, a known cubic gives its HD3, and
       a known DAC1 bend reaches the first state; tests/test_loop_bench.py
       (CI) recovers a known bend from three pulses; peak_sndr at every
       corner (CI); the sine records of V3.
   * - L5
     - From the crossing runs, not this review: integrator 2's UGF 2.584 MHz
       at ff, bcs, -40 C, 3.6 V, a crossing not run before.
     - moderate
     - M2 of bias_gm in one 6 um finger (doc/failures.rst 4.10).
     - ``make crossings`` with the fast-cold crossings (section 5).
