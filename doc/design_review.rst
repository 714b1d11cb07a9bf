=====================================
abi_rzsigmadelta design review record
=====================================

1. Scope
========

The plan was read, before any design work, by reviewers who had no part in it
and were given only the specification and the plan. They worked concrete cases
through it and reported the faults they could show. A second reading of the
plan and the specification added cases C1 and C2. The table below keeps each
fault with its failing case, its severity, the fix, and the test or run that
covers it. Status refers to the schematic design in cells/ and netlist/.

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
       pair, so g_m follows 1/R at every corner, and the typical UGF is centred
       at 1.98 MHz. The switched-capacitor bias stays the fallback.
     - integrator_ac at the three corners (CI); the passive crossings are
       not run yet.
   * - R3
     - Sized without the current-factor term, DAC1 reached a true 3 sigma of
       0.52% and a 30-sample run failed about half the time.
     - serious
     - Each NMOS source is a 5 x 10 um stack of 1800 um2 and each PMOS source a
       3 x 10 um stack of 540 um2.
     - dac_residual with 30 samples (CI); ``make dac-residual-200`` outside CI
       gave mean +- 3 sigma of -0.409 and +0.402% (200 samples, typical,
       schematic).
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
       planted fault on that bench.
     - The modulator bench prints its MOS count and accepted timepoints,
       held by the project's rows under 250 and 250,000; README records them
       per corner.
   * - R7
     - The model could not agree within 1.5% when it read figures from other
       benches and no bench measured DAC1's charge per pulse.
     - serious
     - The modulator command bench will run its own DAC1 charge and block runs
       and start the model from the transistor states at cycle 64.
     - Comes with the model (model_agreement, pending).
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
     - The figure is 100 |mean(2 BS - 1) - 0.5|; positive input flows into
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
     - Comes with the model (model_sndr, pending).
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
