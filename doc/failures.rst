=============================
abi_rzsigmadelta design notes
=============================

1. Design failures
==================

Each failure met while the schematic design was brought up is listed with its
cause and the fix that was made. Figures name the run that showed them and are
schematic simulations.

1.1 Integrator UGF spread over the corners
------------------------------------------

The first integrator with a 0.75 um wide sense device in its common-mode
feedback gave UGFs of 1.87, 1.36 and 2.44 MHz at typical, slow_cold and
fast_hot (integrator_ac). The output current, set by the feedback through the
sense device, was 0.76 to 0.97 of its design value over the corners because
the narrow sense device and the 6 um output device did not share a width.
The sense devices, the output pair and the bias reference device are now all
made of the same 1.5 um by 2 um unit (the output pair as four fingers), and
the ratio of output to bias-unit g_m stays at 3.90 to 3.94 over the corners.

1.2 Flicker noise of the integrator sinks and sources
-----------------------------------------------------

With a single 10 um sink and a single 10 um source per side, the first
integrator with DAC1 gave 1.09 nA rms input-referred (noise bench, typical,
zero state), almost all of it flicker noise of those two devices. Long stacks
fix the flicker at a given current, but the sinks are the devices the
common-mode feedback drives, and their gate capacitance pulls the feedback's
second pole under its crossover. The sources became 4 x 10 um stacks, the
sinks 3 x 10 um stacks, and the feedback's diode now carries twice the sink
current, which keeps its pole above the crossover (57 deg phase margin at
typical, cmfb_loop). The figure fell to 0.66 nA at typical, but fast_hot gives
0.76 nA, where the bias current is 40% above typical. This row is open.

1.3 Servo operating point at the swing ends
-------------------------------------------

The integrator_ac servo with a DC gain of 1e7 A/A failed to find an operating
point at slow_cold with the output set to +35 uA (gmin and source stepping
failed, and ngspice went on with the previous solution). The servo's DC gain
was cut to 1e6 A/A, which still leaves its error below 1 nA, and the bench now
checks the servo error after every operating point and fails when it exceeds
0.2 uA.

1.4 Integrators railed at the operating point
---------------------------------------------

The operating point of the whole loop puts both integrators at a rail, since
an open-loop integrator has no defined DC state. In the first loop runs the
loop took about 40 periods to recover. No circuit change was made: the
modulator bench settles for 64 periods before it measures, and its typical run
in the clean-clone CI of 2026-12-22 (schematic) shows both integrator states
back in their range after about 3 us.

1.5 Summing-node current at the slow corner
-------------------------------------------

The summing-node current of each integrator comes from the constant-gm bias,
so it is about 30% lower at slow_cold (21 uA against 30 uA at typical). The
second integrator's input swing at -3 dBFS (about 25 uA per side) can then
turn its common-gate device off at the peaks. The DC rows are not affected.
It was left as it is. The loop model (model_sndr) measures the range of both
integrators at each corner and clips its states there, and its amplitude
sweep at slow_cold peaks at 80.9 dB at -2 dBFS. Note that the model takes the
range from the integrators' DC transfer and cannot show the summing-node
device turning off at the peaks of the loop's own waveform, which only the
whole-modulator run at a full-scale sine would show.

1.6 Comparator offset from its output load
------------------------------------------

The first comparator decided every +0.2 uA case wrongly (comparator_tran),
with an offset of 0.5 to 1 uA. Only the P side of the latch drove the output
inverter, and that inverter's large PMOS coupled its load back onto the latch
node. Both latch nodes now drive identical minimum inverters, the output
inverter is smaller, and the reset switch is 0.6 um instead of 2 um, which
dumps less charge at release. The offset of the schematic is now under 0.1 uA.

1.7 Decision latch in clock_phases stuck high
---------------------------------------------

A PMOS pass gate clocked by CKH could not write a low into the q latch: body
effect raised its threshold, q stalled at 1.6 V against the keeper and flipped
back. The latch is now written through two series NMOS devices gated by the
Q0 phase and the inverted window.

1.8 clock_phases operating point at slow_cold
---------------------------------------------

The clock_path bench found no operating point at slow_cold (gmin and source
stepping failed, then the transient stopped on too small a timestep). Latches
that held a low with only half a keeper left floating nodes at DC. The slave
latches now have full keepers. The masters keep only an NMOS restorer, which
is safe because they are transparent while CKH is low at the operating point.

1.9 Break-before-make at the window opening
-------------------------------------------

With UB made by an inverter from U, UB fell 0.08 ns after U rose at typical,
so a DAC source had no path for that time. UB and VB now follow the inverted
window through a pass gate selected by q, with a PMOS holding the unselected
line high, and every falling edge leads its complement by about 0.04 ns.

1.10 Window width moved by the wire loads
-----------------------------------------

The estimated wire loads of the top level moved the window by +0.25 ns
(10 fF on CKSH alone gave +0.085 ns). The slave inverter NMOS went from 1.2 to
1.8 um and the window NOR PMOS from 8 to 10 um. The window is now within
0.09 ns of 3T/4 at every corner, but it still moves by about 8.5 ps per fF on
CKSH, so it has to be checked again with extracted loads.

1.11 level_up slow at the ss crossing
-------------------------------------

With 1.5 um pull-downs, level_up took 1.0 ns at VDDD = 1.08 V and 4.9 ns at
0.97 V at (ss, -40 C, VDDA 3.6 V). The pull-downs are now 3 um wide (0.54 ns
at 1.08 V).

1.12 Whole-modulator run over its timepoint budget
--------------------------------------------------

At reltol = 1e-4 the modulator bench needed 274,379 accepted timepoints and
23 minutes at typical, over the budget of 250,000. The bench now runs at
reltol = 1e-3, which halves the timepoints. The typical DC-mean error was
0.00% at both tolerances.

2. Corners, mismatch and the drawn core
=======================================

Each failure met while the corners and mismatch were closed and the first
integrator and DAC1 were drawn is listed with its cause and fix. Figures name
their run and say whether the schematic or the extracted layout was simulated.

2.1 Input noise at fast_hot
---------------------------

The noise bench gave 0.758 nA at fast_hot on the first landing (schematic),
against 0.7 nA. The summing-node sources and sinks carried the constant-gm
current, about 40% above typical there, and their flicker noise scales with
that current. They now carry 15 uA per side from IREF through bias_ref and a
source-line diode in the integrator. Only the output pair follows the
constant-gm bias, through a CMFB that compares the sense pair with units of
the bias on VCG. The figure is 0.535 nA at fast_hot (extracted).

2.2 Reference line slow after a fast ramp
-----------------------------------------

With the integrator sources hung directly on VPD, the 1 us ramp of
bias_startup took 23 us to settle (schematic, typical). MK pulled 6.67 uA out
of some tens of pF of stacked PMOS gate. Each integrator now has its own source
line and diode, fed from bias_ref, and the worst line settles in 8.6 us
(extracted, fast_hot).

2.3 Second integrator common-gate device at slow_cold
-----------------------------------------------------

Failure 1.5 is closed. With the summing-node current applied in the new
integrator_ac set points, the first landing's second integrator lost 6.1 dB
of gain at slow_cold, one side of the pair cut off (schematic). Its summing
node now carries 40 uA per side, and the fall of the gain is 0.002 dB or less
(extracted).

2.4 Mismatch draws moved by an unrelated change
-----------------------------------------------

Removing five devices from bias_gm renumbered the mismatch draws, and the
30-sample DAC1 residual went from -0.376 / +0.332% to -0.493 / +0.505%
(schematic). 200 samples gave a standard deviation of 0.156%, so the true
3 sigma was about 0.47% and the row was a coin toss. The NMOS sources are now
8 x 10 um stacks and the PMOS sources 4 x 10 um stacks, which gives 0.103%
(200 seeds, schematic) and -0.302 / +0.348% on the extracted 30-sample row.

2.5 Device budget of the drawn arrays
-------------------------------------

Magic's extraction keeps every unit of a common-centroid array, so DAC1 alone
came to 114 simulated devices and the whole modulator would have passed the
budget of 250. Parallel units are now merged back into one device of the same
finger count and finger width before simulation (tools/merge_parallel.tcl),
and the dummies are poly only, tied to VSS. A first merge that dropped the finger count
turned two 3 um fingers into one 6 um device and moved the slow_cold UGF by
4%, so the merge keeps the finger width and refuses a multiplier.

2.6 Timestep collapse in the whole-modulator run
-------------------------------------------------

Once the drawn cells were in, the whole-modulator run stopped with "timestep
too small" in about one run in three (extracted), at times from 0.57 to
33 us, naming the bias node n1 or VCG, both flat to six digits. Every failure
fell 1 to 3 ns after a CK4 edge. A 1 TOhm shunt, abstol, vntol, itl4,
trapezoidal integration and a 1 pF capacitor on n1 each moved the failure
without removing it. Three faults were found on the way and fixed:

- The poly-only dummies of both cells were floating nets, which the
  extraction ties to ground through 1e15 Ohm and nothing else. Every dummy
  stripe now has a contact to VSS.
- The route estimates on the nets that reach the drawn cells had been
  removed. They are back, because the routes between blocks are not drawn.
- Once the first integrator's output sources moved from VBP to the sense
  diode, VBP drove only the three PMOS of the bias core. A 1 pF MIM from
  VDDA to VBP carried the typical deck past its failure at 23.5 us, but a
  mismatch sample still stopped at 8.5 us on n1.
- The start-up device MS3 had its source on n1, so in operation its gate sat
  1.07 V below its source with VBP on its drain. The failures stopped
  whenever MS3 was removed. MS3 now pulls VBP down from VSS, the usual
  start-up, and the failing sample runs through.

The bias start-up is unchanged by both changes (8.6 us worst, extracted).

2.7 Common-mode current between the integrators
-----------------------------------------------

With the first integrator's output sources on VBP, a common-mode current of
0.5 uA at its summing node moved the second integrator's g_m by 3.3%
(schematic, typical), because the new CMFB puts that current into the output
pair. The output sources now mirror the CMFB sense diode. The sense devices
were made one 3 um finger, the finger of the drawn output pair, so the mirror
holds exactly; the same current now moves the second integrator by 0.05%.

2.8 Layout traps
----------------

The following were met while the two cells were drawn in Magic:

- Magic's generator moves the edit cell, so the first placement after each
  new size was dropped. Every size is now generated before any is placed.
- A painted hvpsc or hvnsc area gets its cuts at its own edge (Cnt.c, Cnt.g2).
  The diffusion is drawn 0.2 um beyond the contact area.
- Latch-up ties (LU.a, LU.b) needed a substrate tap between every two rows of
  the NMOS array and n-taps between the PMOS rows.
- Unused gate contacts needed metal1 pads (M1.d), and the n-well must enclose
  a thick-oxide tie by 0.62 um (NW.e1).
- The kit's cap_cmim generator clamps a unit to 30 um a side unless wmax and
  lmax are given.
- With XP on TopMetal1 and XN on TopMetal2, XP had 103.7 fF to VSS against
  74.0 fF. Both now run on TopMetal2 with symmetric crossings (77.8 and
  77.6 fF).
- The sense pair grown to 3 um put its gate contacts on the VSS line of the
  output pair, which LVS showed as XP and XN on VSS. The pair moved down 1 um.
- A planted layout fault whose build also ran the extraction failed in its
  build, which is no catch. The fault's build stops at the GDS.
- Each tap joint of the first integrator's stacks ended 0.21 um from the
  gate line beside its row over 1.9 um, and DAC1's VSS bar ended 0.2 um
  short of the top ring tap's metal over 3.2 um, both under M1.e's 0.22 um
  beside a line wider than 0.3 um. The joints now end 0.24 um from the gate
  lines, and the bar runs onto the ring taps' metal.
- The first integrator's centre NMOS column (MND) had no tap between its
  rows, and parts of its middle rows lay over 20 um from a substrate tie
  (LU.b). Taps now lie between all its NMOS rows, tied to VSS by a metal2
  line to the top tap.
- Both faults were in a GDS that passed sign-off's DRC: the kit's KLayout
  deck, as sign-off runs it, did not report them.

3. Loop model, decimator and datasheet
======================================

Each failure met while the loop model, its block runs and the decimator were
brought up is listed with its cause and fix.

3.1 DAC charge run slow to settle
---------------------------------

The first DAC charge transient (loop_dac.sp) held both integrators with a
proportional servo of gain 0.1, as the in-loop leak bench does. The operating
point has each DAC in one static state, so the servo had to carry the whole
DAC current and the second integrator started railed at 256 uA. It was still
at 80 uA after 48 periods, and the zero-interval current read 70 nA with a
sign that followed the previous pulse (schematic and extracted cells,
typical). With a servo gain of 1 both states settle within four periods, and
the run was cut from 48 to 26 periods (2.5 minutes at typical), and later to
12 (3.7).

3.2 Comparator offset beyond its ramp
-------------------------------------

The comparator offset was first taken from a ramp of -2 to +2 uA. In a
three-sample mismatch run of model_offset at typical, two samples never
changed their decision over the ramp, and the bench stopped as it must. The
comparator's mismatch offset reached -5.4 uA. The ramp now spans -16 to
+16 uA in 128 periods. The step of 0.25 uA is far finer than the loop needs,
because this offset is divided by the gain of both integrators ahead of it.

3.3 Second DAC coefficient over the corners
-------------------------------------------

The second DAC has no output cascode, so its pulse follows the summing-node
voltage. Its charge gives a1 = -2.166 at typical, -2.132 at slow_cold and
-2.185 at fast_hot (model_sndr, extracted first integrator and DAC1). A 1%
row on a1 would have missed at slow_cold. The row allows 3%, because the
planted DAC2 mirror fault moves a1 by a fifth (to -1.69) while the peak SNDR
falls only from 80 to 77 dB, so the SNDR row alone would not catch such a
slip.

3.4 Model sweep time under Icarus
---------------------------------

With its input noise sequence, one 32768-period model run took about 43 s
of CPU under Icarus, so the nine-point amplitude sweep took longer than the
block runs. The benches now run the Verilator build of the same sources,
which gives the same bits (checked with leak, jitter, noise and a sine on) in
a fraction of a second. The known-answer tests still run under Icarus.

3.5 Stretch SNDR at fast_hot
----------------------------

The model gives 77.14 dB peak SNDR at fast_hot against the 78 dB stretch
(model_sndr, one record of 2^20 periods per amplitude, run of 2026-12-22).
The binding 70 dB row holds at every corner. To find the cause,
tools/model_sweep.py sndr (Verilator build, 2^20 periods, the bench's noise
seed where the noise is on) was run on the fast_hot block figures of that run
(its blocks.params and noise_density.txt), with one figure changed at a time.
SNDR in dB, the peak taken over -6 to -1 dBFS:

==============================  =====  =======  =======  =======  =====
fast_hot block figures          noise  -4 dBFS  -3 dBFS  -2 dBFS  peak
==============================  =====  =======  =======  =======  =====
as measured                     off    82.82    81.39    78.67    84.70
as measured                     on     77.14    77.09    76.67    77.14
both UGFs at 2.037 MHz          off    85.82    85.31    84.86    85.82
both UGFs at 2.037 MHz          on     77.74    78.58    79.19    79.19
first UGF alone at 2.037 MHz    off    85.59    85.41    84.57    85.59
first UGF alone at 2.037 MHz    on     77.71    78.52    79.24    79.24
no output range limit           off    82.82    81.11    79.69    84.70
no output range limit           on     77.14    77.00    77.15    77.15
==============================  =====  =======  =======  =======  =====

The miss comes from the first integrator's gain. At fast_hot the unity-gain
frequencies are 16% and 17% above 1/(2 pi T) (2.363 and 2.379 MHz, inside
the 25% row); the loop then drives its states harder and the quantization noise rises
from about -4 dBFS, so with the noise estimate added the peak stays under
78 dB.
With the first integrator at the nominal 2.037 MHz the same noise gives
79.24 dB, and setting the second as well adds nothing. The range of the
second state (100 uA) does not set the peak. The spread, 1.586 to 2.363 MHz
over the corners, is that of the bias resistor and the MIM capacitors, which
the constant-g_m bias does not cancel. Closing the stretch needs a trimmed
integration capacitor or a bias that follows the capacitor, a change of the
architecture that the specification does not ask for, so no fix was made. The
stretch stands in signoff/pending with its figure. Since the model took
DAC1's pulse against the input current (4.9), and with bias_gm's M2 in one
finger (4.10), the peak SNDR is 77.15, 77.52 and 76.33 dB at typical,
slow_cold and fast_hot (model_sndr in the clean-clone CI run of 2026-12-25,
commit 000d694), so
the stretch is missed at every corner.

3.6 Peak SNDR from a short record
---------------------------------

model_sndr first took each amplitude's SNDR from one record of 32768 periods.
The window's DC bins 0 to 4 then put the first noise bin at 1953 Hz, so the
band from 20 Hz to 1.95 kHz, where the flicker noise lies, was left out: 0.6 dB
of the .noise estimate's in-band power at fast_hot. The figure also moved by
about 0.5 dB with the noise sequence: when the DAC transient was cut to 16
periods (3.7), the DAC1 zero current read 2 pA differently and the fast_hot
peak went from 77.83 to 78.21 dB, over the stretch (clean-clone CI runs of
2026-12-22). Summing the powers of 8 and then 32 records of 32768 periods
steadied it (77.83 to 77.98 dB at fast_hot over two first seeds and two sets
of block figures) but kept the 1953 Hz edge. The bench now takes one record
of 2^20 periods per amplitude, whose noise bins start at 61 Hz, and prints
that edge (noise_from_hz). The .noise estimate under 61 Hz is 0.12 dB of the
in-band power at fast_hot and is left out. Three noise seeds gave 77.14 to
77.50 dB at fast_hot. `make model-long` takes 2^20 periods for each amplitude
and each jitter, and 2^21 for the spectrum.

3.7 CI over 30 minutes
----------------------

A clean clone's .ci/run of 2026-12-22 took 30.9 minutes (1855 s), over the
30 minutes that CI may take. The planted DAC2 mirror fault was caught by the
coefficient row of model_sndr, so after the rows the fault ran the whole SNDR
sweep at three corners (6 minutes). The DAC charge transient, which every
model bench and every whole-modulator run makes, took 26 periods at reltol
1e-4, where the charge settles in six. The whole-modulator mismatch samples
waited behind the project's other benches. A short bench, model_coefficients,
now runs the DAC transient alone and carries both coefficient rows and the
fault. The transient runs 12 periods at reltol 1e-3, as the whole-loop run
does; against the old run the coefficients moved by at most 5e-5 at the
three corners. The mismatch row comes first among the project's own rows.
A clean clone's .ci/run then took 23.8 minutes on 8 cores (2026-12-22).

Again on 2026-12-24: clean clones of commit 559c808 took 36.8 and 33.5
minutes. The longest path is the slow_cold modulator bench. Its
whole-modulator deck, unchanged since the 26.0-minute run of commit a0d5378
the same day, took 1453 and 1464 s against 1187 s then, and the other
corners' decks ran 23 to 27% slower too, so the host was slower. The bench
also ran its block simulations (about 3 minutes) after the deck. They need
nothing from it, so they now run beside it. A clean clone of commit ad97219
then took 31.5 minutes, still over 30 on that host; README section 5 gives
the latest run.

Again later on 2026-12-24: a clean clone of commit a3cb0d5 took 52.6 minutes
(3154 s). Its slow_cold deck accepted 140,182 timepoints (140,310 before
bias_gm's change of 4.10) and took 2490 s, with three record runs on the
machine for its first 20 minutes; the same deck alone on the same host
took 2051 s, against 1464 and 1187 s in the runs above. The deck's work did
not grow; the host ran it about 1.4 to 1.7 times slower than those runs. No
change to the benches was made for it.

4. Repairs after the review of the signed-off modulator
=======================================================

The review of the signed-off landing (doc/design_review.rst section 6) found
the failures below; each names the run that shows the repair.

4.1 Make-before-break judged at the wrong level
-----------------------------------------------

steering_overlap took the crossings of U, UB, V and VB at VDDA/2 and gave a
make-before-break margin of +0.04 ns. Each DAC switch is a PMOS with its source on a summing node
near 1.8 V, so it turns at about 1.1 V, where the rising line crossed before
its falling complement: -0.062 ns at typical (clock_path, schematic). Both
switches of a source were off at every window edge. The bench now builds a
replica of the first summing node with a diode-connected switch, takes the
switch level from it at each corner, and judges the margin there, so the row
is missed with the landed clock_phases and stands in signoff/pending.

Faster falling edges alone could not close it: NOR pull-downs twice as wide
and PMOS half as wide gave -0.009 ns and took the window 0.23 ns short. A
drive that meets the row was designed and simulated but is not landed: each
line of a pair became a gate whose rise waits for its complement's fall,
U = NOR(QHB, WB, UB) with three 6 um series PMOS, a 5 um NMOS on WB, a 1 um
NMOS on QHB and a 4 um NMOS on UB, and UB = not(QH.W + U) with two 8 um
series NMOS on QH and W, a 4 um NMOS on U and 4 um PMOS (QH and W in parallel,
U in series), V and VB alike, W from WB through a 6/3 um inverter, and the
window NOR's series PMOS narrowed from 10 to 3 um to keep the window at
3T/4 (twelve devices more). It gave a margin of +0.188, +0.235 and +0.161 ns at
typical, slow_cold and fast_hot and at least +0.163 ns at the five crossings,
with window errors within 0.12 ns (schematic runs of 2026-12-23). With it,
one of CI's whole-modulator mismatch samples stopped with "timestep too
small" at 7.13 us, and with the counter repair of 4.2 added, the fast_hot
half-scale run stopped at 21.7 us (at reltol = 1e-3) and 22.0 us (at reltol
= 1e-4); the landed clock_phases runs them through. A third attempt joined the drive
to the redrawn counter and decision register of 4.2: in a run of the whole
modulator configuration (`signoff run signoff/modulator.toml`, 2026-12-23)
steering_overlap was met at +0.196, +0.242 and +0.169 ns at typical,
slow_cold and fast_hot, and the three nominal whole-modulator runs went
through (149,336 timepoints at most), but three of the four mismatch
samples gave no figure (two stopped with "timestep too small" at 4.2 and
20.1 us, one transient operating point failed) and the loop_dac run of the
rz_dac2_mirror_width fault did not reach its operating point, so none of
it was landed then.

Once 4.2 had found why the runs stopped and level_down had lost its
regenerative pair, the drive of the first attempt was landed on the
counter and register of the landed clock_phases (56 devices; the redrawn
counter's full pass gates still gave runaway Newton attempts in every
period of one mismatch sample and stopped the typical sine record at
16.0 us). In `signoff run signoff/modulator.toml` of 2026-12-23 the row is
met at +0.188, +0.235 and +0.161 ns at typical, slow_cold and fast_hot, the
windows stay within +0.115 ns of 3T/4, and all seven whole-modulator runs
and the fault runs went through.

4.2 Timestep collapse in the whole-modulator run, again
-------------------------------------------------------

After the fixes of 2.6 the whole-modulator decks still stopped now and
then with "timestep too small", naming the bias node n1, at times from
0.09 to 35 us: the half-scale deck with +0.37 uA at slow_cold, the
overload and power records at slow_cold, three samples of
``make modulator-mismatch-16``, and most changes tried on the clock path.

Cause. A stopping deck rerun with ``set ngdebug`` reports "node
xdut.xbias.n1 is nan": the Newton solution itself was NaN, and n1 is named
only because it is the first node of the matrix (with the blocks listed in
another order the same stop named xdac1.mbn_2). Two small libraries
preloaded into ngspice outside the project, one trapping the first invalid
floating-point operation under gdb and one printing each PSP evaluation
whose terminal voltages pass 20 V, traced the stop of the slow_cold
overload deck (0.09 us) to this sequence:

- The step at 90.14 ns, 0.27 ns long, began from a sound solution, but its
  first Newton update already put M2Y of clock_phases at 3420 V and CKH at
  17 V. The iterates went on to 5e14 V, where the PSP model of the kit took
  the square root of a negative number and returned NaN.
- ngspice then retried with steps cut by 8 each time. But the kit's devices
  are OSDI models, and ngspice gives them the last Newton iterate as their
  starting point, also after a rejected step (its own device models start
  a retry from their stored states). Every retry began with NaN on 575
  device terminals, so none could converge, however short the step, and
  the step fell to 1.25e-21 s.

So one Newton attempt that runs away to NaN ends the run. Such attempts
came from regenerative pairs of the clock path, whose Newton updates are
huge when a step is close to the pair's own time constant. Counting the
attempts with an iterate over 20 V in three stopping decks (the
slow_cold overload record, sample 12 of ``make modulator-mismatch-16`` and
the slow_cold power record) gave 1, 10 and 15 before each stop; most were
first seen in level_down, whose
cross-coupled thin-oxide PMOS pair (0.5/0.13 um, a few fF a node)
regenerates in picoseconds. That also explains the earlier observations:
the order of the netlist, the solver (KLU ran four of six stopping decks
through and stopped two), reltol, trtol, chgtol and the integration method
only changed which attempt ran away, and the itl4 settings changed nothing
because the first two iterations already left the physical range.

Fix. level_down is now two thick-oxide NMOS devices: a pull-up from VDDD
gated by IN, whose gate stands at least 1.9 V over VDDD when IN is high, and
a pull-down gated by INB. There is no regenerative pair left in it, and it
has two devices instead of four. With it those three decks ran through 2, 2
and 4 us with 0, 0 and 3 runaway attempts (the three left came from the
clock_phases counter and were recovered), sample 14 of ``make
modulator-mismatch-16``, which had stopped at 19.3 us, ran 20 us through
with one, and the redrawn clock path of 4.1 ran its stopping mismatch
sample 2 through 20 us. These counts come from runs with the printing
library loaded, which also returns 0 where the model's flicker-noise term
takes the logarithm of a negative number (that alone did not remove any
stop); the records below ran on ngspice alone.
The loop_dac deck of the rz_dac2_mirror_width fault, which had found no
operating point with the redrawn clock path, reached it.

The clock_phases counter left runaways. With the landed clock_phases (the
drive of 4.1) and the new level_down, `make modulator-dc-sweep` (2026-12-23)
gave 13 of 15 runs through; -4.7 and +0.37 uA at typical stopped at 8.17 and
16.2 us. In the -4.7 uA stop every runaway attempt, the recovered ones at
4.97, 7.86 and 7.94 us and the fatal one, began at the second master latch of
the counter: M2Y and M2X (the inverter M11/M12 and the NMOS restorer M13 that
pulled a PMOS-passed low to ground against the pass device) went to hundreds
of volts in the first iterations, and the fatal attempt passed 2,600 V there.

Fix, second part. clock_phases is now static CMOS throughout. Each of the
four counter latches and the decision register is written through a full
transmission gate and held by a clocked inverter that is off while the gate
writes, so no node is fought and none is handed a degraded level. CKHB comes
from one inverter in the cell. The register is open while the window is
closed (WB high) and closes at T/4, where the previous two-stage register
closed too. The drive of 4.1 is kept, less the two NMOS that held UB and VB
low while U or V was high, which the series pair on QH and W (QHB and W)
already does. The cell has 72 devices (56 before). To stay inside the
250-device budget the comparator lost its STROBE inverter: its reset device
takes CKSH, the complement of STROBE, directly.

The first whole-modulator runs of the static counter stopped sooner:
-4.7 uA at 0.26 us, +0.37 uA at 2.67 us and +5 uA at 8.31 us (typical), each
about 1.1 ns after a falling CK4 edge, while CKH was falling through
level_up. The node where each runaway began was not traced. At the last
accepted timepoint of the -4.7 uA stop, CKH stood at 1.45 V and falling,
level_up's LATB at 2.85 V and rising, and the first master was opening (M1X
at 0.31 V). The same decks with an ideal 3.3 V CKH (a tanh of CK4 in place of
level_up) ran 10 us through. level_up was a DCVS latch, whose NMOS writers
fight the cross-coupled PMOS until it flips, and its CKH took 0.53 ns from 90
to 10% at the fall, which also widens the overlap of CKH and CKHB at every
transmission gate. level_up is now a current-mirror shifter. The thin-oxide
inverter's CK4B turns on the mirror diode's NMOS while CK4 is low, the mirror
pulls LAT up, and CK4 itself pulls LAT down. Nothing latches, and the output
inverter is four times wider. The three decks then ran 12 us through. The
mirror draws about 55 uA while CK4 is low, so the clock path's VDDA current
rose from 35.8 to 63.5 uA at typical (clock_path, schematic).

With static latches the operating point of the -9 uA deck at typical failed:
gmin stepping and source stepping found no solution, and the transient
operating point stopped as the latches regenerated while the supplies ramped.
Replacing the clock path with fixed sources made it converge, so the several
DC solutions of the latches, the steering pairs and the comparator are the
cause. benches/modulator_top.inc now sets one consistent state of the clock
path as a nodeset (the counter in Q2, the comparator in reset, q = 0), and
the operating point then converged at -9, -4.7, +0.37, +5 and +9 uA at each
of the three corners. With these changes `make modulator-dc-sweep` of
2026-12-23 ran all 15 of its runs through (137,000 to 147,000 accepted
timepoints, doc/design_review.rst V9).

Earlier attempts, before the cause was known, all moved the stops:

- Every stop fell within about 3 ns after a CK4 edge, while a latch of the
  clock path resolved near a threshold or its balance point: in one deck
  the second master latch of the counter (M2X falling slowly through the
  PMOS pass device M10, M2Y rising through the threshold of M13), in
  another the second slave latch taking a high through its NMOS pass
  device M14 against its keeper.
- Making each pass device of the counter a full pass gate (an NMOS beside
  each master PMOS and a PMOS beside each slave NMOS, on CKHB from one small
  inverter, six devices) carried the repeatable deck past its stop and the
  mismatch sample of 4.1 past 7.13 us, but the fast_hot half-scale run then
  stopped at 21.7 us, so it is not landed either. Saved from 21.6 us on, that
  stop came while the decision register took a comparator output that was
  still moving (COMP falling from 0.93 to 0.44 V as QH fell through 1.1 V
  and QHB rose), so the register's latch resolved from near its balance
  point: the same kind of slow regenerative event. The register writes
  through two series NMOS against a weak keeper, and the comparator's
  decision for a small input can outlast the time to the register's
  sampling edge.

Every stop seen so far is a latch of the clock path resolving slowly, near
a threshold or near its balance point. A redrawn clock_phases was
tried (schematic, 64 devices against 44; not landed):

- each counter latch is written through a full pass gate (CKHB from one
  small inverter), and the master latches' half keepers, which only served
  the PMOS-passed low, are gone;
- the decision register takes COMP through two full pass gates in series,
  one open through Q0 (WB and W), one from the CK4 fall at T/8 (M1X and
  M1Y), into a stored node with a weak keeper, and QH and QHB are both
  driven by inverters from that node. The register follows a late
  comparator output to full swing until T/4 instead of fighting a keeper
  through two NMOS devices; COMP sees no charge from the register's old
  state, which had pulled it below VDDA/2 for half a nanosecond each time
  the register opened;
- the steering drive of 4.1.

What the redrawn path was tried on first, in decks outside the project (level_up,
clock_phases and the comparator with random input currents, 3 to 75 uA
common mode and 1e-12 to 1e-5 A difference, changed once a period, 120
periods, seeds 1 to 8 at the three corners, reltol = 1e-3): the old path
stopped in 0 of 24 decks and the redrawn one in 1 of 24 (slow_cold, at a
STROBE rise). Those decks do not reproduce the loop's own stops. In the
whole modulator configuration the redrawn path failed three of four
mismatch samples and one fault run (4.1), where the landed path runs all
of them, so it is not landed.

The same decks found a cause that lies in the comparator: its latch pulls
its high side up with the mirrored input current alone, so with little
current a decision is slow. At fast_hot and 2 uA a side a positive decision
crossed VDDA/2 10.6 to 17 ns after STROBE rose, after the register opened
at T/8 (9.8 ns) but before it closed at T/4 (19.5 ns), which the redrawn
register tolerates; at 1 uA a side it came 27 to 31 ns after STROBE, after
T/4, and the register kept the wrong decision. A PMOS cross-coupled pair
enabled by STROBE made every decision within 1 ns at any current from 2 to
75 uA, but in the random decks 12 of 24 stopped with "timestep too small",
each within 0.5 ns of a STROBE edge, and a narrower enable device (with
the redrawn clock_phases) still stopped 11 of 24, so it is not landed. The
larger side of the second integrator's output pair, the one a decision
pulls up, never falls under its zero-state current, 29 uA or more at every
corner, so the loop does not meet the 1 uA case (4.7).


4.3 Bench input parameter ignored
---------------------------------

When the modulator bench became a command bench, tools/loop_bench.py wrote
the deck's own `.param iin = 5u` after the sign-off header, so `--at iin=`
no longer moved the input, while the figures judged the bitstream against
the requested value and the model ran at +5 uA: a run at -7.3 uA printed a
mean error of 123%. The bench now writes its default ahead of the header, so
the run's value wins; the same value reaches the deck, the figures and the
model; and a run parameter that no part of the bench reads is an error
(tests/test_loop_bench.py, RunParameters).

4.4 Main job without its model
------------------------------

`make modulator`, the README's main job, built the netlists and layouts but
not the loop model, ran the nominal and four mismatch samples for 53 minutes
on a fresh clone and stopped for want of the model. The target now builds the
model and runs the nominal alone (--samples 0); tests/test_make_targets.py
checks with `make -n -B` that it and the long records build all that the
bench needs.

4.5 Wire loads in three places
------------------------------

The inter-block loads were written in netlist/modulator.spice and again, as
fixed capacitors, in benches/loop_dac.sp and benches/clock_path.sp, so the
window, overlap and coefficient rows could judge other loads than the whole
modulator. They now live in netlist/wire_loads.spice alone, a subcircuit that
every bench joining blocks instantiates on the nets it has;
netlist/modulator.spice holds the blocks alone, and tests/test_wire_loads.py
fails on a fixed capacitor on a net between blocks in benches/. In
clock_path the four switch gates on each drive line are now PMOS devices on a
copy of the replica summing node (4.1) instead of 32 fF, and the STROBE load
the comparator's input inverter. One bench still runs without them:
with the wire loads in loop_integrators.sp, the first operating point of one
model_offset mismatch sample (typical, sample 15) did not converge (gmin and
source stepping both failed) in the clean-clone CI run of 2026-12-23, so that
bench keeps its earlier form, and tests/test_wire_loads.py lists it as a
known miss until its servo operating point is made robust.

4.6 Power over the typical figure at fast_hot
---------------------------------------------

The datasheet gave one power figure. With each block on its own supply
(`make modulator-power`, first integrator and DAC1 extracted) the half-scale
run took 2.45 mW at typical and 3.22 mW at fast_hot, 2.56 and 3.39 mW with
the static clock path, and takes 2.52 and 3.37 mW with bias_gm's M2 in one
finger (4.10; runs of 2026-12-24). The fast_hot figure
is over the 3 mW that the specification sets at typical. The two integrators and the
comparator's input diodes, which carry the second integrator's output pair,
take 69% and 71% of it. What sets the output pairs' current: each integrator's state leaves as the
differential drain current of its output pair, so the pair's standing current
is the largest state current that the loop can use (range1_a and range2_a of
the loop_integrators block run, 80 uA at typical and 60 uA at slow_cold),
and integrator_ac holds the gain with the state at +-35 uA. The pair's g_m is
set by the UGF, g_m = 2 pi f_u C = 157 uS with C = 12.6 pF, so at the current
that the range needs the pair runs at about 2 per volt of g_m/I_D over both
sides, well in strong inversion, where its g_m follows the constant-gm
bias's 1/R. At fast_hot that bias runs 40% above typical (bias_gm draws 47.9
against 34.2 uA), and the pairs' current with it. A lower current needs a
smaller state swing, a scaling of the loop's states and coefficients that
this design has not made; the fast_hot figure stands as recorded.

4.7 Slow comparator decisions at low input current
--------------------------------------------------

The comparator's latch pulls its high side up with the mirrored input
current alone, so its decision time grows as that current falls. At
fast_hot a positive decision with 2 uA a side crossed VDDA/2 up to 17 ns
after STROBE, and with 1 uA a side 27 to 31 ns, after the decision register
closes at T/4 (decks outside the project with the redrawn clock_phases,
2026-12-23, 4.2). A deck outside the project with the comparator alone at
fast_hot (schematic, 2026-12-24), a small difference on each common level,
gave 24 to 27 ns at 1 uA a side, 12 ns at 2 uA, 6 ns at 5 uA, 3.8 ns at
10 uA and 1.5 ns at 40 uA: the time follows the side current. A PMOS
regenerative pair fixed the delay but made the transient stop at the STROBE
edges in half of the random decks of 4.2, so it is not landed.

Cause of the concern, and why the loop never meets it: the case of 1 uA a
side was a bench condition, not one the loop makes. The second integrator's
output pair runs at four bias units from a fixed common level, so its two
sides sum to at least twice the zero-state current, and the side that must
pull the latch up is the larger one. Its least value over the states that
the integrator holds is the zero-state current: 41.6, 29.2 and 59.0 uA at
typical, slow_cold and fast_hot (benches/loop_integrators.sp, the same deck
run outside the sign-off, 2026-12-24), and 40.1, 27.3 and 58.2 uA with
bias_gm's M2 in one finger (4.10; CI runs of commits a3cb0d5 and 000d694). A decision with a small difference
therefore has both sides near that current, and a decision with one side
near zero has the other near twice it. comparator_decisions takes decisions
from 10 uA a side. The whole-modulator sine records of 2026-12-24 agree: every
decision matched the sign of the second state at STROBE except where that
state was within 0.65 mV of zero (the comparator's offset), 2 of 2,010 at
typical and 7 of 2,010 at fast_hot (decisions read from the records'
waveforms outside the sign-off).

Fix: none to the circuit. The modulator bench now prints the least current
on the larger side (comparator_high_side_ua, from loop_integrators), and the
row comparator_least_current holds it at 10 uA or more at every corner.


4.8 State clamps (not landed)
-----------------------------

A clamp on each integrator's state was tried to shorten the overload hold
and the railed start (doc/design_review.rst V4). None is landed, because each
made the operating point of the whole modulator fail at typical.

- First integrator: two diode-connected PMOS (10/1 um) across XP and XN, each
  with its source and its own well on one state node. Second integrator: an
  NMOS (1/4 um) between XP and XN with its gate on CMS, and the CMS diode made
  one device to keep the device count. Over 1.5 times the -3 dBFS swing the
  first clamp carried 0.1 nA at typical and 3.7 nA at fast_hot, the second
  0.82 uA at typical and 3.1 uA (3.4% of the state) at slow_cold. Every row of
  integrator_ac, noise, cmfb_loop and dac_leak was met (schematic). In
  `make modulator-overload` at typical (schematic, previous clock path) the
  first decision change came 28 periods after the step and the running mean
  was back after 83, against 39 and 92 without clamps. The first state peaked
  at 0.72 V differential instead of 1.10 V, while the second still railed
  (1.60 V). The half-scale operating point failed at typical (gmin stepping,
  source stepping and the transient operating point).
- The same with the PMOS at 1/1 um, and with NMOS diodes (10/1 um, bulk on
  VSS) across the first state: with the nodeset of 4.2 the operating point
  still failed at typical (-9 and +0.37 uA) and converged at slow_cold and
  fast_hot. Each clamp alone, in either integrator, failed it at -9 uA.

A clamp outside the in-band swing also cannot bring the running mean inside
64 periods. Each volt of the first state's differential voltage holds about
16 decisions (12.6 pF against 10 uA for one period), a loop that follows the
step at once needs 62 periods to clear the overload decisions from its
64-period window, and a hard clamp at 1.5 times the -3 dBFS peak (0.28 V,
against about 0.05 V at half scale) still holds about 7 periods. The running
mean needs the state at the step within about 60 mV of its normal level,
which only a clamp inside the signal swing could give.

4.9 Third harmonic on transistors above the model
-------------------------------------------------

Symptom. With the static clock path, `make modulator-sine` (runs of
2026-12-24, -3 dBFS at 12.5 kHz, 64 + 2048 periods, first integrator and
DAC1 extracted, nominal devices) gave HD3 -76.95 and -77.31 dBc on
transistors at typical and fast_hot, against -80.55 and -85.90 dBc from the
loop model on the same input and fit, and an in-band error 12 dB above the
model's.

First cause: the record. It holds two cycles of the tone, and a 1-bit loop's
harmonics on it move by many dB with changes of a few parts in a thousand.
The loop model on those runs' block figures, with the input amplitude drawn
within 0.2% and the first UGF within 0.5% over 32 records, gave HD3 from
-101 to -78 dBc at typical (median -82.8) and from -102 to -76 at fast_hot
(median -82.8), and the in-band error spread over 20 dB (model before the
DAC bend below, run outside the sign-off through tools/loop_bench.py's
spread functions). One record on each side could not tell 3 dB, and the
-85.0 dBc of the review's record on the previous clock path did not show
that the redraw added distortion. The sine bench now prints the median and
the worst of 32 such model records beside the model's own record, and `make
modulator-sine-amplitudes` runs the transistors at four amplitudes within
0.2% of -3 dBFS for a spread of their own.

Second cause: DAC1's pulse follows the input current through its summing
node, and the model took its levels at zero input. loop_dac with the input
current handed through the first summing node and back at the integrating
node (so not integrated), at -7, 0 and +7 uA (outside the sign-off,
2026-12-24, the same in the bench now), gave a pulse that shrinks by 2.4e-4
at +-7 uA at typical (-4.91e6 per A^2; -5.21e6 at fast_hot; the same to
0.04% at reltol = 1e-4), and a current in the window of -0.35% of the input,
the same for both decisions. In band the decision follows the input, so a
pulse that shrinks with the input's square gives a third harmonic. With the
bend in the model the median of the 32 records is -78.1 and -77.4 dBc HD3
at typical and fast_hot, and HD2 -92.0 and -90.1 dBc, against the
transistors' -76.95 and -77.31 dBc and -91.1 and -91.8 dBc. The square term
alone gives the same HD3, and the first integrator's bend and losses
(datasheet section 6) move the median by under 1 dB.

Within DAC1 the mechanism is not separated in a run. Each switched source
has a node between its cascode and its two switches, and when its summing
switch closes, that node takes the summing node's level; the summing node
steps with the DAC current at each window edge by an amount set by the
g_m of its common-gate device, which the input current moves. The DUMP
replica holds the zero-input level only.

Fix. The model takes DAC1's bend from three loop_dac runs (tools/loop_bench.py,
dac_bend): its pulse over the zero-state current scales by 1 + k1 u + k2 u^2
and a current follow u adds to it, where u is the input; the zero state's own
change with the input stays in loss1. The sine and SNDR benches take the
bend, and the DC bench takes the DAC levels at its own input. The SNDR rows
therefore fall by about 2 dB (datasheet section 5), and the stretch row is
now missed at every corner. A circuit that moves less charge on the switched
nodes, or a summing node that steps less with the input, belongs with the
redrawing of DAC1 and the first integrator and is not done here.

The earlier candidate, the decision register meeting COMP at the STROBE
rise, is not the cause: in the records every decision matched the sign of
the second state at STROBE except within 0.65 mV of zero (4.7). A trial of a
second transmission gate ahead of the register (outside the records) had
been too short to fit.

4.10 Second integrator's UGF over its limit with fast transistors at -40 C
--------------------------------------------------------------------------

Symptom. integrator_ac at the crossings of ff transistors and bcs passives at
-40 C (runs of 2026-12-24, commit 929f96e, first integrator and DAC1
extracted) gave integrator 2 a UGF of 2.584 MHz with VDDA at 3.6 V and
2.552 MHz at 3.0 V, over the 2.546 MHz limit; integrator 1 gave 2.497 and
2.485 MHz. The crossing runs had paired fast transistors only with 85 C, so
the crossing with the highest g_m/C had never run.

Cause. The constant-gm bias does not hold gm(M1) R against temperature. As
the temperature rises the bias current rises (about 8.4 to 12.3 uA from -40
to 85 C at typical) and gm(M1) R falls. bias_gm alone with typical passives
at 3.3 V (a deck outside the sign-off) lost 7.8% of gm(M1) from -40 to 85 C
at each of tt, ss and ff, 2.1% of it from rppd's temperature coefficient, and
gm(M1) moved 10.5% over the nine process and temperature points. Integrator
1 held because its output pair and sense devices are 3 um fingers, which in
the kit's model gain g_m against the 1.5 um unit as the temperature rises:
its output pair ran at 3.97 to 4.10 times gm(M1) from -40 to 85 C, while
integrator 2's four unit fingers ran at 4.01 to 4.03 and tracked the bias.

Fix. M2 of bias_gm is one 6 um finger instead of four 1.5 um unit fingers,
with the same K = 4 and gate area. At equal current density the kit's
narrow-width shift puts the 6 um finger's threshold about 11 mV over the
1.5 um finger's at -40 C, 2 mV at 27 C and 4 mV under at 85 C (two devices
alone, typical, outside the sign-off). That offset takes from I R at the
cold end, and gm(M1) now falls 4.4% from -40 to 85 C at each of tt, ss and
ff and moves 7.0% over the nine points. R1, the device count and every drawn
cell are unchanged. `make crossings` (2026-12-24, commit 8d3f77d) gives
integrator 2 2.481 and 2.455 MHz at the fast-cold crossings and 1.561 MHz at
ss, wcs, 85 C, 3.0 V, the low end of the window, and integrator 1 2.399,
2.390 and 1.571 MHz; every row held at every crossing. The typical UGFs moved
from 1.976 and 1.992 MHz to 1.937 and 1.953 MHz. The cold bias current is lower too, so at
slow_cold the output range of loop_integrators (on its 20 uA grid) fell
from 60 to 40 uA and the model's peak SNDR moved from -3 to -4 dBFS (77.42
against 77.55 dB); no row holds the range. In the CI run of commit 000d694
the slow_cold peak was again at -3 dBFS (77.52 dB).

The fix leans on the kit's narrow-width threshold shift and its temperature
dependence. The kit gives it alike at tt, ss and ff; a mismatch draw of M2
moves it as before, since the gate area is the same. The switched-capacitor
bias of the plan remains the way to take R and C out of g_m/C; it needs more
devices than the budget leaves (248 of 250) and a clock in every AC bench, so
it is not used.
