#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_bench.py   block runs and loop model of the command benches
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

PERIOD = 78.125e-9
FULL_SCALE = 10e-6
DAC1_SOURCE = 6.6667e-6
HALF_SCALE_INPUT = 5e-6
SETTLE_PERIODS = 64
MEASURED_PERIODS = 384
# Verilator build of model/, the same bits as Icarus (make model)
MODEL = os.path.join(ROOT, "build", "model", "verilator", "Vmodel_run")

# Named seeds of the model runs
NOISE_SEED = 7001
JITTER_SEED = 7002

# Amplitudes of the CI sweep, dBFS
SWEEP_AMPLITUDES = "-60,-40,-20,-10,-6,-4,-3,-2,-1"
# 2^20 periods, so that the band's noise bins start at 61 Hz, above the four
# DC bins of the window; a record of 32768 periods starts them at 1953 Hz and
# leaves out the flicker noise below
SWEEP_PERIODS = 1048576
OFFSET_PERIODS = 32768

# Comparator ramp of loop_comparator.sp: I_P - I_N from -RAMP_SPAN to +RAMP_SPAN
RAMP_SPAN = 16e-6
RAMP_STEPS = 128

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Settings and decks
# ---------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff or set it by hand")
    return value


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: \"{text}\" is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text} is not finite")
    return value


def write_spiceinit(folder):
    kit = os.path.join(setting("PDK_ROOT"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = os.path.join(kit, name)
        if not os.path.isfile(path):
            raise BenchError(f"the kit has no compiled model {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(deck, name, folder, figures=()):
    """Runs benches/DECK under the run's header and cells; returns its echoed figures."""
    source = os.path.join(ROOT, "benches", deck)
    if not os.path.isfile(source):
        raise BenchError(f"deck {source} does not exist")
    with open(source) as handle:
        lines = handle.read().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    text = "\n".join([lines[0],
                      f".include {setting('SIGNOFF_HEADER')}",
                      f".include {setting('SIGNOFF_NETLIST')}",
                      body])
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(text)

    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"],
                            cwd=folder, stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                            text=True)
    if not os.path.isfile(log_path):
        raise BenchError(f"ngspice wrote no log for {deck}: {result.stderr.strip()}")
    with open(log_path) as handle:
        log = handle.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with status {result.returncode} on {deck}; see {log_path}")
    for line in log.split("\n"):
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE) or "failed!" in line \
                or "simulation(s) aborted" in line or "timestep too small" in line:
            raise BenchError(f"{deck}: {line.strip()} (see {log_path})")

    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE):
        values[match.group(1)] = match.group(2)
    found = {}
    for figure in figures:
        if figure not in values:
            raise BenchError(f"{deck} printed no {figure}; see {log_path}")
        found[figure] = number(values[figure], f"{deck} {figure}")
    return found


def read_columns(path, count):
    """Reads a wrdata table with a header line of vector names."""
    if not os.path.isfile(path):
        raise BenchError(f"{path} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as problem:
        raise BenchError(f"{path}: {problem}") from None
    if data.shape[1] != count or data.shape[0] < 10:
        raise BenchError(f"{path} holds {data.shape[1]} columns and {data.shape[0]} rows,"
                         f" {count} columns expected")
    return data


# ---------------------------------------------------------------------------
# Waveform measures
# ---------------------------------------------------------------------------

def rising_crossings(time, signal, threshold):
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    return time[index] + (threshold - signal[index]) / (signal[index + 1] - signal[index]) \
        * (time[index + 1] - time[index])


def integral(time, signal, start, stop):
    """Trapezoidal integral of signal from start to stop, interpolated at both ends."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def mean_over(time, signal, start, stop):
    return integral(time, signal, start, stop) / (stop - start)


def crossing_after(time, signal, level, start, rising):
    """First crossing of level after start, in the given direction."""
    begin = np.searchsorted(time, start)
    part = signal[begin:] - level
    if rising:
        index = np.nonzero((part[:-1] < 0) & (part[1:] >= 0))[0]
    else:
        index = np.nonzero((part[:-1] > 0) & (part[1:] <= 0))[0]
    if not len(index):
        raise BenchError(f"no crossing of {level:.4g} after {start:.4g} s")
    i = begin + index[0]
    return time[i] + (level - signal[i]) / (signal[i + 1] - signal[i]) * (time[i + 1] - time[i])


def dac_figures(path, vdd, measured=4):
    """Charge per period of both DACs against the STROBE rise that starts it.

    The zero current is taken in the middle of the zero interval. The window
    edges are the half-level crossings of DAC1's current, and each level is
    the period's charge less the zero current outside the window, over the
    window.
    """
    data = read_columns(path, 10)
    time = data[:, 0]
    strobe = data[:, 1]
    dac1 = data[:, 2] - data[:, 3]
    dac2 = data[:, 4] - data[:, 5]
    edges = rising_crossings(time, strobe, vdd / 2)
    if len(edges) < measured + 2:
        raise BenchError(f"{path}: {len(edges)} STROBE rises, {measured + 2} needed")
    spacing = np.diff(edges)
    if np.any(np.abs(spacing - PERIOD) > 0.02 * PERIOD):
        raise BenchError(f"{path}: STROBE rises are not one period apart")

    periods = {True: [], False: []}
    for start in edges[-measured - 2:-2]:
        middle = mean_over(time, dac1, start + 0.45 * PERIOD, start + 0.55 * PERIOD)
        if abs(middle) < 0.5 * FULL_SCALE:
            raise BenchError(f"{path}: DAC1 carries {middle:.3g} A in the window at {start:.4g} s")
        high = middle < 0
        zero1 = mean_over(time, dac1, start + PERIOD / 16, start + 3 * PERIOD / 16)
        zero2 = mean_over(time, dac2, start + PERIOD / 16, start + 3 * PERIOD / 16)
        opens = crossing_after(time, dac1, (middle + zero1) / 2, start + PERIOD / 8, not high)
        closes = crossing_after(time, dac1, (middle + zero1) / 2, start + 5 * PERIOD / 8, high)
        charge1 = integral(time, dac1, start + PERIOD / 8, start + 9 * PERIOD / 8)
        charge2 = integral(time, dac2, start + PERIOD / 8, start + 9 * PERIOD / 8)
        periods[high].append((zero1, zero2, opens - start, closes - opens, charge1, charge2))
    if not periods[True] or not periods[False]:
        raise BenchError(f"{path}: the decisions do not alternate")

    figures = {}
    table = {state: np.mean(np.array(rows), axis=0) for state, rows in periods.items()}
    zero1 = 0.5 * (table[True][0] + table[False][0])
    zero2 = 0.5 * (table[True][1] + table[False][1])
    start = 0.5 * (table[True][2] + table[False][2])
    width = 0.5 * (table[True][3] + table[False][3])
    for state, name in ((True, "high"), (False, "low")):
        figures[f"dac1_{name}_a"] = (table[state][4] - zero1 * (PERIOD - width)) / width
        figures[f"dac2_{name}_a"] = (table[state][5] - zero2 * (PERIOD - width)) / width
    figures["dac1_zero_a"] = zero1
    figures["dac2_zero_a"] = zero2
    figures["window_start_s"] = start
    figures["window_width_s"] = width
    return figures


def comparator_offset(path, vdd):
    """Offset from the ramp of loop_comparator.sp: the I_P - I_N at which the decision turns to 1.

    The ramp steps at 60 ns into each period, so the decision at the STROBE
    rise of period k (k >= 1) sees the step k - 1.
    """
    data = read_columns(path, 3)
    time, strobe, decision = data[:, 0], data[:, 1], data[:, 2]
    edges = rising_crossings(time, strobe, vdd / 2)
    if len(edges) < RAMP_STEPS + 1:
        raise BenchError(f"{path}: {len(edges)} STROBE rises, {RAMP_STEPS + 1} needed")
    bits = []
    for count, edge in enumerate(edges):
        if count == 0:
            continue
        value = float(np.interp(edge + 15e-9, time, decision))
        difference = RAMP_SPAN * (2 * (count - 1) / RAMP_STEPS - 1)
        bits.append((difference, value > vdd / 2))
    if bits[0][1] or not bits[-1][1]:
        raise BenchError(f"{path}: the decision does not turn from 0 to 1 over the ramp")
    turn = next(index for index, (difference, bit) in enumerate(bits) if bit)
    if not all(bit for difference, bit in bits[turn:]):
        raise BenchError(f"{path}: the decision turns more than once over the ramp")
    return 0.5 * (bits[turn - 1][0] + bits[turn][0])


def noise_density(folder):
    """Input-referred density of the noise bench, zero and pulse states weighted 1/4 and 3/4."""
    tables = []
    for name in ("noise_zero.txt", "noise_pulse.txt"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise BenchError(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 or data.shape[0] < 10:
            raise BenchError(f"{path} is not a table of frequency and density")
        tables.append(data)
    if not np.allclose(tables[0][:, 0], tables[1][:, 0]):
        raise BenchError("the two noise states were not taken at the same frequencies")
    density = np.sqrt(0.25 * tables[0][:, 1] ** 2 + 0.75 * tables[1][:, 1] ** 2)
    path = os.path.join(folder, "noise_density.txt")
    with open(path, "w") as handle:
        handle.write("# input-referred current noise, A/sqrt(Hz); a .noise estimate of the"
                     " zero and pulse states weighted 1/4 and 3/4\n")
        for frequency, value in zip(tables[0][:, 0], density):
            handle.write(f"{frequency:.6e} {value:.6e}\n")
    return path


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

INTEGRATOR_FIGURES = ("dac1_zero_a", "dac2_zero_a", "offset1_a", "offset2_a", "state1_zero_v",
                      "state2_zero_v", "gain1", "gain2", "ugf1_hz", "ugf2_hz", "state1_a_per_v",
                      "state2_a_per_v", "range1_a", "range2_a", "dac1_high_static_a",
                      "dac1_low_static_a", "dac2_high_static_a", "dac2_low_static_a")


def dac_run(folder, vdd):
    """The DAC charge transient with the real clock path, and its pulse figures."""
    run_deck("loop_dac.sp", "loop_dac", folder)
    return dac_figures(os.path.join(folder, "dac.txt"), vdd)


def block_runs(folder, transient_dac=True, noise=True):
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    blocks = run_deck("loop_integrators.sp", "loop_integrators", folder, INTEGRATOR_FIGURES)
    run_deck("loop_comparator.sp", "loop_comparator", folder)
    threshold = comparator_offset(os.path.join(folder, "comparator.txt"), vdd)

    params = {
        "tper": PERIOD,
        "ugf1_hz": blocks["ugf1_hz"],
        "ugf2_hz": blocks["ugf2_hz"],
        "leak1": 1 / blocks["gain1"],
        "leak2": 1 / blocks["gain2"],
        "range1_a": blocks["range1_a"],
        "range2_a": blocks["range2_a"],
        "offset1_a": blocks["offset1_a"],
        "offset2_a": blocks["offset2_a"],
        "cmp_offset_a": -threshold,
    }
    if transient_dac:
        params.update(dac_run(folder, vdd))
    else:
        params.update({
            "dac1_high_a": blocks["dac1_high_static_a"],
            "dac1_low_a": blocks["dac1_low_static_a"],
            "dac1_zero_a": blocks["dac1_zero_a"],
            "dac2_high_a": blocks["dac2_high_static_a"],
            "dac2_low_a": blocks["dac2_low_static_a"],
            "dac2_zero_a": blocks["dac2_zero_a"],
            "window_start_s": PERIOD / 4,
            "window_width_s": 3 * PERIOD / 4,
        })
    density = None
    if noise:
        run_deck("noise.sp", "noise", folder)
        density = noise_density(folder)
    return params, blocks, density


def write_params(folder, params, name="blocks.params"):
    defaults = {"periods": 1024, "input_dc_a": 0.0, "input_amp_a": 0.0, "input_freq_hz": 0.0,
                "x1_init_a": 0.0, "x2_init_a": 0.0, "jitter_rms_s": 0.0,
                "jitter_seed": JITTER_SEED}
    values = dict(defaults)
    values.update(params)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(f"# block figures of corner {os.environ.get('SIGNOFF_CORNER', '?')},"
                     f" mismatch seed {os.environ.get('SIGNOFF_SEED') or 'none'}, from the bench's own runs\n")
        for key, value in values.items():
            handle.write(f"{key:16s} {value:.9g}\n")
    return path


def sweep(folder, params_path, command, *arguments, density=None):
    if not os.path.isfile(MODEL):
        raise BenchError(f"the loop model {MODEL} is not built; run make model")
    line = [sys.executable, os.path.join(ROOT, "tools", "model_sweep.py"), "--model", MODEL,
            "--params", params_path, "--folder", folder]
    if density:
        line += ["--density", density, "--seed", str(NOISE_SEED)]
    line += [command, *arguments]
    result = subprocess.run(line, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"model_{command}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model_sweep {command} failed: {result.stderr.strip()[-400:]}")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", result.stdout, re.MULTILINE):
        values[match.group(1)] = number(match.group(2), f"model_sweep {command}")
    return values, result.stdout


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def transistor_states(folder, blocks, first_measured):
    """Both states at the STROBE rise that makes the first measured bit."""
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    states = read_columns(os.path.join(folder, "states.txt"), 8)
    time = states[:, 0]
    strobe_edges = rising_crossings(time, states[:, 7], vdd / 2)
    before = strobe_edges[strobe_edges < first_measured]
    if not len(before) or first_measured - before[-1] > 0.75 * PERIOD:
        raise BenchError("no STROBE rise in the period before the first measured CKS rise")
    start = before[-1]
    state1 = np.interp(start, time, states[:, 1] - states[:, 2])
    state2 = np.interp(start, time, states[:, 3] - states[:, 4])
    x1 = blocks["state1_a_per_v"] * (state1 - blocks["state1_zero_v"])
    x2 = blocks["state2_a_per_v"] * (state2 - blocks["state2_zero_v"])
    return x1, x2, start


def bench_modulator(folder):
    run = run_deck("modulator.sp", "run", folder, ("power_mw",))
    result = subprocess.run(["tclsh", os.path.join(ROOT, "tools", "modulator_figures.tcl")],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"modulator_figures: {result.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    for name in ("transistor_mean", "first_measured_us"):
        if name not in figures:
            raise BenchError(f"modulator_figures printed no {name}")
    transistor_mean = number(figures["transistor_mean"], "transistor_mean")
    first_measured = number(figures["first_measured_us"], "first_measured_us") * 1e-6
    lines = [f"power_mw = {run['power_mw']:.4f}"] + result.stdout.strip().split("\n")

    params, blocks, density = block_runs(folder, transient_dac=True, noise=False)
    x1, x2, start = transistor_states(folder, blocks, first_measured)
    path = write_params(folder, params)
    values, text = sweep(folder, path, "mean", "--start-x1", f"{x1:.9g}", "--start-x2",
                         f"{x2:.9g}", "--input-dc", f"{HALF_SCALE_INPUT:.9g}",
                         "--periods", str(MEASURED_PERIODS))
    if "model_mean" not in values:
        raise BenchError("the model printed no model_mean")
    agreement = 100 * abs(values["model_mean"] - transistor_mean)
    lines += [f"model_mean = {values['model_mean']:.6f}",
              f"model_start_x1_ua = {x1 * 1e6:.4f}",
              f"model_start_x2_ua = {x2 * 1e6:.4f}",
              f"model_start_us = {start * 1e6:.6f}",
              f"agreement_pct = {agreement:.4f}"]
    return lines


def bench_sndr(folder):
    params, blocks, density = block_runs(folder, transient_dac=True, noise=True)
    path = write_params(folder, params)
    values, text = sweep(folder, path, "sndr", "--amplitudes", SWEEP_AMPLITUDES,
                         "--periods", str(SWEEP_PERIODS), density=density)
    for name in ("peak_sndr_db", "peak_amplitude_dbfs", "noise_from_hz"):
        if name not in values:
            raise BenchError(f"the model sweep printed no {name}")
    table = [line for line in text.split("\n") if line.strip() and " = " not in line]
    return table + [f"peak_sndr_db = {values['peak_sndr_db']:.2f}",
                    f"peak_amplitude_dbfs = {values['peak_amplitude_dbfs']:.2f}",
                    f"noise_from_hz = {values['noise_from_hz']:.1f}"]


def coefficients(params):
    """Feedback coefficients: each DAC's pulse charge over full scale held for 3T/4."""
    nominal = 3 * PERIOD / 4
    lines = []
    for dac, name in (("dac1", "a2"), ("dac2", "a1")):
        charge = 0.5 * (params[f"{dac}_high_a"] - params[f"{dac}_low_a"]) * params["window_width_s"]
        lines.append(f"{name}_coefficient = {charge / (FULL_SCALE * nominal):.5f}")
    return lines


def bench_coefficients(folder):
    """The DAC transient alone: the pulse figures that the model takes, and both coefficients."""
    figures = dac_run(folder, number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD"))
    return [f"{name} = {value:.6g}" for name, value in figures.items()] + coefficients(figures)


def bench_offset(folder):
    params, blocks, density = block_runs(folder, transient_dac=False, noise=False)
    path = write_params(folder, params)
    values, text = sweep(folder, path, "offset", "--periods", str(OFFSET_PERIODS))
    if "offset_pct" not in values:
        raise BenchError("the model printed no offset_pct")
    return [f"dac1_zero_pct = {100 * params['dac1_zero_a'] / DAC1_SOURCE:.4f}",
            f"offset1_na = {params['offset1_a'] * 1e9:.3f}",
            f"comparator_offset_na = {-params['cmp_offset_a'] * 1e9:.2f}",
            f"offset_pct = {values['offset_pct']:.4f}"]


BENCHES = {"modulator": bench_modulator, "sndr": bench_sndr, "offset": bench_offset,
           "coefficients": bench_coefficients}


def main(arguments):
    parser = argparse.ArgumentParser(description="Block runs and loop model of one command"
                                     " bench, in $SIGNOFF_DIR with $SIGNOFF_HEADER and"
                                     " $SIGNOFF_NETLIST.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(arguments)
    try:
        folder = setting("SIGNOFF_DIR")
        if not os.path.isdir(folder):
            raise BenchError(f"run folder {folder} does not exist")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(setting(name)):
                raise BenchError(f"{name} names {setting(name)}, which does not exist")
        write_spiceinit(folder)
        lines = BENCHES[options.bench](folder)
    except BenchError as problem:
        print(f"loop_bench {options.bench}: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
