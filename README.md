# abi_rzsigmadelta

abi_rzsigmadelta is the sensor-input converter of a microcontroller on IHP SG13G2. It is a second-order continuous-time current-mode sigma-delta modulator with delayed return-to-zero feedback. It samples at 12.8 MHz for a 50 kHz band (oversampling ratio 128), runs from a 3.3 V analog supply on sg13_hv devices, and takes its clock and delivers its bitstream in the 1.2 V core domain. A sinc-cubed decimator in SystemVerilog on sg13g2_stdcell is to follow.

Two current-mode integrators take their inputs at low-impedance summing nodes, the sources of common-gate devices, and integrate on their own nodes. A latched current comparator decides once a period, and two return-to-zero DACs feed the decision back. Each DAC pulse is off for the first quarter of the period and on for the last three quarters, which gives the coefficients -4/3 into the first integrator and -13/6 into the second ("A Current-Mode Continuous-Time Sigma-Delta Modulator with Delayed Return-to-Zero Feedback", section II, eq. 9).

```
               IREF 10 uA --> [rz_dac1, 6.67 uA]            [rz_dac2, 10.83 uA]
                                   |                               |
  INP, INN --> (summing node) [integrator] --> (summing node) [integrator] --> [comparator]
                                   ^                               ^                |
                                   +------- U, UB, V, VB ----------+----------------+
  CK4 (1.2 V) --> [level_up] --> [clock_phases] --> STROBE, window, q
  q, CKS ------> [level_down] x 2 --> BS, CKS (1.2 V)          [bias_gm] --> every block
```

## 1. Results

The table below gives every binding row at the three corners. All figures are schematic simulations (xschem netlists of cells/ under ngspice) made by `signoff sim signoff/modulator.toml BENCH --corner CORNER` with the bench named in the last column. Nothing is drawn or extracted yet, and the loop model is not built.

| row | limit | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| DC mean error at +5 uA, 384 periods | 2% FS (typical), 3% FS | 0.00 | 0.00 | 0.00 | modulator |
| power, VDDA and VDDD | 3 mW (typical) | 2.28 | 1.59 | 3.30 | modulator |
| integrator 1 DC gain, worst of 0 and +-35 uA | 50 dB min | 63.7 | 64.0 | 61.4 | integrator_ac |
| integrator 2 DC gain, worst of 0 and +-35 uA | 50 dB min | 64.1 | 64.3 | 61.8 | integrator_ac |
| integrator 1 UGF | 1.528 to 2.546 MHz | 1.982 | 1.682 | 2.386 | integrator_ac |
| integrator 2 UGF | 1.528 to 2.546 MHz | 1.987 | 1.682 | 2.396 | integrator_ac |
| input noise, 20 Hz to 50 kHz (.noise estimate) | 0.7 nA rms | 0.657 | 0.559 | 0.758 | noise |
| DAC1 zero-state residual, mean +- 3 sigma, 30 samples | +-0.5% | -0.376 / +0.332 | - | - | dac_residual |
| CMFB phase margin, integrator 1 / 2 | 45 deg min | 57.2 / 57.1 | 60.0 / 59.9 | 54.0 / 53.9 | cmfb_loop |
| bias start-up after a 100 us ramp | 20 us | 0 | 0 | 0 | bias_startup |

The power row holds at typical only. The input noise at fast_hot misses its limit and stands open in signoff/pending. The model rows (offset, peak SNDR, agreement) and the decimator rows wait for their parts. With 200 mismatch samples (`make dac-residual-200`) the DAC1 residual lies between -0.409 and +0.402% (mean +- 3 sigma, typical).

The project adds rows of its own, also held by sign-off:

| row | limit | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| in-loop leak of DAC1 switching, per g_m | 1 per mille | 0.55 | 0.48 | 0.72 | dac_leak |
| noise bench input scale, I(INP) - I(INN) per source unit | 1 | 1 | 1 | 1 | noise |
| steering window error, U and V | +-0.25 ns | -0.019 / -0.026 | +0.086 / +0.078 | -0.082 / -0.087 | clock_path |
| comparator decision time, 0.2 uA | 9.8 ns | 3.42 | 2.78 | 4.04 | comparator_tran |
| MOS devices in the whole-modulator run | 250 | 210 | - | - | modulator |
| accepted timepoints of the whole-modulator run | 250,000 | 139,791 | 136,089 | 140,064 | modulator |

## 2. Ports

The top level is netlist/modulator.spice. Its ports are listed below.

| port | direction | domain | function |
|---|---|---|---|
| INP, INN | current input | VDDA | differential input I(INP) - I(INN); full scale is 10 uA differential peak, +5 uA into INP with 5 uA out of INN; pins sit near 1.83 V (typical) and take a source capacitance of 0 to 2 pF |
| IREF | current input | VDDA | 10 uA reference sunk by the IP; it sets both DAC levels and so the full scale; the pin sits near 1.97 V |
| CK4 | input | VDDD | 51.2 MHz clock, four times the sample rate |
| BS | output | VDDD | bitstream; 1 when DAC1 sinks from the INP summing node |
| CKS | output | VDDD | 12.8 MHz sample clock; BS is stable at its rising edge |
| VDDA, VDDD, VSS | supply | | 3.3 V analog, 1.2 V interface, common ground |

The bitstream figure is mean(2 BS - 1). At +5 uA input it is +0.5, and the DC-mean row reads 100 |mean(2 BS - 1) - 0.5| in % of full scale.

## 3. Use

The project needs the IHP SG13G2 kit under $PDK_ROOT, xschem, ngspice, tclsh with tcllib, make, and `signoff`, the sign-off command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. While parts are still missing, `signoff run` ends in SIGNOFF OPEN and prints signoff/pending, the list of what is not met.

Two commands do all the work from a clean clone:

```
make modulator    # netlists, then the whole modulator at typical: bitstream mean, power
make test         # netlists, unit tests, signoff run on signoff/modulator.toml, signoff/pending
```

`.ci/run` installs what it needs and calls `make test`. `make integrator-ac-0pf` repeats the integrator bench without source capacitance and `make dac-residual-200` repeats the DAC1 residual with 200 samples. `tclsh tools/coefficients.tcl` prints the loop coefficients and the mirror ratios 12 : 8 : 13 from which the DAC sizes follow.

## 4. Simulation budget

The whole-modulator bench simulates 448 periods (35 us). It is held to 250 MOS devices and 250,000 accepted timepoints and runs at reltol = 1e-3. The figures below come from the modulator bench, with the three corners run side by side on one machine. The 384-period mean moves in steps of 0.52% of full scale (one decision), so the DC-mean figure resolves nothing finer.

| corner | MOS devices | accepted timepoints | wall time |
|---|---|---|---|
| typical | 210 | 139,791 | 12.4 min |
| slow_cold | 210 | 136,089 | 14.2 min |
| fast_hot | 210 | 140,064 | 12.5 min |

## 5. Documents

doc/design_review.rst keeps the faults found in the plan and how they are covered. doc/failures.rst keeps the design failures met on the way, with their causes and fixes.
