=====================================================
abi_rzsigmadelta current-input sigma-delta modulator
=====================================================

1. Description
==============

abi_rzsigmadelta is the sensor-input converter of a microcontroller on IHP
SG13G2. It is a second-order continuous-time current-mode sigma-delta
modulator with delayed return-to-zero (RZ) feedback, sampled at 12.8 MHz for a
50 kHz band (oversampling ratio 128). The analog core runs from a 3.3 V supply
on sg13_hv devices. CK4, BS and CKS are in the 1.2 V core domain, where a
sinc-cubed decimator by 128 (sg13g2_stdcell) turns the bitstream into 23-bit
words at 100 kHz.

Two current-mode integrators take their inputs at low-impedance summing nodes,
the sources of common-gate devices, and integrate on their own nodes. A latched
current comparator decides once a period, and two RZ DACs feed the decision
back. Each DAC pulse is off for the first quarter of the period and on for the
last three quarters, which gives the feedback coefficients a2 = -4/3 into the
first integrator and a1 = -13/6 into the second ("A Current-Mode
Continuous-Time Sigma-Delta Modulator with Delayed Return-to-Zero Feedback",
section II, eq. 9). With these coefficients the loop samples exactly as the
discrete-time loop with noise transfer (1 - z^-1)^2 ("Systematic Approach for
Discrete-Time to Continuous-Time Transformation of Sigma-Delta Modulators",
section III).

Every current that meets at a summing node (both DACs and the summing-node
sources and sinks) is set by IREF, so the full scale follows IREF and not the
process. A constant-gm bias sets only the output pairs of the integrators, so
their unity-gain frequency follows 1/(R C) over the corners.

::

     IREF 10 uA --> [rz_dac1, a2 = -4/3] --VPD--> [bias_ref]    [rz_dac2, a1 = -13/6]
                          |                                            |
     INP, INN --> (summing node) [integrator] --> (summing node) [integrator2] --> [comparator]
                          ^                                            ^                 |
                          +------------ U, UB, V, VB (window, q) ------+-----------------+
     CK4 (1.2 V) --> [level_up] --> [clock_phases] --> STROBE, window, q
     q, CKS -------> [level_down] x 2 --> BS, CKS (1.2 V)       [bias_gm] --> every block
                                              |
                                    BS, CKS --> [sinc3_decimator] --> data[22:0], valid

2. Ports
========

The modulator (netlist/modulator.spice) and the decimator
(rtl/sinc3_decimator.sv) have the ports listed below.

============ ========== ======== ==============================================================
Port         Direction  Domain   Function
============ ========== ======== ==============================================================
INP, INN     input      VDDA     differential input current I(INP) - I(INN), 10 uA full scale;
                                 +5 uA is 2.5 uA into INP and 2.5 uA out of INN
IREF         input      VDDA     10 uA reference current sunk by the IP
CK4          input      VDDD     51.2 MHz clock, four times the sample rate
BS           output     VDDD     bitstream, 1 when DAC1 sinks from the INP summing node
CKS          output     VDDD     12.8 MHz sample clock, BS is stable at its rising edge
VDDA         supply              3.3 V analog supply
VDDD         supply              1.2 V interface supply
VSS          supply              common ground
clk          input      core     decimator clock, connected to CKS
rst_n        input      core     decimator reset, asynchronous, active low, clears every register
bs           input      core     bitstream, connected to BS
data[22:0]   output     core     signed output word, +2^21 at full scale
valid        output     core     one-clock strobe with each word, 100 kHz
============ ========== ======== ==============================================================

The bitstream's mean is mean(2 BS - 1), so +5 uA reads +0.5. A word of the
decimator is 2^21 times the mean of the input bits over its sinc-cubed window.

3. Timing
=========

clock_phases counts CK4 rising edges into four quarters Q0 to Q3 of each
period T = 78.125 ns. The events of one period are listed below.

========== ============== ====================================================
Time       CK4 edge       Event
========== ============== ====================================================
0          rising, Q0     the comparator latches the second integrator's output,
                          and the decision register opens
T/4        rising, Q1     the register holds the decision (q, BS), the RZ window
                          opens and each DAC steers by q
T/2        rising, Q2     the comparator returns to reset and CKS rises
T          rising, Q0     the RZ window closes
========== ============== ====================================================

The window opens and closes on rising CK4 edges only, so its width does not
depend on the CK4 duty cycle. level_up lifts CK4 to VDDA with a current
mirror and holds no latch. The counter and the decision register are static
CMOS: each stored node is written through a transmission gate and held by a
clocked inverter that is off while the gate writes. The register follows the
comparator through Q0 and holds q from T/4 to the next period. Each DAC
source steers between two PMOS switches driven by a complementary pair (U and
UB, V and VB). Taken where the switches turn (about 1.1 V, from a replica of
the summing node), each line of a pair rises only after its complement has
fallen. The falling line leads by at least +0.168, +0.208 and +0.144 ns at
typical, slow_cold and fast_hot, so a source always has a switch on
(clock_path, schematic, the clean-clone CI run of 2026-12-25, commit 000d694;
doc/failures.rst 4.1 and 4.2).

The comparator's latch pulls its high side up with its input current alone,
so its decision time follows that current: 1.5 ns at 40 uA a side, 3.8 ns at
10 uA and 24 ns at 1 uA at fast_hot (the comparator alone, outside the
sign-off, schematic, 2026-12-24; doc/failures.rst 4.7). The side that pulls
up is the larger side of the second integrator's output pair, which never
falls under the pair's zero-state current: 40.1, 27.3 and 58.2 uA at
typical, slow_cold and fast_hot (comparator_least_current, held at 10 uA or
more, where comparator_decisions starts; modulator bench, the clean-clone CI
run of 2026-12-25, commit 000d694).

The decimator takes BS at the rising edge of CKS. After reset is released,
valid is high for one clock after every 128th CKS edge, and the first word
(two clocks after reset) is zero.

4. Conditions of use
====================

The user must provide the conditions below. The benches apply them at their
limits (10 MOhm and 2 pF on each input pin, 1 GOhm and 2 pF at IREF, 200 ps
CK4 edges through 100 Ohm), and the figures of section 5 hold under them.

=============================== ============================================== ===========================
Condition                       Value                                          Note
=============================== ============================================== ===========================
VDDA                            3.0 to 3.6 V
VDDD                            1.08 to 1.32 V
Temperature                     -40 to 85 C
IREF                            10 uA, 1 GOhm or more, 2 pF or less            sets the full scale
Input source                    10 MOhm or more and 0 to 2 pF per pin          input common mode under 1 uA
CK4                             51.2 MHz, edges of 200 ps, 100 Ohm source      duty cycle free
CK4 jitter                      50 ps rms or less                see below
BS, CKS load                    one standard-cell input each
=============================== ============================================== ===========================

A common-mode current into both input pins moves the first integrator's g_m,
so the source should keep it well under 1 uA.

CK4 jitter moves both edges of every DAC pulse. The allowed jitter comes from
the loop model at fast_hot with the block figures and noise estimate of that
corner (`make model-long`, run of 2026-12-22), with seeded, independent
Gaussian jitter on the rising and the falling edge of every pulse, at the
peak-SNDR amplitude, one record of 2^20 periods for each jitter. The
table below gives the model's peak SNDR against the rms jitter of each edge.
At 50 ps rms the peak SNDR keeps 1.9 dB above the 70 dB that the
specification requires.

=============== =========
Jitter (rms)    SNDR (dB)
=============== =========
0 ps            77.4
5 ps            77.4
10 ps           77.1
20 ps           75.8
30 ps           74.5
50 ps           72.0
100 ps          67.1
=============== =========

5. Electrical characteristics
=============================

The table below gives each figure as min, typ and max over the three corners:
typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and
fast_hot (ff, 3.6 V, 85 C, bcs passives), with VDDD at 1.2, 1.08 and 1.32 V.
"Extracted" means that the first integrator and DAC1 are simulated from their
Magic extraction and the other blocks from their schematics. Each figure names
the bench that made it; every figure of the table comes from the clean-clone
CI run of 2026-12-25 (commit 000d694), with the model taking DAC1's bend
(section 6).

bias_gm's M2 has been one 6 um finger since commit 8d3f77d (doc/failures.rst
4.10), which lowered the typical UGFs by about 2% and the typical bias
current by about 4%. The records of `make model-long`, `make modulator-sine`,
`make modulator-sine-amplitudes`, `make modulator-mismatch-16`, `make
dac-residual-200` and `make integrator-ac-0pf` were made before that commit
and were not run again. The records of `make modulator-power`, `make
modulator-overload`, `make modulator-dc-sweep` and `make modulator-start-8u`
were made at that commit, before the drawn cells' Metal1 and tap repair of
commit 000d694 (doc/failures.rst 2.8), which added 2.3 fF from CMS to VSS in
the extracted first integrator, moved its other capacitances by under 0.1%
and left DAC1's extracted netlist unchanged; they were not run again.

======================================= ======== ======== ======== ============ ========= ===============
Characteristic                          Min      Typ      Max      Limit        Source    Bench
======================================= ======== ======== ======== ============ ========= ===============
Peak SNDR, 61 Hz to 50 kHz (dB)         76.33    77.15    77.52    70 min       model     model_sndr
Amplitude at peak SNDR (dBFS)           -4       -4       -3                    model     model_sndr
Power, VDDA and VDDD (mW)               1.90     2.52     3.36     3 (typical)  extracted modulator
Bitstream mean error at +5 uA (% FS)    0.52     0.52     0.52     2 / 3        extracted modulator
Model against transistors (% FS)        0.00     0.00     0.00     1.5          extracted modulator
Input noise, 20 Hz to 50 kHz (nA rms)   0.477    0.513    0.535    0.7          extracted noise
Integrator 1 UGF (MHz)                  1.586    1.937    2.363    1.528-2.546  extracted integrator_ac
Integrator 2 UGF (MHz)                  1.623    1.953    2.379    1.528-2.546  extracted integrator_ac
Integrator 1 DC gain, worst (dB)        67.8     70.9     73.0     50 min       extracted integrator_ac
Integrator 2 DC gain, worst (dB)        56.1     58.9     61.0     50 min       extracted integrator_ac
Feedback coefficient a2                 -1.33984 -1.33866 -1.33822 -4/3 +-1%    extracted model_coefficients
Feedback coefficient a1                 -2.19924 -2.17906 -2.14418 -13/6 +-3%   extracted model_coefficients
Periods to the first decision change    40       41       44       48           extracted modulator
======================================= ======== ======== ======== ============ ========= ===============

At every corner the peak SNDR carries the third harmonic of DAC1's pulse,
which shrinks with the square of the input current through its summing node
(section 6 and the distortion records of section 5; doc/failures.rst 4.9);
without that bend the model gave 79.50, 80.00 and 77.36 dB in the CI run of
2026-12-24 (commit a0d5378). It is lowest at fast_hot, where the integrator
gains are also 16% and 17% above 1/(2 pi T) and the quantization noise rises from
about -4 dBFS (doc/failures.rst 3.5). With this figure and the typical power, the Schreier figure of merit, peak SNDR +
10 log10(50 kHz / power), is 76.33 + 72.98 = 149.3 dB.

The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis and its devices are silent in transient. The noise bench runs
the first integrator with DAC1 in its zero state and in a pulse state and
weights the two noise powers 1/4 and 3/4. The loop model injects a seeded
noise sequence shaped to the same weighted density, so its SNDR includes this
estimate and no other noise. Each amplitude's SNDR in model_sndr comes from
one record of 2^20 periods, so that its noise bins start at 61 Hz, above the
window's DC bins; the part of the .noise estimate under 61 Hz, 0.12 dB of the
in-band noise at fast_hot, is left out.

Power by block
--------------

The table below gives the mean supply current of each block over 6 to 12 us
of the half-scale (+5 uA) run, with every block on a supply source of its own
(`make modulator-power`, runs of 2026-12-24 at commit 8d3f77d, first
integrator and DAC1 extracted). IREF's 10 uA comes from the user's reference
and is not counted. The bench fails unless the blocks' currents add up to the
supply currents within 1%.

=============================== ========== ========== ==========
Block, supply (uA)              typical    slow_cold  fast_hot
=============================== ========== ========== ==========
integrator, VDDA                226.50     177.80     293.66
integrator2, VDDA               186.18     170.92     205.66
comparator, VDDA                114.23     77.67      165.70
rz_dac2, VDDA                   71.86      70.51      72.63
rz_dac1, VDDA                   59.50      58.38      60.16
level_up, VDDA / VDDD           38.51/0.17 25.60/0.12 52.96/0.28
bias_gm, VDDA                   34.24      24.64      47.87
clock_phases, VDDA              25.28      21.35      29.78
bias_ref, VDDA                  6.68       6.57       6.74
level_down x 2, VDDD            0.63       0.52       0.76
Total VDDA                      762.98     633.44     935.15
Total VDDD                      0.80       0.64       1.04
Power (mW)                      2.519      1.901      3.368
=============================== ========== ========== ==========

level_up's mirror conducts while CK4 is low, which costs about 0.1 mW at
typical against the latch it replaced (doc/failures.rst 4.2).

The comparator's current is that of the second integrator's output pair,
which flows through the comparator's input diodes. The specification bounds
power at the typical corner (3 mW); at fast_hot (ff, 3.6 V, 85 C) the
modulator takes 3.37 mW, over that figure. The two integrators and the
comparator take 71% of it (69% at typical) and grow with the constant-gm
bias, which runs 40% above typical there (bias_gm); doc/failures.rst 4.6 says
what sets the output pairs' current.

Distortion
----------

The whole transistor modulator and the loop model, with the same corner's
block figures, were run on a -3 dBFS sine at 12.5 kHz over 64 + 2048 periods
(`make modulator-sine`, runs of 2026-12-24, first integrator and DAC1
extracted, nominal devices, the model with DAC1's bend of section 6). Both
bitstreams are reduced by one weighted sine fit (tools/sine_fit.py). The
record holds two cycles of the sine, and a 1-bit loop's harmonics on it move
by many dB when the amplitude or a UGF moves by a few parts in a thousand.
So the bench also runs the model on 32 records with the amplitude drawn
within 0.2% and the first UGF within 0.5%, and gives their median and worst,
and `make modulator-sine-amplitudes` runs the transistors at 0.1% and 0.2%
under and over -3 dBFS (runs of 2026-12-24, whose own model columns came
from the model before it took DAC1's bend and are not used here).

============================================ =============== ===============
Figure                                       typical         fast_hot
============================================ =============== ===============
HD2 (dBc), transistors at -3 dBFS            -91.14          -91.76
HD2, transistors, median of 5 amplitudes     -96.09          -91.76
HD2, model at -3 dBFS                        -90.26          -89.95
HD2, model, median / worst of 32             -92.04 / -85.57 -90.11 / -82.39
HD3 (dBc), transistors at -3 dBFS            -76.95          -77.31
HD3, transistors, median of 5 amplitudes     -80.18          -77.31
HD3, model at -3 dBFS                        -75.43          -75.74
HD3, model, median / worst of 32             -78.12 / -75.35 -77.37 / -72.24
In-band error (dBFS), transistors at -3 dBFS -82.94          -82.76
In-band error, transistors, median of 5      -93.22          -82.76
In-band error, model at -3 dBFS              -95.14          -89.90
In-band error, model, median / worst of 32   -90.08 / -85.71 -86.16 / -80.01
============================================ =============== ===============

The transistors' harmonics lie within the model's spread. Their HD3 medians
lie 2.1 and 0.1 dB under the model's at typical and fast_hot, and their HD2
medians 4.1 and 1.7 dB under it; their in-band error median is 3.1 dB under
the model's at typical and 3.4 dB over it at fast_hot, inside its worst. The
third harmonic comes from DAC1's pulse, which shrinks with the square of the
input current through the first summing node (section 6, doc/failures.rst
4.9); the model before it took that bend gave a median HD3 of -82.8 dBc at
both corners. Over the five transistor amplitudes HD3 lies between -87.47 and
-76.95 dBc at typical and between -89.34 and -73.60 dBc at fast_hot. The
transistor runs carry no device noise, so their in-band error is
quantization and distortion alone.

6. Loop model
=============

The real-number model (model/) is written as the loop's equations: two
integrators as g_m/C with their leak, output range and input offset, both DACs
as delayed-RZ pulses with their measured charge and zero-interval current, the
comparator with its offset, and the window timing. It is stepped at T/16 and
integrates each step exactly, splitting it at any pulse edge. With ideal
blocks, driven open loop, it gives the discrete-time loop's quantizer input at
every sampling instant. The test (tests/model_loop.test) holds it within 1e-9
of full scale, and the error seen is about 1e-13.

Each model bench runs its own block simulations at its corner through the
sign-off header and netlists (tools/loop_bench.py): the integrators' gain,
UGF, offset and range (benches/loop_integrators.sp), the charge per period of
both DACs with the real IREF source and clock path (benches/loop_dac.sp), the
comparator offset (benches/loop_comparator.sp) and the noise density
(benches/noise.sp). A short bench, model_coefficients, runs the DAC transient
alone and gives the two feedback coefficients from it. The block figures of
each corner are listed below.

======================================== ========= ========= =========
Block figure                             typical   slow_cold fast_hot
======================================== ========= ========= =========
Integrator 1 UGF (MHz)                   1.937     1.586     2.363
Integrator 2 UGF (MHz)                   1.970     1.625     2.409
Integrator 1 DC gain (dB)                72.7      71.4      74.0
Integrator 2 DC gain (dB)                60.8      59.6      62.3
Output range, integrator 1 / 2 (uA)      80 / 80   40 / 40   100 / 100
DAC1 pulse, decision 1 / 0 (uA)          -13.346   -13.333   -13.352
                                         / 13.351  / 13.336  / 13.358
DAC2 pulse, decision 1 / 0 (uA)          -21.728   -21.341   -21.947
                                         / 21.728  / 21.338  / 21.949
Window opening after STROBE (ns)         19.47     19.44     19.49
Window width (ns)                        58.76     58.87     58.71
Input noise, weighted (nA rms)           0.513     0.477     0.535
======================================== ========= ========= =========

The output range is the largest set point on a 20 uA grid at which the
bench's servo still holds the output and the gain from the last point stays
above 20 dB. The comparator offset is found on a ramp in steps of 0.25 uA and
reads one half step (0.125 uA) without mismatch. The window width, taken on
the DAC currents, is 3T/4 (58.59 ns) to 0.3 ns at every corner, because it
runs from one rising CK4 edge to another. The figures are those of the
model_sndr runs of 2026-12-24 at commit 8d3f77d.

The model also takes the integrators' large-signal transfer from two sweeps
of loop_integrators. The first integrator's output current y1 against its
state x1 (the output pair's differential current against the integrating
node's differential voltage, with the common-mode feedback working, scaled
by the slope through zero) is fitted as y1 = x1 + k2 x1^2 + k3 x1^3 within its
output range. The current that each summing node loses to the source, the
DACs and the cascode is fitted as k1 h + k2 h^2 + k3 h^3 against the current h
pushed through it, up to 24 uA (first node) and 64 uA (second node), because
the first node's cascode cuts off near 30 uA. The second integrator's bend is
left out, because the comparator reads only its sign. The fitted figures are
listed below (model_sndr runs of 2026-12-24 at commit 8d3f77d, first
integrator and DAC1 extracted).

======================================== ========= ========= =========
Transfer figure                          typical   slow_cold fast_hot
======================================== ========= ========= =========
Integrator 1 bend k2 (1/A)               -9.5e-9   0.23      -6.4e-7
Integrator 1 bend k3 (1/A^2)             -2.30e7   -5.37e7   -1.15e7
Summing node 1 loss k1                   4.63e-4   4.38e-4   4.97e-4
Summing node 1 loss k3 (1/A^2)           1.90e5    1.81e5    2.04e5
Summing node 2 loss k1                   3.24e-4   3.77e-4   3.03e-4
Summing node 2 loss k3 (1/A^2)           1.43e4    1.57e4    1.38e4
======================================== ========= ========= =========

The static transfer is odd to six digits, so it gives no second harmonic,
and at -3 dBFS its third harmonic lies near -100 dBc. At fast_hot the first
integrator's output is 0.97% compressed at the 29 uA state of -3 dBFS.

DAC1's pulse also follows the input current u through the first summing
node. Three DAC transients (benches/loop_dac.sp) hand -7, 0 and +7 uA
through that node and back at the integrating node, so that it is not
integrated, and the model takes the pulse over the zero-state current as
pulse (1 + k1 u + k2 u^2) + f u, exact through the three runs for k1 and k2
and a least-squares fit for f. The zero state's own change with u is the
summing node's loss above. The SNDR and sine benches take the bend; the DC
bench takes the DAC levels at its own input instead, and model_coefficients
at zero input. The fitted figures are listed below (model_sndr runs of
2026-12-24 at commit 8d3f77d, first integrator and DAC1 extracted).

======================================== ========= ========= =========
DAC1 bend figure                         typical   slow_cold fast_hot
======================================== ========= ========= =========
k1 (1/A)                                 5.64      8.95      4.75
k2 (1/A^2)                               -4.83e6   -4.76e6   -5.14e6
f, current that follows the input        -3.51e-3  -3.75e-3  -3.43e-3
Square term k2 u^2 at 7 uA               -2.37e-4  -2.33e-4  -2.52e-4
======================================== ========= ========= =========

The square term is what gives the third harmonic: in band the decision
follows the input, so a pulse that shrinks with u^2 leaves an error in u^3
(doc/failures.rst 4.9). At -3 dBFS it costs about 2 dB of peak SNDR.

The modulator bench starts the model from the transistors' integrator states
at the decision of period 64 and runs it over the same 384 periods at the same
+5 uA input. The figure below shows both states at each decision for the first
96 of those periods (typical, extracted).

.. image:: plots/model_states.png

The spectrum at the peak amplitude and the SNDR against amplitude come from
`make model-long` at fast_hot, the corner with the lowest peak SNDR, with
2^21 and 2^20 periods. The spectrum uses a 4-term Blackman-Harris window
(sidelobes at -92 dB), and the signal is taken from the nine bins of its main
lobe.

.. image:: plots/spectrum.png

.. image:: plots/sndr_amplitude.png

The long records at fast_hot are listed below (run of 2026-12-22, model
with the block figures and noise estimate of fast_hot). They and the two
plots above were made before the model took DAC1's bend and have not been run
again; with the bend, model_sndr gives 76.33 dB peak at -3 dBFS at fast_hot
(section 5).

=============================================== ===========================
Record                                          Result
=============================================== ===========================
SNDR against amplitude, 2^20 periods            77.4 dB peak at -3 dBFS
Spectrum at -3 dBFS, 2^21 periods               77.2 dB SNDR, noise from 31 Hz
DC transfer, -0.9 to +0.9 FS, 37 points         gain +0.27%, largest departure
                                                from a straight line 0.002% FS
=============================================== ===========================

The gain error follows from the DAC1 pulse, 0.28% under 4/3 of IREF at
fast_hot, and is common to every input, so it sets the full scale and adds no
distortion.

7. Integrators
==============

Both integrators use the same leaf design and are measured with their bench
source and their next stage attached. The figure shows the current gain and
phase of both at typical (model_sndr block run, extracted first integrator).

.. image:: plots/integrator_gain.png

8. Overload and recovery
========================

The states of both integrators clip at their output range (80 uA at
typical, 60 uA at slow_cold, loop_integrators block run). The model clips
each state at its measured range. Its DC transfer stays within 0.002% of full
scale of a straight line up to 0.9 of full scale (section 6), and its SNDR
falls from 75.4 dB at -1 dBFS to 62.8 dB at -0.5 dBFS at fast_hot, which
marks the onset of overload.

The operating point holds each DAC in one state, so the loop starts with
both integrators railed, the state that an overload leaves. The whole
modulator's operating point starts from the counter in Q2 with q = 0, the
worst start for a positive input. The periods from that point to the first
decision change are listed below (`make modulator-dc-sweep` and the modulator
bench, runs of 2026-12-24 at commit 8d3f77d, first integrator and DAC1
extracted). The bias settles within 8.6 us of power-up (bias_startup), and
the decimator's first word clear of the start comes 384 periods (30 us)
after the first decision change, so at +0.9 of full scale the first valid
word comes about 50 us after power-up.

============================= ======= ======= ======= ======= ======= =======
Input (of full scale)         -0.9    -0.47   +0.037  +0.5    +0.63   +0.9
============================= ======= ======= ======= ======= ======= =======
typical                       13      39      24      41      52      145
slow_cold                     14      18      26      44      55      153
fast_hot                      13      16      24      40      51      143
============================= ======= ======= ======= ======= ======= =======

The +0.5 column is the loop_start row of the clean-clone CI run of 2026-12-25
(commit 000d694). Beyond about +0.6 of full
scale the start outlasts the 64 settling periods of the DC rows. At +0.9 the
mean still reads within 1.15% of full scale. At -0.47 of full scale the
typical operating point put both states on their negative rail, where the
other corners' put them on the positive one, so that start took 39 periods.

Recovery from an input held beyond full scale was simulated on transistors
(`make modulator-overload`, runs of 2026-12-24 at commit 8d3f77d, first
integrator and DAC1 extracted). The input is held at 1.5 of full scale for 64
periods and then stepped to half scale. The bitstream holds 1 for 39, 41 and
38 periods after the step at typical, slow_cold and fast_hot, and the running
mean of the last 64 decisions comes back within 2% of full scale of 0.5 after
92, 94 and 93 periods. A loop that followed the step at once would take 62
for the running mean alone. In overload the first integrator's state reaches
1.10 V differential against a normal swing of -0.03 to +0.15 V (typical),
and its unwinding sets the hold. Clamps on the states were tried and are not
in the design, because each made the operating point fail (doc/failures.rst
4.8).

9. Matching
===========

The offset and the DAC1 residual are untrimmed. The modulator offset is the
model's bitstream mean at zero input, with the DAC1 levels and residual, the
first integrator's input offset and the comparator offset of each mismatch
sample (model_offset, 30 samples at typical). The DAC1 residual is the
differential current of DAC1 in its zero state (dac_residual). Both are given
below as mean plus and minus 3 sigma: the 30-sample rows from the clean-clone
CI run of 2026-12-25 (commit 000d694), the 200-sample row from `make
dac-residual-200` (extracted), made before commit 8d3f77d (section 5).

=============================================== ========= ========= ==========
Figure                                          Mean -3s  Mean +3s  Limit
=============================================== ========= ========= ==========
Modulator offset, 30 samples (% FS)             -0.587    +0.612    +-1
DAC1 zero-state residual, 30 samples (% Iref1)  -0.302    +0.348    +-0.5
DAC1 zero-state residual, 200 samples (% Iref1) -0.302    +0.321    +-0.5
=============================================== ========= ========= ==========

The first integrator's input offset has a sigma of 19 nA and the DAC1
residual one of 0.11% of Iref1 (7 nA in its quarter of each period) in the
30-sample run. The comparator's offset (sigma about 2.6 uA) is divided by the
gain of both integrators ahead of it and moves the bitstream mean by nothing
that the model resolves.

The distribution of the DAC1 residual over 200 samples at typical
(`make dac-residual-200`, extracted) is shown below.

.. image:: plots/dac1_residual.png

10. Layout
==========

The first integrator and DAC1 with its mirrors, whose matching sets the
offset, the residual and the noise, are drawn in Magic from the kit's device
generators. Both pass DRC and LVS (signoff/rz_dac1.toml,
signoff/integrator.toml). Both also keep M1.e's 0.22 um beside every Metal1
line wider than 0.3 um within one shape, and every part of their N+ diffusion
within 20 um of a substrate tie (LU.b). The kit's deck, as sign-off runs it,
passed an earlier layout that broke both, so these were read from the GDS on
2026-12-25 with a KLayout script outside the project, not in CI. Every other
block is a schematic.

============ =========== ======================================================
Cell         Area        Matching
============ =========== ======================================================
rz_dac1      80,143 um2  the switched NMOS sources and the IREF stack on one
                         common-centroid grid of unit stacks with dummies and a
                         guard ring
integrator   52,010 um2  halves mirrored about one axis, stacks in A B B A
                         order, each capacitor as four cross-coupled MIM units
============ =========== ======================================================

.. image:: plots/rz_dac1.png

.. image:: plots/integrator.png

11. Decimator
=============

The decimator is a third-order CIC filter by 128 (three integrators at the
bit rate, three combs at the word rate) with 23-bit registers. Its gain is
128^3 = 2^21, and an input of all ones gives exactly +2^21. Its testbench
(tb/) compares every word with a direct convolution of the input with the
sinc-cubed impulse response, for the bitstreams in tests/cases/ (one written
by the loop model), and checks that no output bit is unknown after reset.
The kit's stock OpenROAD flow (flow/, `tclsh flow/run_flow.tcl`) places and
routes it on sg13g2_stdcell, and OpenSTA times the routed design at the slow
and the fast corner with a 5% derate.

The results of the decimator's bench (decimator_bench) and flow
(decimator_flow) are listed below, from `signoff sim` runs of 2026-12-22.

=============================================== ===========
Figure                                          Value
=============================================== ===========
Words compared with the reference               194
Failures, unknown output bits after reset       0, 0
Route violations                                0
Setup slack, slow / fast, 5% derate (ns)        58.56 / 60.73
Hold slack, slow / fast, 5% derate (ns)         0.416 / 0.176
Core area (um2)                                 57,497
Cells, of which flip-flops                      1,586, 169
=============================================== ===========

.. image:: plots/decimator.png

The words carry the band with the sinc-cubed droop of the decimator. They
are flat within 0.1 dB up to 4.8 kHz and within 1 dB up to 15.2 kHz, and the
loss reaches 3 dB at 26.2 kHz. Every input within 50 kHz of a multiple of the
100 kHz word rate folds onto the band. The alias rejection of a band from 0
to B is the least loss against DC over all frequencies up to 6.4 MHz that lie
within B of a multiple of 100 kHz. For the whole 50 kHz band the worst case
is the band edge, which folds onto itself, so the rejection is also given for
bands of 20 kHz and 10 kHz.

The figures are taken from the RTL's own impulse response under Icarus
(`make decimator-response`, run of 2026-12-23, run folder
build/decimator_response). Its testbench (tb/decimator_impulse_tb.sv) runs
two decimators side by side, one on a bitstream of zeros and one with 128
single bits set to one, 513 bits apart so that each lands on another word
phase. The word differences give all 382 taps at the bit rate, and the run
fails unless they equal the closed-form sinc-cubed taps exactly. The response
is listed below, as loss against DC.

=============================================== ==================
Figure                                          Value
=============================================== ==================
Droop at 10 kHz (dB)                            0.43
Droop at 20 kHz (dB)                            1.74
Droop at 50 kHz (dB)                            11.77
Alias rejection, 0 to 50 kHz band (dB)          11.77 at 50 kHz
Alias rejection, 0 to 20 kHz band (dB)          37.86 at 80 kHz
Alias rejection, 0 to 10 kHz band (dB)          57.68 at 90 kHz
=============================================== ==================

.. image:: plots/decimator_response.png
