#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_sweep.py   sweeps of the loop model
# ---------------------------------------------------------------------------
"""Sweeps of the compiled loop model (model/model_run.sv).

--model takes a .vvp file, which runs under Icarus's vvp, or a Verilator
binary of the same sources, which runs on its own about 50 times faster.

The parameter file holds the block figures. Each subcommand changes only
the input, period count, start state and jitter fields that it sets, runs
the model once per point in the given folder and prints its figures as
`name = value` lines. Tables are printed as plain columns.
"""

import argparse
import math
import os
import subprocess
import sys

import numpy

import noise_sequence
import spectrum

FULL_SCALE_A     = 10e-6
SIGNAL_TARGET_HZ = 5e3
NOISE_SEED_SWEEP = 20251

DEFAULT_AMPLITUDES = "-60,-40,-20,-12,-6,-4,-2,-1"


class SweepError(Exception):
    pass


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------

def read_params(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as problem:
        raise SweepError(f"cannot read parameter file {path}: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise SweepError(f"{path} is not a text parameter file") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise SweepError(f"{path} line {number}: expected \"name value\", "
                             f"got {len(fields)} fields")
        if fields[0] in figures:
            raise SweepError(f"{path} line {number}: \"{fields[0]}\" is given twice")
        figures[fields[0]] = fields[1]
    if "tper" not in figures:
        raise SweepError(f"{path}: no value for \"tper\"")
    try:
        period = float(figures["tper"])
    except ValueError:
        raise SweepError(f"{path}: tper must be a number, got \"{figures['tper']}\"") from None
    if not (math.isfinite(period) and period > 0.0):
        raise SweepError(f"{path}: tper must be more than 0")
    return figures


def write_params(figures, path):
    with open(path, "w", encoding="utf-8") as handle:
        for name, value in figures.items():
            handle.write(f"{name} {value}\n")


# ---------------------------------------------------------------------------
# Model runs
# ---------------------------------------------------------------------------

class Model:
    def __init__(self, model, folder, params, density=None, seed=NOISE_SEED_SWEEP):
        if not os.path.isfile(model):
            raise SweepError(f"compiled model {model} does not exist")
        if not os.path.isdir(folder):
            raise SweepError(f"run folder {folder} does not exist")
        self.model = os.path.abspath(model)
        self.folder = os.path.abspath(folder)
        self.figures = read_params(params)
        self.fs = 1.0 / float(self.figures["tper"])
        self.density = noise_sequence.read_table(density) if density else None
        self.seed = seed

    def run(self, tag, periods, **overrides):
        figures = dict(self.figures)
        figures["periods"] = str(periods)
        for name, value in overrides.items():
            figures[name] = repr(float(value))
        params = os.path.join(self.folder, f"{tag}.params")
        bits = os.path.join(self.folder, f"{tag}.bits")
        write_params(figures, params)
        if os.path.exists(bits):
            os.remove(bits)

        command = [self.model, f"+params={params}", f"+bits={bits}"]
        if self.model.endswith(".vvp"):
            command = ["vvp", "-n"] + command
        if self.density is not None:
            noise = os.path.join(self.folder, f"{tag}.noise")
            values = noise_sequence.make_sequence(self.density, periods, self.seed, self.fs)
            noise_sequence.write_sequence(values, noise)
            command.append(f"+noise={noise}")

        try:
            result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        except OSError as problem:
            raise SweepError(f"cannot run {command[0]}: {problem.strerror}") from None
        output = result.stdout + result.stderr
        if result.returncode != 0 or "model_run: done" not in output:
            lines = [line.strip() for line in output.splitlines()
                     if "model_run:" in line or "fatal" in line.lower()
                     or "error" in line.lower()]
            reason = "; ".join(lines[:3]) or f"exit status {result.returncode}"
            raise SweepError(f"model run {tag} failed: {reason}")
        return read_bitstream(bits, periods)


def read_bitstream(path, periods):
    try:
        with open(path, encoding="ascii") as handle:
            text = "".join(handle.read().split())
    except (OSError, UnicodeDecodeError):
        raise SweepError(f"the model wrote no readable bitstream {path}") from None
    if len(text) != periods or text.strip("01"):
        raise SweepError(f"{path} holds {len(text)} characters, "
                         f"{periods} bits of '0' or '1' expected")
    return numpy.frombuffer(text.encode(), dtype=numpy.uint8) - ord("0")


def bipolar_mean(bits):
    return float(numpy.mean(2.0 * bits - 1.0))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def signal_frequency(periods, fs):
    """Odd bin nearest the target, so the tone is coherent and its
    harmonics fall on bins of their own. Short records take the first odd
    bin whose main lobe clears the DC bins."""
    resolution = fs / periods
    lowest = 2 * spectrum.LOBE_BINS + 1
    center = max(2 * math.floor(SIGNAL_TARGET_HZ / resolution / 2) + 1, lowest)
    return center * resolution


def sine_sndr(model, tag, periods, amplitude_dbfs, **overrides):
    frequency = signal_frequency(periods, model.fs)
    bits = model.run(tag, periods, input_dc_a=0.0,
                     input_amp_a=FULL_SCALE_A * 10 ** (amplitude_dbfs / 20),
                     input_freq_hz=frequency, **overrides)
    return spectrum.analyse(2.0 * bits - 1.0, model.fs, frequency)


def sweep_sndr(model, amplitudes, periods):
    print(f"{'amplitude_dbfs':>15} {'signal_dbfs':>12} {'sndr_db':>8}")
    rows = []
    for amplitude in amplitudes:
        result = sine_sndr(model, f"sndr_{amplitude:+.2f}", periods, amplitude)
        rows.append((amplitude, result["sndr_db"]))
        print(f"{amplitude:15.2f} {result['signal_dbfs']:12.2f} {result['sndr_db']:8.2f}")
    peak_amplitude, peak = max(rows, key=lambda row: row[1])
    print(f"peak_sndr_db = {peak:.2f}")
    print(f"peak_amplitude_dbfs = {peak_amplitude:.2f}")
    # the window's DC bins keep the noise bins of a short record well above 20 Hz
    print(f"noise_from_hz = {spectrum.noise_from_hz(periods, model.fs):.1f}")


def sweep_offset(model, periods):
    bits = model.run("offset", periods, input_dc_a=0.0, input_amp_a=0.0, input_freq_hz=0.0)
    print(f"offset_pct = {100.0 * bipolar_mean(bits):.4f}")


def sweep_mean(model, start_x1, start_x2, input_dc, periods):
    bits = model.run("mean", periods, input_dc_a=input_dc, input_amp_a=0.0,
                     input_freq_hz=0.0, x1_init_a=start_x1, x2_init_a=start_x2)
    print(f"model_mean = {bipolar_mean(bits):.6f}")
    print("bitstream " + "".join(str(bit) for bit in bits))


def sweep_transfer(model, start, stop, steps, periods):
    print(f"{'input_fs':>10} {'mean':>10} {'error_pct':>10}")
    worst = 0.0
    for index, level in enumerate(numpy.linspace(start, stop, steps)):
        bits = model.run(f"transfer_{index:03d}", periods, input_dc_a=level * FULL_SCALE_A,
                         input_amp_a=0.0, input_freq_hz=0.0)
        mean = bipolar_mean(bits)
        error = 100.0 * (mean - level)
        worst = max(worst, abs(error))
        print(f"{level:10.4f} {mean:10.6f} {error:10.4f}")
    print(f"transfer_error_pct = {worst:.4f}")


def sweep_jitter(model, jitters_ps, amplitude, periods):
    print(f"{'jitter_ps':>10} {'sndr_db':>8}")
    for jitter in jitters_ps:
        result = sine_sndr(model, f"jitter_{jitter:g}ps", periods, amplitude,
                           jitter_rms_s=jitter * 1e-12)
        print(f"{jitter:10.2f} {result['sndr_db']:8.2f}")


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def number_list(text):
    try:
        values = [float(field) for field in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected numbers separated by commas, "
                                         f"got {text!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise argparse.ArgumentTypeError(f"{text!r} holds a value that is not finite")
    return values


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected a number, got {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"expected a finite number, got {text!r}")
    return value


def whole_from(minimum):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"expected a whole number, got {text!r}") from None
        if value < minimum:
            raise argparse.ArgumentTypeError(f"expected {minimum} or more, got {value}")
        return value
    return parse


def build_parser():
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--model", required=True,
                        help="model_run.vvp, or a Verilator binary of model_run")
    parser.add_argument("--folder", required=True, help="existing folder for the runs")
    parser.add_argument("--params", required=True, help="parameter file of block figures")
    parser.add_argument("--density", help="input noise density table (.noise estimate)")
    parser.add_argument("--seed", type=whole_from(0), default=NOISE_SEED_SWEEP,
                        help=f"seed of the noise sequence (default {NOISE_SEED_SWEEP})")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("sndr", help="SNDR against input amplitude")
    command.add_argument("--amplitudes", type=number_list, default=DEFAULT_AMPLITUDES,
                         help="dBFS list, comma separated")
    command.add_argument("--periods", type=whole_from(spectrum.MINIMUM_LENGTH),
                         default=32768)

    command = commands.add_parser("offset", help="bitstream mean at zero input")
    command.add_argument("--periods", type=whole_from(1), default=32768)

    command = commands.add_parser("mean", help="bitstream mean from given start states")
    command.add_argument("--start-x1", type=finite, required=True, help="amperes")
    command.add_argument("--start-x2", type=finite, required=True, help="amperes")
    command.add_argument("--input-dc", type=finite, required=True, help="amperes")
    command.add_argument("--periods", type=whole_from(1), default=384)

    command = commands.add_parser("transfer", help="DC transfer")
    command.add_argument("--from", dest="start", type=finite, default=-0.9,
                         help="first input, fraction of full scale")
    command.add_argument("--to", dest="stop", type=finite, default=0.9)
    command.add_argument("--steps", type=whole_from(2), default=19)
    command.add_argument("--periods", type=whole_from(1), default=16384)

    command = commands.add_parser("jitter", help="SNDR against edge jitter")
    command.add_argument("--rms", type=number_list, required=True, help="ps list")
    command.add_argument("--amplitude", type=finite, default=-3.0, help="dBFS")
    command.add_argument("--periods", type=whole_from(spectrum.MINIMUM_LENGTH),
                         default=32768)
    return parser


def joined_negatives(arguments):
    """argparse takes a value such as -2e-6 or -6,-3 for an option, so it
    is joined to the option before it."""
    joined = []
    for argument in arguments:
        if joined and joined[-1].startswith("--") and "=" not in joined[-1] \
                and argument.startswith("-"):
            try:
                [float(field) for field in argument.split(",")]
            except ValueError:
                pass
            else:
                joined[-1] = f"{joined[-1]}={argument}"
                continue
        joined.append(argument)
    return joined


def main(arguments=None):
    if arguments is None:
        arguments = sys.argv[1:]
    options = build_parser().parse_args(joined_negatives(arguments))
    try:
        if options.command == "jitter" and min(options.rms) < 0.0:
            raise SweepError("jitter rms values must not be negative")
        if options.command == "transfer" and max(abs(options.start), abs(options.stop)) > 1.5:
            raise SweepError("transfer inputs must lie within 1.5 of full scale")

        model = Model(options.model, options.folder, options.params, options.density,
                      options.seed)
        if options.command == "sndr":
            sweep_sndr(model, options.amplitudes, options.periods)
        elif options.command == "offset":
            sweep_offset(model, options.periods)
        elif options.command == "mean":
            sweep_mean(model, options.start_x1, options.start_x2, options.input_dc,
                       options.periods)
        elif options.command == "transfer":
            sweep_transfer(model, options.start, options.stop, options.steps, options.periods)
        elif options.command == "jitter":
            sweep_jitter(model, options.rms, options.amplitude, options.periods)
    except (SweepError, spectrum.SpectrumError, noise_sequence.NoiseError) as problem:
        print(f"model_sweep: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
