#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet_plots.py   datasheet curves from named runs
# ---------------------------------------------------------------------------
"""Draws one datasheet curve as a small PNG from the files of a named run.

    states    RUN OUT     model and transistor states, modulator bench run folder
    spectrum  BITS OUT    spectrum of a model bitstream
    amplitude TABLE OUT   SNDR against amplitude, a model_sweep sndr table
    gain      RUN OUT     integrator gain and phase, model_sndr bench run folder
    residual  RUN OUT     DAC1 residual of every mismatch sample, signoff sim --out folder

Each plot names its source in its title line.
"""

import glob
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import loop_bench  # noqa: E402
import spectrum  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.exit("datasheet_plots: matplotlib is missing; make datasheet-plots installs it")

PERIOD = loop_bench.PERIOD
SIZE = (6.0, 3.6)
SHOWN_PERIODS = 96


class PlotError(Exception):
    pass


def figures_of(log):
    if not os.path.isfile(log):
        raise PlotError(f"{log} does not exist")
    with open(log) as handle:
        text = handle.read()
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}


def finish(figure, out, title):
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Model against transistors
# ---------------------------------------------------------------------------

def plot_states(run, out):
    blocks = figures_of(os.path.join(run, "loop_integrators.log"))
    bench = figures_of(os.path.join(run, "command.log"))
    params = os.path.join(run, "blocks.params")
    model = os.path.join(ROOT, "build", "model", "model_run.vvp")
    for path in (params, model):
        if not os.path.isfile(path):
            raise PlotError(f"{path} does not exist")

    # model from the transistor states, as the bench starts it
    with open(params) as handle:
        lines = [line for line in handle.read().split("\n")
                 if line.split()[:1] not in (["periods"], ["x1_init_a"], ["x2_init_a"],
                                             ["input_dc_a"])]
    lines += [f"periods {SHOWN_PERIODS}", f"x1_init_a {bench['model_start_x1_ua'] * 1e-6:.9g}",
              f"x2_init_a {bench['model_start_x2_ua'] * 1e-6:.9g}",
              f"input_dc_a {loop_bench.HALF_SCALE_INPUT:.9g}"]
    folder = os.path.join(ROOT, "build", "datasheet", "states_run")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "states.params"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", model, "+params=states.params", "+bits=states.bits",
                             "+states=model_states.txt"], cwd=folder, capture_output=True,
                            text=True)
    if result.returncode != 0:
        raise PlotError(f"model run failed: {result.stdout[-300:]} {result.stderr[-300:]}")
    modelled = np.loadtxt(os.path.join(folder, "model_states.txt"), comments="#", ndmin=2)

    # transistor states at each STROBE rise from the model's start on
    data = loop_bench.read_columns(os.path.join(run, "states.txt"), 8)
    time = data[:, 0]
    with open(os.path.join(run, "header.spice")) as handle:
        found = re.search(r"^\.param vdd=(\S+)", handle.read(), re.MULTILINE)
    if not found:
        raise PlotError(f"{run}/header.spice sets no vdd")
    vdd = float(found.group(1))
    edges = loop_bench.rising_crossings(time, data[:, 7], vdd / 2)
    if "model_start_us" not in bench:
        raise PlotError("the bench log gives no model_start_us")
    start = int(np.argmin(np.abs(edges - bench["model_start_us"] * 1e-6)))
    edges = edges[start:start + SHOWN_PERIODS]
    state1 = np.interp(edges, time, data[:, 1] - data[:, 2])
    state2 = np.interp(edges, time, data[:, 3] - data[:, 4])
    x1 = blocks["state1_a_per_v"] * (state1 - blocks["state1_zero_v"])
    x2 = blocks["state2_a_per_v"] * (state2 - blocks["state2_zero_v"])

    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    periods = np.arange(len(edges)) + loop_bench.SETTLE_PERIODS
    for axis, transistor, column, name in ((axes[0], x1, 2, "x1"), (axes[1], x2, 3, "x2")):
        axis.plot(periods, transistor * 1e6, "o", markersize=3, label="transistors (extracted)")
        axis.plot(periods, modelled[:len(edges), column] * 1e6, "-", linewidth=1,
                  label="model")
        axis.set_ylabel(f"{name} (uA)")
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("period")
    finish(figure, out, f"Integrator states at each decision, +5 uA input ({os.path.relpath(run, ROOT)})")


# ---------------------------------------------------------------------------
# Spectrum and amplitude sweep
# ---------------------------------------------------------------------------

def plot_spectrum(bits_path, out):
    values = np.asarray(spectrum.read_bits(bits_path), dtype=float)
    result = spectrum.analyse(values)
    power = spectrum.power_spectrum(values)
    frequency = np.arange(len(power)) * spectrum.FS_HZ / len(values)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), linewidth=0.5)
    axis.axvline(spectrum.BAND_HIGH_HZ, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlim(frequency[1], spectrum.FS_HZ / 2)
    axis.set_ylim(-180, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.grid(True, linewidth=0.3)
    axis.text(0.02, 0.05, f"SNDR {result['sndr_db']:.1f} dB, noise from "
              f"{result['noise_from_hz']:.0f} Hz to 50 kHz, "
              f"signal {result['signal_dbfs']:.1f} dBFS, {len(values)} points, "
              f"4-term Blackman-Harris", transform=axis.transAxes, fontsize=7)
    finish(figure, out, f"Model spectrum ({os.path.relpath(bits_path, ROOT)})")


def plot_amplitude(table_path, out):
    rows = []
    with open(table_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 3 and re.match(r"^-?[0-9.]+$", fields[0]):
                rows.append([float(field) for field in fields])
    if len(rows) < 3:
        raise PlotError(f"{table_path} holds no amplitude table")
    rows = np.array(rows)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(rows[:, 0], rows[:, 2], "o-", markersize=3)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(True, linewidth=0.3)
    finish(figure, out, f"Model SNDR against amplitude ({os.path.relpath(table_path, ROOT)})")


# ---------------------------------------------------------------------------
# Integrator gain and DAC residual
# ---------------------------------------------------------------------------

def plot_gain(run, out):
    data = np.loadtxt(os.path.join(run, "integrator_ac.txt"), ndmin=2)
    if data.shape[1] != 5:
        raise PlotError("integrator_ac.txt does not hold two complex gains")
    frequency = data[:, 0]
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for column, name in ((1, "integrator 1"), (3, "integrator 2")):
        gain = data[:, column] + 1j * data[:, column + 1]
        axes[0].semilogx(frequency, 20 * np.log10(np.abs(gain)), label=name)
        axes[1].semilogx(frequency, np.degrees(np.angle(gain)), label=name)
    ideal = 1 / (2 * np.pi * PERIOD * frequency)
    axes[0].semilogx(frequency, 20 * np.log10(ideal), "k:", linewidth=0.8, label="1/(sT)")
    axes[0].set_ylabel("gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    finish(figure, out, f"Integrator current gain ({os.path.relpath(run, ROOT)})")


def plot_residual(run, out):
    values = []
    for folder in sorted(glob.glob(os.path.join(run, "spec", "dac_residual", "*_sample_*"))):
        found = figures_of(os.path.join(folder, "run.log"))
        if "residual_pct" not in found:
            raise PlotError(f"{folder}/run.log gives no residual_pct")
        values.append(found["residual_pct"])
    if len(values) < 10:
        raise PlotError(f"{run} holds {len(values)} mismatch samples of dac_residual")
    values = np.array(values)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(values, bins=20)
    axis.axvline(-0.5, color="red", linewidth=0.8)
    axis.axvline(0.5, color="red", linewidth=0.8)
    axis.set_xlabel("DAC1 zero-state residual (% of Iref1)")
    axis.set_ylabel("samples")
    axis.text(0.02, 0.9, f"{len(values)} samples, mean {values.mean():+.3f}%, "
              f"sigma {values.std(ddof=1):.3f}%", transform=axis.transAxes, fontsize=7)
    finish(figure, out, f"DAC1 residual, mismatch samples ({os.path.relpath(run, ROOT)})")


PLOTS = {"states": plot_states, "spectrum": plot_spectrum, "amplitude": plot_amplitude,
         "gain": plot_gain, "residual": plot_residual}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in PLOTS:
        print(__doc__, file=sys.stderr)
        return 1
    try:
        PLOTS[arguments[0]](arguments[1], arguments[2])
    except (PlotError, loop_bench.BenchError, spectrum.SpectrumError, OSError,
            ValueError, KeyError) as problem:
        print(f"datasheet_plots {arguments[0]}: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
