#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_bench.py   block runs and loop model of the command benches
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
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


# Settings that signoff gives every run; any other SIGNOFF_NAME is a run
# parameter, which the bench must read or refuse
RUN_SETTINGS = {"CAP", "CORNER", "DIR", "HBT", "HEADER", "NETLIST", "PROCESS", "RES", "SEED",
                "TEMP", "VDD"}
# Corner parameters that the decks read
DECK_PARAMETERS = {"VDDD"}
SI_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def check_parameters(read):
    """Fails on a run parameter that no part of the bench reads."""
    known = RUN_SETTINGS | DECK_PARAMETERS | {name.upper() for name in read}
    unread = sorted(name[len("SIGNOFF_"):].lower() for name in os.environ
                    if name.startswith("SIGNOFF_") and name[len("SIGNOFF_"):] not in known)
    if unread:
        raise BenchError(f"this bench reads no parameter {', '.join(unread)}; "
                         f"it reads {', '.join(sorted(read)) or 'none'} besides the corner's")


def run_value(name, default, units, example):
    """A number from SIGNOFF_NAME with an optional unit prefix of units, or the default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "").strip()
    if not text:
        return default
    pattern = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(%s)?" % "|".join(units)
    match = re.fullmatch(pattern, text)
    if not match:
        raise BenchError(f"{name} = \"{text}\" is not a number such as {example}")
    return float(match.group(1)) * units.get(match.group(2) or "", 1.0)


def current_setting(name, default):
    """A current in amperes from SIGNOFF_NAME (5u, -7.3e-6), or the default."""
    return run_value(name, default, SI_PREFIXES, "5u or 5e-6")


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


def bench_text(path, depth=0):
    """A bench file with $ROOT filled in and the bench includes (benches/*.inc) inlined."""
    if not os.path.isfile(path):
        raise BenchError(f"bench file {path} does not exist")
    if depth > 4:
        raise BenchError(f"{path}: bench includes nested more than four deep")
    with open(path) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    lines = []
    for line in text.split("\n"):
        match = re.match(r"\s*\.include\s+(\S+\.inc)\s*$", line, re.IGNORECASE)
        if match:
            lines.append(bench_text(match.group(1), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_text(deck, defaults=None):
    """benches/DECK under the run's header and cells, each default ahead of the header."""
    lines = bench_text(os.path.join(ROOT, "benches", deck)).split("\n")
    parameters = [f".param {key} = {value:.9g}" for key, value in (defaults or {}).items()]
    return "\n".join([lines[0]] + parameters +
                      [f".include {setting('SIGNOFF_HEADER')}",
                       f".include {setting('SIGNOFF_NETLIST')}"] + lines[1:])


def run_deck(deck, name, folder, figures=(), defaults=None):
    """Runs benches/DECK under the run's header and cells; returns its echoed figures.

    Each default parameter goes ahead of the header, so a value that the run
    sets in the header wins.
    """
    return run_text(deck_text(deck, defaults), name, folder, figures, deck)


def run_text(text, name, folder, figures=(), deck=None):
    """Runs a deck's text as NAME.sp in the folder; returns its echoed figures."""
    deck = deck or f"{name}.sp"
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
                      "dac1_low_static_a", "dac2_high_static_a", "dac2_low_static_a",
                      "least_high_side2_a")


def table_rows(log_path, label, count):
    """The rows of one label in a deck's log, count numbers each."""
    if not os.path.isfile(log_path):
        raise BenchError(f"{log_path} was not written")
    with open(log_path) as handle:
        lines = [line.split()[1:] for line in handle if line.startswith(label + " ")]
    rows = []
    for fields in lines:
        if len(fields) != count:
            raise BenchError(f"{log_path}: a {label} holds {len(fields)} numbers, {count} expected")
        rows.append([number(field, f"{log_path} {label}") for field in fields])
    return np.array(rows).reshape(-1, count)


def odd_even_fit(argument, value, where):
    """Least-squares k1 x + k2 x^2 + k3 x^3 through the origin, and its worst residual."""
    if len(argument) < 5:
        raise BenchError(f"{where}: {len(argument)} points, at least 5 needed for a cubic fit")
    basis = np.column_stack([argument, argument ** 2, argument ** 3])
    solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return solution, float(np.max(np.abs(value - basis @ solution)))


def transfer_figures(log_path, range1):
    """Large-signal transfer of the loop model from the state and summing rows.

    The first integrator's output current is fitted against its state
    voltage over the set points that the servo held within the output
    range, and its curvature is put against the state in amperes at the
    slope through zero. Each summing node's loss is fitted against the
    current through its cascode over the whole sweep.
    """
    states = table_rows(log_path, "state_row", 7)
    if not len(states) or not np.any(states[:, 0] == 0):
        raise BenchError(f"{log_path}: no state row at the zero set point")
    zero = states[states[:, 0] == 0][0]
    held = (np.abs(states[:, 1] - states[:, 0]) < 0.5e-6) & (np.abs(states[:, 0]) <= range1 * 1.0001)
    (slope, bend, cube), residual = odd_even_fit(states[held, 2] - zero[2], states[held, 1],
                                                 f"{log_path} state rows")
    if not slope > 0:
        raise BenchError(f"{log_path}: the first integrator's output does not rise with its state")
    figures = {"out1_k2_per_a": bend / slope ** 2, "out1_k3_per_a2": cube / slope ** 3,
               "out1_fit_a": residual}

    summing = table_rows(log_path, "summing_row", 6)
    for node, (through, holding) in ((1, (0, 1)), (2, (3, 4))):
        base = summing[summing[:, through] == 0]
        if not len(base):
            raise BenchError(f"{log_path}: no summing row at zero current")
        (k1, k2, k3), residual = odd_even_fit(summing[:, through], summing[:, holding] - base[0, holding],
                                              f"{log_path} summing rows")
        figures.update({f"loss{node}_k1": k1, f"loss{node}_k2_per_a": k2,
                        f"loss{node}_k3_per_a2": k3,
                        f"loss{node}_span_a": float(np.max(np.abs(summing[:, through]))),
                        f"loss{node}_fit_a": residual})
    return figures


TRANSFER_FIGURES = ("out1_k2_per_a", "out1_k3_per_a2", "loss1_k1", "loss1_k2_per_a",
                    "loss1_k3_per_a2", "loss1_span_a", "loss2_k1", "loss2_k2_per_a",
                    "loss2_k3_per_a2", "loss2_span_a")


# Input currents through the first summing node at which DAC1's pulse is
# taken for the model's DAC bend, about the peak of a -3 dBFS sine
DAC_BEND_INPUTS = (-7e-6, 0.0, 7e-6)
# DAC1's bend where a run takes none
NO_DAC_BEND = {"dac1_k1_per_a": 0.0, "dac1_k2_per_a2": 0.0, "dac1_follow": 0.0}


def dac_run(folder, vdd, inputs=(0.0,)):
    """The DAC charge transient with the real clock path, and its pulse figures.

    Each run puts one input current through the first summing node. With one
    input the figures are those at that input and DAC1 has no bend. With three
    (the middle one zero), the figures are those at zero and DAC1's levels at
    the others give its bend (dac_bend) as well."""
    if len(inputs) not in (1, 3):
        raise BenchError("the DAC transient takes one input, or three for the bend")
    if len(inputs) == 3 and not (inputs[0] < 0.0 and inputs[1] == 0.0 and inputs[2] > 0.0):
        raise BenchError("the DAC bend takes three inputs, below, at and above zero")
    tags = [""] if len(inputs) == 1 else ["_below", "", "_above"]
    runs = []
    for tag, current in zip(tags, inputs):
        run_deck("loop_dac.sp", f"loop_dac{tag}", folder, defaults={"iin1": current})
        path = os.path.join(folder, f"dac{tag}.txt")
        if tag:
            os.replace(os.path.join(folder, "dac.txt"), path)
        runs.append(dac_figures(path, vdd))
    if len(inputs) == 1:
        return runs[0]
    figures = dict(runs[1])
    figures.update(dac_bend(inputs, [run["dac1_high_a"] - run["dac1_zero_a"] for run in runs],
                            [run["dac1_low_a"] - run["dac1_zero_a"] for run in runs]))
    return figures


def dac_bend(inputs, highs, lows):
    """DAC1's pulse against the input u through its summing node, from three runs.

    Each pulse is taken over the zero-state current of its own run, whose
    change with the input is the summing node's loss (loss1). The model takes
    pulse (1 + k1 u + k2 u^2) + follow u: the half difference of the two
    pulses gives k1 and k2 exactly through the three points, and their mean,
    less its zero-input value so scaled, gives the current that follows the
    input by least squares over the two outer runs.
    """
    inputs = np.asarray(inputs, dtype=float)
    magnitude = 0.5 * (np.asarray(lows) - np.asarray(highs))
    middle = 0.5 * (np.asarray(lows) + np.asarray(highs))
    if not magnitude[1] > 0.0:
        raise BenchError("DAC1's low level does not lie above its high level at zero input")
    unit = float(np.max(np.abs(inputs)))
    k2, k1, _ = np.polyfit(inputs / unit, magnitude / magnitude[1], 2)
    k2, k1 = k2 / unit ** 2, k1 / unit
    scale = 1.0 + k1 * inputs + k2 * inputs ** 2
    rest = middle - middle[1] * scale
    outer = inputs != 0.0
    follow = float(np.sum(rest[outer] * inputs[outer]) / np.sum(inputs[outer] ** 2))
    return {"dac1_k1_per_a": float(k1), "dac1_k2_per_a2": float(k2), "dac1_follow": follow}


def block_runs(folder, transient_dac=True, noise=True, dac_inputs=DAC_BEND_INPUTS):
    vdd = number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    blocks = run_deck("loop_integrators.sp", "loop_integrators", folder, INTEGRATOR_FIGURES)
    blocks.update(transfer_figures(os.path.join(folder, "loop_integrators.log"), blocks["range1_a"]))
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
    params.update({name: blocks[name] for name in TRANSFER_FIGURES})
    params.update(NO_DAC_BEND)
    if transient_dac:
        params.update(dac_run(folder, vdd, dac_inputs))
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


def dc_input():
    """The DC input of the whole-modulator run: iin of the run, or half scale."""
    value = current_setting("iin", HALF_SCALE_INPUT)
    if abs(value) > FULL_SCALE:
        raise BenchError(f"iin = {value:.4g} A lies beyond the {FULL_SCALE:.0e} A full scale")
    return value


def bench_modulator(folder):
    iin = dc_input()
    # The block runs need nothing from the whole-modulator deck, so they run
    # beside it. The DC input runs through the first summing node all the
    # time, so the DAC levels are taken at it.
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        blocks_run = pool.submit(block_runs, folder, True, False, (iin,))
        # a failed deck still waits here for the block runs, then stops the bench
        run = run_deck("modulator.sp", "run", folder, ("power_mw",), defaults={"iin": iin})
        params, blocks, density = blocks_run.result()
    environment = dict(os.environ, SIGNOFF_IIN=f"{iin:.9g}")
    result = subprocess.run(["tclsh", os.path.join(ROOT, "tools", "modulator_figures.tcl")],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise BenchError(f"modulator_figures: {result.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    for name in ("transistor_mean", "first_measured_us"):
        if name not in figures:
            raise BenchError(f"modulator_figures printed no {name}")
    transistor_mean = number(figures["transistor_mean"], "transistor_mean")
    first_measured = number(figures["first_measured_us"], "first_measured_us") * 1e-6
    lines = [f"input_ua = {iin * 1e6:.4f}", f"power_mw = {run['power_mw']:.4f}"] \
        + result.stdout.strip().split("\n")

    x1, x2, start = transistor_states(folder, blocks, first_measured)
    # A state railed beyond the integrator's output range starts the model at
    # that range, where the model clips it; the bench says how many it clipped.
    clipped = 0
    if abs(x1) > params["range1_a"]:
        x1, clipped = math.copysign(params["range1_a"], x1), clipped + 1
    if abs(x2) > params["range2_a"]:
        x2, clipped = math.copysign(params["range2_a"], x2), clipped + 1
    path = write_params(folder, params)
    values, text = sweep(folder, path, "mean", "--start-x1", f"{x1:.9g}", "--start-x2",
                         f"{x2:.9g}", "--input-dc", f"{iin:.9g}",
                         "--periods", str(MEASURED_PERIODS))
    if "model_mean" not in values:
        raise BenchError("the model printed no model_mean")
    agreement = 100 * abs(values["model_mean"] - transistor_mean)
    # The larger side of the second output pair pulls the comparator's latch up
    lines += [f"comparator_high_side_ua = {blocks['least_high_side2_a'] * 1e6:.3f}"]
    lines += [f"model_mean = {values['model_mean']:.6f}",
              f"model_start_x1_ua = {x1 * 1e6:.4f}",
              f"model_start_x2_ua = {x2 * 1e6:.4f}",
              f"model_start_us = {start * 1e6:.6f}",
              f"model_start_clipped = {clipped}",
              f"agreement_pct = {agreement:.4f}"]
    return lines


OVERLOAD_INPUT = 15e-6
OVERLOAD_PERIODS = 64


def figure_lines(command, folder, environment=None):
    """Runs one figures script of tools/ and returns its printed lines and figures."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                            env=environment or os.environ)
    if result.returncode != 0:
        raise BenchError(f"{os.path.basename(command[1])}: {result.stderr.strip()}")
    lines = result.stdout.strip().split("\n")
    return lines, dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))


def bench_overload(folder):
    """The input held at iover for 64 periods, then stepped to iin; recovery figures."""
    iover = current_setting("iover", OVERLOAD_INPUT)
    iin = dc_input()
    run_deck("modulator_overload.sp", "run", folder, defaults={"iover": iover, "iin": iin})
    vddd = setting("SIGNOFF_VDDD")
    lines, figures = figure_lines(
        ["tclsh", os.path.join(ROOT, "tools", "overload_figures.tcl"),
         os.path.join(folder, "bitstream.txt"), "-vddd", vddd,
         "-step", f"{OVERLOAD_PERIODS * PERIOD:.9g}", "-target", f"{iin / FULL_SCALE:.9g}"],
        folder)
    for name in ("first_change_periods", "recovery_periods"):
        if name not in figures:
            raise BenchError(f"overload_figures printed no {name}")
    return [f"overload_ua = {iover * 1e6:.4f}", f"input_ua = {iin * 1e6:.4f}"] + lines


SINE_INPUT = FULL_SCALE * 10 ** (-3 / 20)
SINE_FREQUENCY = 12.5e3
SINE_PERIODS = 2048

# The record holds two cycles of the tone, and a 1-bit loop's harmonics on
# it move by many dB when the input amplitude or a UGF moves by a few parts
# in a thousand. So the model also runs SPREAD_RECORDS records with the
# amplitude and the first UGF drawn evenly within SPREAD_AMPLITUDE and
# SPREAD_UGF1 of their own, and the transistors' figures are set against the
# median and the worst of them as well as against the model's own record.
SPREAD_RECORDS = 32
SPREAD_AMPLITUDE = 0.002
SPREAD_UGF1 = 0.005
SPREAD_SEED = 7003
SPREAD_FIGURES = ("hd2_dbc", "hd3_dbc", "in_band_error_dbfs")


def spread_draws(records=SPREAD_RECORDS, seed=SPREAD_SEED):
    """Relative changes of the amplitude and of the first UGF, one pair a record."""
    draws = np.random.default_rng(seed).uniform(-1.0, 1.0, (records, 2))
    return [(SPREAD_AMPLITUDE * amplitude, SPREAD_UGF1 * ugf) for amplitude, ugf in draws]


def spread_figures(records):
    """Median and worst (highest) of each distortion figure over the records."""
    if not records:
        raise BenchError("no model records to take a spread of")
    summary = {}
    for name in SPREAD_FIGURES:
        values = [record[name] for record in records]
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"a model record gives {name} that is not finite")
        summary[name] = (float(np.median(values)), max(values))
    return summary


def frequency_setting(name, default):
    """A frequency in hertz from SIGNOFF_NAME (12.5k, 12500), or the default."""
    value = run_value(name, default, {"k": 1e3, "K": 1e3}, "12.5k or 12500")
    if not 0 < value < 50e3 / 3:
        raise BenchError(f"{name} = {value:g} Hz: the third harmonic must lie in the 50 kHz band")
    return value


def transistor_bits(path, vddd):
    """Decisions of a bitstream.txt: BS at each CKS rise, with the rise times."""
    data = read_columns(path, 3)
    time, bs, cks = data[:, 0], data[:, 1], data[:, 2]
    edges = rising_crossings(time, cks, vddd / 2)
    levels = np.interp(edges, time, bs)
    if np.any(np.abs(levels - vddd / 2) < 0.25 * vddd):
        raise BenchError(f"{path}: BS is not clear of VDDD/2 at a CKS rise")
    return (levels > vddd / 2).astype(float), edges


def bench_sine(folder):
    """The whole transistor modulator and the loop model on one sine, reduced alike."""
    import model_sweep
    import sine_fit

    amplitude = current_setting("iamp", SINE_INPUT)
    frequency = frequency_setting("fsig", SINE_FREQUENCY)
    if not 0 < amplitude <= FULL_SCALE:
        raise BenchError(f"iamp = {amplitude:.4g} A must lie above 0 and within full scale")
    run = run_deck("modulator_sine.sp", "run", folder, defaults={"iamp": amplitude, "fsig": frequency})
    vddd = number(setting("SIGNOFF_VDDD"), "SIGNOFF_VDDD")
    bits, edges = transistor_bits(os.path.join(folder, "bitstream.txt"), vddd)
    bits = bits[edges > SETTLE_PERIODS * PERIOD][:SINE_PERIODS]
    if len(bits) < SINE_PERIODS:
        raise BenchError(f"{len(bits)} decisions after the settling periods, {SINE_PERIODS} needed")
    fs = 1 / PERIOD
    try:
        transistors = sine_fit.figures(2 * bits - 1, fs, frequency)
        params, blocks, density = block_runs(folder, transient_dac=True, noise=False)
        path = write_params(folder, params)
        model = model_sweep.Model(MODEL, folder, path)
        model_bits = model.run("sine", SETTLE_PERIODS + SINE_PERIODS, input_dc_a=0.0,
                               input_amp_a=amplitude, input_freq_hz=frequency)
        modelled = sine_fit.figures(2.0 * model_bits[SETTLE_PERIODS:] - 1, fs, frequency)
        spread = model_spread(model, amplitude, frequency, float(params["ugf1_hz"]))
    except (sine_fit.FitError, model_sweep.SweepError) as problem:
        raise BenchError(str(problem)) from None
    lines = [f"amplitude_ua = {amplitude * 1e6:.4f}", f"frequency_hz = {frequency:.1f}",
             f"periods = {SINE_PERIODS}"]
    for source, values in (("transistor", transistors), ("model", modelled)):
        lines += [f"{source}_{name} = {value:.2f}" for name, value in values.items()]
    lines += [f"hd2_excess_db = {transistors['hd2_dbc'] - modelled['hd2_dbc']:.2f}",
              f"hd3_excess_db = {transistors['hd3_dbc'] - modelled['hd3_dbc']:.2f}"]
    return lines + spread_lines(spread, transistors)


def model_spread(model, amplitude, frequency, ugf1):
    """The loop model's figures on the spread records; median and worst of each."""
    import sine_fit
    records = []
    for index, (amplitude_change, ugf_change) in enumerate(spread_draws()):
        bits = model.run(f"sine_spread_{index:02d}", SETTLE_PERIODS + SINE_PERIODS,
                         input_dc_a=0.0, input_amp_a=amplitude * (1 + amplitude_change),
                         input_freq_hz=frequency, ugf1_hz=ugf1 * (1 + ugf_change))
        records.append(sine_fit.figures(2.0 * bits[SETTLE_PERIODS:] - 1, 1 / PERIOD, frequency))
    return spread_figures(records)


def spread_lines(spread, transistors):
    """Printed lines of a spread and the transistors' excess over its medians."""
    lines = [f"model_spread_records = {SPREAD_RECORDS}"]
    for name in SPREAD_FIGURES:
        median, worst = spread[name]
        lines += [f"model_spread_median_{name} = {median:.2f}",
                  f"model_spread_worst_{name} = {worst:.2f}"]
    lines += [f"hd2_excess_over_median_db = {transistors['hd2_dbc'] - spread['hd2_dbc'][0]:.2f}",
              f"hd3_excess_over_median_db = {transistors['hd3_dbc'] - spread['hd3_dbc'][0]:.2f}"]
    return lines


POWER_FROM = 6e-6
POWER_TO = 12e-6
SUPPLIES = {"VDDA": "vsa", "VDDD": "vsd"}


def split_supplies(text):
    """The top netlist with each block's supply pins on 0 V sources of their own.

    Returns the new netlist and the (block, supply, source) of each source.
    """
    lines, sources, inside = [], [], False
    for line in text.split("\n"):
        words = line.split()
        if words[:2] == [".subckt", "modulator"]:
            inside = True
        elif words[:1] == [".ends"]:
            if not inside:
                raise BenchError("netlist/modulator.spice: .ends without .subckt modulator")
            for block, supply, source in sources:
                lines.append(f"{source} {supply} {supply.lower()}_{block} 0")
            inside = False
        elif inside and words and words[0].lower().startswith("x"):
            block = words[0].lower()
            for supply, prefix in SUPPLIES.items():
                if supply in words[1:-1]:
                    words = [words[0]] + [f"{supply.lower()}_{block}" if word == supply else word
                                          for word in words[1:-1]] + [words[-1]]
                    sources.append((block, supply, f"{prefix}_{block}"))
            line = " ".join(words)
        elif inside and words and words[0].startswith("+"):
            raise BenchError("netlist/modulator.spice: a continued instance line is not split")
        lines.append(line)
    if not sources:
        raise BenchError("netlist/modulator.spice: no block with a VDDA or VDDD pin")
    return "\n".join(lines), sources


def bench_power(folder):
    """Mean supply current and power of each block over 6 to 12 us of the half-scale run."""
    iin = dc_input()
    with open(os.path.join(ROOT, "netlist", "modulator.spice")) as handle:
        split, sources = split_supplies(handle.read())
    netlist = os.path.join(folder, "modulator_split.spice")
    with open(netlist, "w") as handle:
        handle.write("* written by tools/loop_bench.py (bench power) from netlist/modulator.spice:\n"
                     "* each block's supply pins on 0 V sources of their own\n" + split)
    vectors = " ".join(f"i(v.xdut.{source})" for block, supply, source in sources)
    top = os.path.join(ROOT, "netlist", "modulator.spice")
    text = deck_text("modulator_power.sp", {"iin": iin})
    if text.count(f".include {top}") != 1 or text.count("SUPPLY_SOURCES") != 2:
        raise BenchError("modulator_power.sp does not include the top once and list SUPPLY_SOURCES twice")
    text = text.replace(f".include {top}", f".include {netlist}").replace("SUPPLY_SOURCES", vectors)
    run_text(text, "run", folder)
    data = read_columns(os.path.join(folder, "supplies.txt"), 3 + len(sources))
    time = data[:, 0]
    vdd = {"VDDA": number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD"),
           "VDDD": number(setting("SIGNOFF_VDDD"), "SIGNOFF_VDDD")}
    totals = {"VDDA": -mean_over(time, data[:, 1], POWER_FROM, POWER_TO),
              "VDDD": -mean_over(time, data[:, 2], POWER_FROM, POWER_TO)}
    lines = [f"input_ua = {iin * 1e6:.4f}"]
    split_sum = {"VDDA": 0.0, "VDDD": 0.0}
    power = 0.0
    for column, (block, supply, source) in enumerate(sources, start=3):
        current = mean_over(time, data[:, column], POWER_FROM, POWER_TO)
        split_sum[supply] += current
        power += current * vdd[supply]
        lines.append(f"{block[1:]}_{supply.lower()}_ua = {current * 1e6:.2f}")
    for supply in SUPPLIES:
        lines.append(f"total_{supply.lower()}_ua = {totals[supply] * 1e6:.2f}")
        if abs(split_sum[supply] - totals[supply]) > 0.01 * abs(totals[supply]) + 1e-9:
            raise BenchError(f"the blocks' {supply} currents add up to {split_sum[supply]:.4g} A,"
                             f" the supply gives {totals[supply]:.4g} A")
    lines.append(f"power_mw = {power * 1e3:.4f}")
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
           "coefficients": bench_coefficients, "overload": bench_overload, "sine": bench_sine,
           "power": bench_power}
# Run parameters that each bench reads
PARAMETERS = {"modulator": {"iin"}, "overload": {"iover", "iin"}, "sine": {"iamp", "fsig"}, "power": {"iin"}}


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
        check_parameters(PARAMETERS.get(options.bench, set()))
        write_spiceinit(folder)
        lines = BENCHES[options.bench](folder)
    except BenchError as problem:
        print(f"loop_bench {options.bench}: {problem}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
