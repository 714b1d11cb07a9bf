# abi_rzsigmadelta

abi_rzsigmadelta is the sensor-input converter of a microcontroller on IHP SG13G2. It is a second-order continuous-time current-mode sigma-delta modulator with delayed return-to-zero feedback. It samples at 12.8 MHz for a 50 kHz band (oversampling ratio 128), runs from a 3.3 V analog supply on sg13_hv devices, and takes its clock and delivers its bitstream in the 1.2 V core domain. A sinc-cubed decimator by 128 in SystemVerilog on sg13g2_stdcell turns the bitstream into 23-bit words at 100 kHz. The datasheet is doc/datasheet.rst.

Two current-mode integrators take their inputs at low-impedance summing nodes, the sources of common-gate devices, and integrate on their own nodes. A latched current comparator decides once a period, and two return-to-zero DACs feed the decision back. Each DAC pulse is off for the first quarter of the period and on for the last three quarters, which gives the coefficients -4/3 into the first integrator and -13/6 into the second ("A Current-Mode Continuous-Time Sigma-Delta Modulator with Delayed Return-to-Zero Feedback", section II, eq. 9).

Two bias systems feed the core. Everything that carries signal current at a summing node (both DACs and the summing-node sources and sinks of both integrators) is set by IREF, which does not move with process or temperature. The constant-gm bias sets only the integrators' output pairs, through the reference of their common-mode feedback, so g_m/C follows 1/(R C) at every corner.

```
               IREF 10 uA --> [rz_dac1, 6.67 uA] --VPD--> [bias_ref] --> IB1 15 uA, IB2 20 uA
                                   |                                 [rz_dac2, 10.83 uA]
                                   |                                        |
  INP, INN --> (summing node) [integrator] --> (summing node) [integrator2] --> [comparator]
                                   ^                                        ^         |
                                   +----------- U, UB, V, VB ---------------+---------+
  CK4 (1.2 V) --> [level_up] --> [clock_phases] --> STROBE, window, q
  q, CKS ------> [level_down] x 2 --> BS, CKS (1.2 V)     [bias_gm] --> VCG (CMFB reference, common gates)
```

The first integrator (integrator) and the first DAC with its mirrors (rz_dac1) are drawn in Magic. Every other block is an xschem schematic.

## 1. Results

The table below gives every binding row at the three corners. Every figure comes from the clean-clone `.ci/run` of 2026-12-25 (commit 000d694), through the bench named in the last column. In every run marked "extracted" the drawn cells are simulated from their Magic extraction (parallel units merged, every capacitance kept) and the other blocks from their schematics. Rows marked "model" come from the real-number loop model (model/), fed with block figures that its bench simulates at the same corner, extracted where the cells are drawn, and with a seeded noise sequence shaped to the .noise estimate.

| row | limit | typical | slow_cold | fast_hot | source | bench |
|---|---|---|---|---|---|---|
| DC mean error at +5 uA, 384 periods | 2% FS (typical), 3% FS | 0.52 | 0.52 | 0.52 | extracted | modulator |
| model bitstream mean against the transistors', same 384 periods | 1.5% FS | 0.00 | 0.00 | 0.00 | model and extracted | modulator |
| peak SNDR with the noise estimate, noise bins from 61 Hz to 50 kHz | 70 dB min (stretch 78 dB) | 77.15 | 77.52 | 76.33 | model | model_sndr |
| modulator offset, mean +- 3 sigma, 30 samples | +-1% FS | -0.587 / +0.612 | - | - | model | model_offset |
| power, VDDA and VDDD | 3 mW (typical) | 2.52 | 1.90 | 3.36 | extracted | modulator |
| integrator 1 DC gain, least over the set points | 50 dB min | 70.9 | 67.8 | 73.0 | extracted | integrator_ac |
| integrator 2 DC gain, least over the set points | 50 dB min | 58.9 | 56.1 | 61.0 | extracted | integrator_ac |
| integrator 1 UGF | 1.528 to 2.546 MHz | 1.937 | 1.586 | 2.363 | extracted | integrator_ac |
| integrator 2 UGF | 1.528 to 2.546 MHz | 1.953 | 1.623 | 2.379 | extracted | integrator_ac |
| input noise, 20 Hz to 50 kHz (.noise estimate) | 0.7 nA rms | 0.513 | 0.477 | 0.535 | extracted | noise |
| DAC1 zero-state residual, mean +- 3 sigma, 30 samples | +-0.5% | -0.302 / +0.348 | - | - | extracted | dac_residual |
| CMFB phase margin, integrator 1 / 2 | 45 deg min | 61.1 / 73.7 | 67.8 / 77.8 | 53.9 / 68.6 | extracted | cmfb_loop |
| bias start-up, worse of a 100 us and a 1 us ramp | 20 us | 7.9 | 7.2 | 8.6 | extracted | bias_startup |
| decimator bench: failures, words compared, unknown bits after reset | 0, 64 min, 0 | 0, 194, 0 | - | - | RTL | decimator_bench |
| decimator routed: violations, setup slack slow / fast (5% derate) | 0, 0 ns min | 0, 58.56 / 60.73 ns | - | - | routed | decimator_flow |
| decimator routed: hold slack slow / fast (5% derate) | 0 ns min | 0.416 / 0.176 ns | - | - | routed | decimator_flow |

The stretch row of 78 dB peak SNDR is missed at every corner (77.15, 77.52 and 76.33 dB). The model takes DAC1's pulse against the input current through its summing node, which shrinks with the current's square and gives a third harmonic near -78 dBc at -3 dBFS; the transistor sine records agree with it (doc/failures.rst 4.9), and it costs about 2 dB of peak SNDR. At fast_hot the integrator gains are also 16% and 17% above 1/(2 pi T) (3.5). Each amplitude's SNDR comes from one record of 2^20 periods, whose noise bins start at 61 Hz above the window's DC bins; the .noise estimate under 61 Hz (0.12 dB of the in-band noise at fast_hot) is left out (3.6). It is printed and gates nothing. The Schreier figure of merit, peak SNDR + 10 log10(50 kHz / power), is 149.3 dB from the worst-corner model SNDR (76.33 dB, fast_hot) and the typical transistor power (2.52 mW). The decimator and flow benches have no corners; the flow times its own slow and fast Liberty corners. Its routed core is 57,497 um2 with 1,586 cells, 169 of them flip-flops.

The set points of integrator_ac hold the output at 0 and +-35 uA, each with and without the largest summing-node current of the loop at -3 dBFS (24.5 uA and 60.8 uA differential, in both directions). With 200 mismatch samples (`make dac-residual-200`) the DAC1 residual lies between -0.302 and +0.321% at typical and between -0.329 and +0.350% at slow_cold (mean +- 3 sigma, extracted). That record predates bias_gm's M2 in one finger (commit 8d3f77d); the datasheet's section 5 lists every record made before it.

The project adds rows of its own, also held by sign-off:

| row | limit | typical | slow_cold | fast_hot | source | bench |
|---|---|---|---|---|---|---|
| gain lost under the summing-node current, integrator 1 / 2 | 1 dB | 0.003 / 0.001 | 0.002 / 0.000 | 0.007 / 0.002 | extracted | integrator_ac |
| whole modulator with mismatch, 4 samples, each | 2% FS | 0.00, 0.52, 0.00, 0.00 | - | - | extracted | modulator |
| periods to the first decision change | 48 | 41 | 44 | 40 | extracted | modulator |
| in-loop leak of DAC1 switching, per g_m | 1 per mille | 0.24 | 0.30 | 0.20 | extracted | dac_leak |
| noise bench input scale, I(INP) - I(INN) per source unit | 1 | 1 | 1 | 1 | extracted | noise |
| DAC1 and DAC2 coefficients a2, a1 from the pulse charge | -4/3 +-1%, -13/6 +-3% | -1.33866, -2.17906 | -1.33984, -2.14418 | -1.33822, -2.19924 | extracted | model_coefficients |
| steering window error, U and V | +-0.25 ns | -0.034 / -0.031 | -0.007 / -0.005 | -0.048 / -0.047 | schematic | clock_path |
| steering lead where the switches turn | 0 ns min | +0.168 | +0.208 | +0.144 | schematic | clock_path |
| comparator decision time, 0.2 uA | 9.8 ns | 3.34 | 2.71 | 3.97 | schematic | comparator_tran |
| least current on the larger side of the second output pair, which pulls the comparator's latch up | 10 uA min | 40.1 | 27.3 | 58.2 | extracted | modulator |
| MOS devices in the whole-modulator run | 250 | 248 | - | - | extracted | modulator |
| accepted timepoints of the whole-modulator run | 250,000 | 139,853 | 140,190 | 146,194 | extracted | modulator |

The drawn cells have configurations of their own, each with one row on the cell alone, zero DRC errors and an LVS match. Both cells also keep M1.e's 0.22 um beside every Metal1 line wider than 0.3 um, within one shape as between two, and every part of their N+ diffusion outside an n-well within 20 um of a substrate tie (LU.b). The kit's KLayout deck, as sign-off runs it, passed an earlier layout that broke both, so these were read from the GDS of the current layout scripts on 2026-12-25 with a KLayout script outside the project, which CI does not run.

| configuration | row | limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|---|
| signoff/rz_dac1.toml | DAC1 pulse per IREF against 4/3 | +-0.3% | 0.000 | -0.001 | 0.000 |
| signoff/integrator.toml | first integrator DC gain, cell alone | 50 dB min | 71.7 | 70.8 | 71.7 |

Each block's shortest bench was also run outside CI at crossings of the specification's ranges (`make crossings`, extracted, and `make crossings-schematic`, runs of 2026-12-24, commit 8d3f77d). The crossings run are, with VDDA and VDDD: ss transistors with bcs passives at -40 C (3.0 V, 1.08 V) and with wcs passives at 85 C (3.0 V, 1.08 V); ff transistors with bcs passives at -40 C (3.6 V, 1.32 V and 3.0 V, 1.08 V), and with wcs or bcs passives at 85 C (3.0 V, 1.32 V); and for the clock path alone, ss with wcs passives at -40 C (3.6 V, 1.08 V). Typical transistors were run only at the typical corner. Every row held at every crossing run. The closest margins, extracted, are listed below.

| crossing | figure | value | limit | margin |
|---|---|---|---|---|
| ss, 85 C, 3.0 V, wcs passives | integrator 2 UGF | 1.561 MHz | 1.528 MHz | 2.1% |
| ff, -40 C, 3.6 V, bcs passives | integrator 2 UGF | 2.481 MHz | 2.546 MHz | 2.5% |
| ss, 85 C, 3.0 V, wcs passives | integrator 1 UGF | 1.571 MHz | 1.528 MHz | 2.8% |
| ff, -40 C, 3.0 V, bcs passives | integrator 2 UGF | 2.455 MHz | 2.546 MHz | 3.6% |
| ff, -40 C, 3.6 V, bcs passives | integrator 1 UGF | 2.399 MHz | 2.546 MHz | 5.8% |
| ff, 85 C, 3.0 V, wcs passives | integrator 2 DC gain | 55.3 dB | 50 dB | 5.3 dB |
| ff, 85 C, 3.0 V, bcs passives | CMFB 1 phase margin | 54.2 deg | 45 deg | 9.2 deg |
| ff, 85 C, 3.0 V, either passives | input noise | 0.535 nA | 0.7 nA | 24% |
| ff, -40 C, VDDD 1.32 V, VDDA 3.6 V | steering lead (static clock path, schematic) | +0.098 ns | 0 ns | |
| ss, -40 C, VDDD 1.08 V, VDDA 3.6 V | steering lead (static clock path, schematic) | +0.145 ns | 0 ns | |

## 2. Ports

The top level is netlist/modulator.spice. Its ports are listed below.

| port | direction | domain | function |
|---|---|---|---|
| INP, INN | current input | VDDA | differential input I(INP) - I(INN); full scale is 10 uA differential peak, +5 uA into INP with 5 uA out of INN; pins sit near 1.83 V (typical) and take a source capacitance of 0 to 2 pF |
| IREF | current input | VDDA | 10 uA reference sunk by the IP; it sets both DAC levels, the summing-node currents and so the full scale; the pin sits near 1.97 V (2.13 V at slow_cold) |
| CK4 | input | VDDD | 51.2 MHz clock, four times the sample rate |
| BS | output | VDDD | bitstream; 1 when DAC1 sinks from the INP summing node |
| CKS | output | VDDD | 12.8 MHz sample clock; BS is stable at its rising edge |
| VDDA, VDDD, VSS | supply | | 3.3 V analog, 1.2 V interface, common ground |

The bitstream figure is mean(2 BS - 1). At +5 uA input it is +0.5, and the DC-mean row reads 100 |mean(2 BS - 1) - 0.5| in % of full scale. A common-mode current into both input pins moves the first integrator's g_m, so the source should keep it well under 1 uA.

## 3. Use

The project needs the IHP SG13G2 kit under $PDK_ROOT, xschem, ngspice, Magic, KLayout with its Python module ($PYTHON_EXE), Icarus Verilog 13, Verilator 5, Yosys, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, python3 with NumPy, tclsh with tcllib, make, patch, and `signoff`, the sign-off command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. While parts are still missing, `signoff run` ends in SIGNOFF OPEN and prints signoff/pending, the list of what is not met.

Two commands do all the work from a clean clone:

```
make modulator    # netlists, layouts and the loop model, then the whole modulator at typical, nominal
                  # devices: bitstream mean, power and the model's agreement (about 20 minutes)
make test         # unit tests, then signoff run on every configuration in signoff/, then signoff/pending
```

`.ci/run` installs what it needs and calls `make test`, which runs the sign-off configurations side by side, the modulator's first. The longer runs below are make targets whose results are recorded in this file, in doc/datasheet.rst or in doc/design_review.rst. The whole-modulator records run RECORD_JOBS (8) simulations at a time and keep each run's folder and log in build/records; benches/long.toml adds their benches to the modulator configuration.

| target | what it runs |
|---|---|
| `make layout` | Magic scripts in layout/ into build/layout, extraction and merged netlists into build/merged |
| `make plots` | the layout pictures in doc/plots |
| `make crossings`, `make crossings-schematic` | each block's shortest bench at the corner crossings |
| `make dac-residual-200` | the DAC1 residual with 200 samples at typical and slow_cold |
| `make modulator-mismatch-16` | the whole modulator with 16 mismatch samples at typical |
| `make modulator-start-8u` | the whole modulator at +8 uA, slow_cold, for the start-up periods |
| `make modulator-dc-sweep` | the whole modulator at -0.9, -0.47, +0.037, +0.63 and +0.9 of full scale at the three corners, each judged against its own expected mean, in build/records/modulator |
| `make modulator-overload` | the whole modulator held at 1.5 of full scale for 64 periods, then stepped to half scale, at the three corners: periods to the first decision change and until the 64-period running mean is back within 2% of full scale |
| `make modulator-sine` | the whole modulator and the loop model on a -3 dBFS sine at 12.5 kHz over 64 + 2048 periods at typical and fast_hot, each reduced by one weighted sine fit to HD2, HD3 and in-band error, with the median and worst of 32 model records whose amplitude and first UGF are moved by up to 0.2% and 0.5% (about 100 minutes a corner) |
| `make modulator-sine-amplitudes` | the same record at amplitudes 0.1% and 0.2% under and over -3 dBFS, at typical and fast_hot, so that the transistors' harmonics have a spread of their own (eight runs) |
| `make modulator-power` | the supply current of each block over 6 to 12 us of the half-scale run at the three corners |
| `make decimator-response` | the decimator's frequency response from the RTL's own impulse response (Icarus), with doc/plots/decimator_response.png |
| `make integrator-ac-0pf` | integrator_ac without source capacitance |
| `make model` | the loop model under Icarus (build/model/model_run.vvp) and Verilator (build/model/verilator) |
| `make model-long LONG_CORNER=fast_hot` | model_sndr at one corner, then from its block figures the SNDR against amplitude (2^20 periods a point), the spectrum at the peak (2^21 periods), the CK4 jitter sweep (2^20 periods a point) and the DC transfer from -0.9 to +0.9 FS, in build/long/CORNER |
| `make decimator`, `make decimator-flow` | the decimator's Icarus bench and its ORFS flow with slow and fast timing |
| `make decimator-cases` | the bitstream cases in tests/cases, one of them written by the loop model |
| `make datasheet-plots` | the datasheet curves in doc/plots from the named runs given in the Makefile (installs matplotlib if missing) |

`tclsh tools/coefficients.tcl` prints the loop coefficients and the mirror ratios 12 : 8 : 13 from which the DAC sizes follow.

## 4. Layout

The two drawn cells are built by one Magic script each, from the kit's device generators with every wire drawn in the script. Their pictures are doc/plots/rz_dac1.png and doc/plots/integrator.png.

| cell | area | matching |
|---|---|---|
| rz_dac1 | 80,143 um2 | the four switched NMOS sources and the IREF stack as eleven 8 x 28.8/10 unit stacks on one common-centroid grid, with poly-only dummies tied to VSS and a guard ring; the PMOS sources and their diode interdigitated about the P/N axis |
| integrator | 52,010 um2 | the halves mirrored about one axis; source and sink stacks in A B B A order; output pair fingers interleaved; each 12.6 pF capacitor as four MIM units, cross-coupled; the sense pair on the axis |

Magic's extraction keeps every unit of an array as a device. tools/merge_parallel.tcl merges parallel units of equal finger width back into one device with their finger count, so the simulated netlists hold the schematic's device count and all the extracted capacitance.

## 5. Simulation budget

The whole-modulator bench simulates 448 periods (35 us). It is held to 250 MOS devices and 250,000 accepted timepoints and runs at reltol = 1e-3. The 384-period mean moves in steps of 0.52% of full scale (one decision), so the DC-mean figure resolves nothing finer.

The modulator bench also runs its own block simulations (about three minutes) beside the transistor deck, and the loop model after it. Its three corners and four mismatch samples run in parallel with the other benches, and the model benches run the Verilator build of the model. `make test` runs the three sign-off configurations side by side, the modulator's first. A clean clone's `.ci/run` (empty HOME, beside the lock) of commit 000d694 took 53.2 minutes (3192 s) on 8 cores (2026-12-25), with nothing else running on the machine, and ended SIGNOFF PASS for the modulator, integrator and rz_dac1, with peak_sndr_stretch and overload_recovery in signoff/pending. That is over the 30-minute target. The longest path, the slow_cold whole-modulator deck (140,190 accepted timepoints), took 2499 s in that run, against 2490 s in the 52.6-minute run of commit a3cb0d5 (140,182 timepoints, 2026-12-24), 1464 s in the 30.0-minute run of commit 529cab2 and 1187 s in the 26.0-minute run of commit a0d5378. The README and datasheet figures of section 1 and of the datasheet's section 5 table come from the run of 000d694.

Whole-modulator runs once stopped with "timestep too small" away from the +5 uA of CI. doc/failures.rst 4.2 gives the cause and the fix (a static clock path and a level shifter with no latch), and `make modulator-dc-sweep` went through all 15 of its runs on 2026-12-23.

## 6. Documents

doc/datasheet.rst is the datasheet, with its curves in doc/plots. doc/design_review.rst keeps the faults found in the plan, the landed schematic and the changed plan, and how they are covered. doc/failures.rst keeps the design failures met on the way, with their causes and fixes.
