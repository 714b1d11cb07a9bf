#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_sequence.py   seeded input noise for the loop model
# ---------------------------------------------------------------------------
"""Per-period input noise for the loop model, shaped to a density table.

The table is a .noise estimate of the input-referred current noise: two
columns, frequency in Hz and one-sided density in A/sqrt(Hz), '#' comments.
ngspice has no periodic noise analysis, so a clocked circuit's noise is taken
from .noise and held over each period here. The density is interpolated in
log-log between rows and held flat beyond the first and last rows, up to
fs/2. The output has one value in amperes per line.
"""

import argparse
import math
import os
import sys

import numpy

FS_HZ = 12.8e6


class NoiseError(Exception):
    pass


# ---------------------------------------------------------------------------
# Density table
# ---------------------------------------------------------------------------

def parse_table(text, name="table"):
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise NoiseError(f"{name} line {number}: expected frequency and density, "
                             f"got {len(fields)} fields")
        try:
            frequency, density = (float(field) for field in fields)
        except ValueError:
            raise NoiseError(f"{name} line {number}: {' '.join(fields)!r} "
                             "is not two numbers") from None
        if not (math.isfinite(frequency) and frequency > 0.0):
            raise NoiseError(f"{name} line {number}: frequency must be more than 0 Hz")
        if not (math.isfinite(density) and density > 0.0):
            raise NoiseError(f"{name} line {number}: density must be more than 0")
        if rows and frequency <= rows[-1][0]:
            raise NoiseError(f"{name} line {number}: frequencies must increase")
        rows.append((frequency, density))
    if len(rows) < 2:
        raise NoiseError(f"{name} holds {len(rows)} rows, at least 2 are needed")
    return numpy.array(rows)


def read_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as problem:
        raise NoiseError(f"cannot read {path}: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise NoiseError(f"{path} is not a text table") from None
    return parse_table(text, path)


def density_at(table, frequencies):
    frequencies = numpy.maximum(numpy.asarray(frequencies, dtype=float), table[0, 0])
    return numpy.exp(numpy.interp(numpy.log(frequencies), numpy.log(table[:, 0]),
                                  numpy.log(table[:, 1])))


# ---------------------------------------------------------------------------
# Sequence
# ---------------------------------------------------------------------------

def make_sequence(table, count, seed, fs=FS_HZ):
    """White Gaussian noise of unit variance, shaped in the frequency domain.

    Unit-variance white noise has the one-sided density 2/fs, so each bin is
    scaled by density * sqrt(fs/2). The hold over a period adds a sinc droop
    of under 0.001 dB at 50 kHz, which is left in."""
    if count < 2:
        raise NoiseError(f"count must be 2 or more, got {count}")
    if seed < 0:
        raise NoiseError(f"seed must not be negative, got {seed}")
    if not (fs > 0 and math.isfinite(fs)):
        raise NoiseError(f"the sample rate must be a positive number, got {fs}")
    generator = numpy.random.default_rng(seed)
    white = generator.standard_normal(count)
    frequencies = numpy.fft.rfftfreq(count, 1.0 / fs)
    shaped = numpy.fft.rfft(white) * density_at(table, frequencies) * math.sqrt(fs / 2.0)
    return numpy.fft.irfft(shaped, n=count)


def write_sequence(values, path):
    """Written beside the target and renamed, so a failed run leaves no half file."""
    partial = f"{path}.partial"
    try:
        with open(partial, "w", encoding="ascii") as handle:
            for value in values:
                handle.write(f"{value:.9e}\n")
        os.replace(partial, path)
    except OSError as problem:
        if os.path.exists(partial):
            os.remove(partial)
        raise NoiseError(f"cannot write {path}: {problem.strerror}") from None


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("table", help="density table from a .noise estimate")
    parser.add_argument("output", help="file of per-period values in amperes")
    parser.add_argument("--count", type=int, required=True, help="number of periods")
    parser.add_argument("--seed", type=int, required=True, help="integer seed")
    parser.add_argument("--fs", type=float, default=FS_HZ, help="sample rate in Hz")
    options = parser.parse_args(arguments)
    try:
        values = make_sequence(read_table(options.table), options.count, options.seed,
                               options.fs)
        write_sequence(values, options.output)
    except NoiseError as problem:
        print(f"noise_sequence: {problem}", file=sys.stderr)
        return 1
    print(f"rms_a = {float(numpy.sqrt(numpy.mean(values ** 2))):.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
