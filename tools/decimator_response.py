#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# decimator_response.py   frequency response of the RTL decimator
# ---------------------------------------------------------------------------
"""Frequency response of rtl/sinc3_decimator.sv from its own impulse response.

Two copies of the decimator run side by side in Icarus, one on a background
of zeros (-1 at its input) and one with single bits flipped to 1 (+1). Each
flip adds twice the impulse response, sampled at the word phase, to the
words that follow it. The flips are 4 x 128 + 1 bits apart, longer than the
382-tap response, so no two flips meet in a word and the 128 flips land on
all 128 word phases. Word m holds every bit up to bit 128 m - 1 after reset.

The taps must equal the closed-form sinc-cubed taps (three boxcars of 128
convolved) exactly. Droop is the loss in dB against DC. Alias rejection over
a band of 0 to B is the least loss against DC over every frequency up to
6.4 MHz that lies within B of a multiple of the 100 kHz word rate, which is
everything that folds onto 0 to B. With B = 50 kHz the worst case is the
band edge itself, so the rejection is also given for B = 20 kHz and 10 kHz.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FS_HZ   = 12.8e6
RATIO   = 128
ORDER   = 3
TAPS    = ORDER * (RATIO - 1) + 1
WORD_HZ = FS_HZ / RATIO
BAND_HZ = 50e3

# Flip pattern
FLIP_START   = 256
FLIP_SPACING = 4 * RATIO + 1
FLIPS        = RATIO
FLIP_BITS    = FLIP_START + FLIP_SPACING * FLIPS + 2 * RATIO

# Figures
GRID_HZ     = 10.0
DROOP_HZ    = (10e3, 20e3, 50e3)
ALIAS_HZ    = (50e3, 20e3, 10e3)
LOSS_DB     = (0.1, 1.0, 3.0)
PLOT_TOP_HZ = 400e3
PLOT_FLOOR  = -140.0
RUN_TIMEOUT = 300

RUN_FOLDER = os.path.join(ROOT, "build", "decimator_response")
RTL        = os.path.join(ROOT, "rtl", "sinc3_decimator.sv")
BENCH      = os.path.join(ROOT, "tb", "decimator_impulse_tb.sv")


class ResponseError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reference taps
# ---------------------------------------------------------------------------

def closed_form_taps(ratio=RATIO, order=ORDER):
    box = numpy.ones(ratio, dtype=numpy.int64)
    taps = numpy.ones(1, dtype=numpy.int64)
    for _ in range(order):
        taps = numpy.convolve(taps, box)
    return taps


def flip_positions():
    return [FLIP_START + FLIP_SPACING * index for index in range(FLIPS)]


# ---------------------------------------------------------------------------
# Bench in Icarus
# ---------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ResponseError(f"{name} is not installed")
    return path


def run_logged(command, log):
    try:
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=RUN_TIMEOUT, check=False)
    except subprocess.TimeoutExpired:
        raise ResponseError(f"{os.path.basename(command[0])} ran longer than "
                            f"{RUN_TIMEOUT} s; see {log}") from None
    if result.returncode != 0:
        raise ResponseError(f"{os.path.basename(command[0])} failed with exit code "
                            f"{result.returncode}; see {log}")


def run_bench(run_folder, rtl=RTL, bench=BENCH):
    for path in (rtl, bench):
        if not os.path.isfile(path):
            raise ResponseError(f"{path} does not exist")
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    os.makedirs(run_folder, exist_ok=True)

    image = os.path.join(run_folder, "decimator_impulse_tb.vvp")
    if os.path.exists(image):
        os.remove(image)
    run_logged([iverilog, "-g2012", "-o", image, bench, rtl],
               os.path.join(run_folder, "compile.log"))

    log = os.path.join(run_folder, "bench.log")
    run_logged([vvp, "-n", image, f"+start={FLIP_START}", f"+spacing={FLIP_SPACING}",
                f"+flips={FLIPS}", f"+bits={FLIP_BITS}"], log)
    return log


# ---------------------------------------------------------------------------
# Words and taps
# ---------------------------------------------------------------------------

WORD_LINE    = re.compile(r"^word (\S+) (\S+) (\S+)$")
SUMMARY_LINE = re.compile(r"^decimator_impulse_tb summary: words = (\d+) "
                          r"unknown_outputs = (\d+) valid_mismatch = (\d+)$")
NUMBER       = re.compile(r"^-?\d+$")


def parse_log(text, name="bench log"):
    """Background and flipped words in order, as two integer arrays."""
    base, flip = [], []
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        match = WORD_LINE.match(line)
        if match:
            index, first, second = match.groups()
            if "x" in (first + second).lower() or "z" in (first + second).lower():
                raise ResponseError(f"{name} line {number}: word {index} is unknown")
            if not all(NUMBER.match(field) for field in (index, first, second)):
                raise ResponseError(f"{name} line {number}: garbled word line {line!r}")
            if int(index) != len(base):
                raise ResponseError(f"{name} line {number}: word {index} out of order, "
                                    f"expected word {len(base)}")
            base.append(int(first))
            flip.append(int(second))
            continue
        match = SUMMARY_LINE.match(line)
        if match:
            summary = [int(value) for value in match.groups()]
        elif line.startswith("word") or line.startswith("decimator_impulse_tb"):
            raise ResponseError(f"{name} line {number}: garbled line {line!r}")

    if summary is None:
        raise ResponseError(f"{name} holds no summary line, so the bench did not finish")
    words, unknown, mismatch = summary
    if unknown:
        raise ResponseError(f"{name}: {unknown} unknown output values")
    if mismatch:
        raise ResponseError(f"{name}: valid differs between the two decimators "
                            f"{mismatch} times")
    if words != len(base):
        raise ResponseError(f"{name}: summary counts {words} words, the log lists {len(base)}")
    return numpy.array(base, dtype=numpy.int64), numpy.array(flip, dtype=numpy.int64)


def taps_from_words(base, flip, ratio=RATIO):
    """Impulse response at the bit rate, FLIP_SPACING taps long."""
    positions = flip_positions()
    if len(base) != len(flip):
        raise ResponseError("the two word streams differ in length")
    last_end = ratio * (len(base) - 1) - 1
    if last_end < positions[-1] + FLIP_SPACING - 1:
        raise ResponseError(f"{len(base)} words do not reach the end of the last flip's "
                            f"response")

    taps = numpy.zeros(FLIP_SPACING, dtype=numpy.int64)
    seen = numpy.zeros(FLIP_SPACING, dtype=int)
    difference = flip - base
    for word, step in enumerate(difference):
        if step % 2:
            raise ResponseError(f"word {word} moves by {step}, an odd step for a flip of 2")
        end = ratio * word - 1
        earlier = [position for position in positions if position <= end]
        if not earlier:
            if step:
                raise ResponseError(f"word {word} moves by {step} before the first flip, "
                                    f"so it holds a bit after bit {ratio} m - 1")
            continue
        lag = end - earlier[-1]
        if lag >= FLIP_SPACING:
            if step:
                raise ResponseError(f"word {word} moves by {step}, {lag} bits after "
                                    f"the last flip")
            continue
        taps[lag] = step // 2
        seen[lag] += 1

    if numpy.any(seen != 1):
        missing = int(numpy.argmax(seen != 1))
        raise ResponseError(f"tap {missing} is taken {seen[missing]} times, not once")
    return taps


def check_taps(taps, reference=None):
    """Raises unless the taps equal the closed form exactly, zero-padded."""
    if reference is None:
        reference = closed_form_taps()
    taps = numpy.asarray(taps)
    if taps.ndim != 1 or len(taps) < len(reference):
        raise ResponseError(f"the response holds {taps.size} taps, "
                            f"the closed form {len(reference)}")
    padded = numpy.zeros(len(taps), dtype=numpy.int64)
    padded[:len(reference)] = reference
    wrong = numpy.flatnonzero(taps != padded)
    if not len(wrong):
        return

    first = int(wrong[0])
    message = (f"{len(wrong)} taps differ from the closed-form sinc-cubed taps, "
               f"first tap {first} is {int(taps[first])}, expected {int(padded[first])}")
    for shift in range(1, RATIO):
        if numpy.array_equal(taps[shift:shift + len(reference)], reference):
            message += f"; the taps match the closed form delayed by {shift} bits"
            break
    raise ResponseError(message)


def check_background(base, taps, ratio=RATIO):
    """Full words of the all-minus-one background must read minus the DC gain."""
    full = [word for word in range(len(base)) if ratio * word - 1 >= len(taps) - 1]
    wrong = [word for word in full if base[word] != -int(numpy.sum(taps))]
    if not full:
        raise ResponseError("no background word spans the whole response")
    if wrong:
        raise ResponseError(f"background word {wrong[0]} is {int(base[wrong[0]])}, "
                            f"expected {-int(numpy.sum(taps))}")


# ---------------------------------------------------------------------------
# Response and figures
# ---------------------------------------------------------------------------

def loss_db(taps, frequencies, fs=FS_HZ):
    """Loss against DC in dB, positive, at each frequency."""
    taps = numpy.asarray(taps, dtype=float)
    frequencies = numpy.atleast_1d(numpy.asarray(frequencies, dtype=float))
    gain = numpy.sum(taps)
    if gain == 0:
        raise ResponseError("the taps sum to zero, so there is no DC gain")
    lags = numpy.arange(len(taps))
    phase = numpy.exp(-2j * math.pi * numpy.outer(frequencies, lags) / fs)
    magnitude = numpy.abs(phase @ taps) / abs(gain)
    return -20.0 * numpy.log10(numpy.maximum(magnitude, 1e-300))


def grid_loss_db(taps, fs=FS_HZ, step=GRID_HZ):
    """Loss against DC from 0 to fs / 2 on a grid of step."""
    length = int(round(fs / step))
    if length < 2 * len(taps):
        raise ResponseError(f"a grid of {step:g} Hz is too coarse for {len(taps)} taps")
    taps = numpy.asarray(taps, dtype=float)
    magnitude = numpy.abs(numpy.fft.rfft(taps, length)) / abs(numpy.sum(taps))
    frequencies = numpy.arange(len(magnitude)) * fs / length
    return frequencies, -20.0 * numpy.log10(numpy.maximum(magnitude, 1e-300))


def loss_edge_hz(taps, loss, fs=FS_HZ, word_hz=WORD_HZ):
    """Frequency at which the loss first reaches loss dB, to 0.01 Hz."""
    low, high = 0.0, word_hz * 0.999
    if loss_db(taps, high, fs)[0] < loss:
        raise ResponseError(f"the loss stays under {loss:g} dB up to the word rate")
    while high - low > 0.01:
        middle = 0.5 * (low + high)
        if loss_db(taps, middle, fs)[0] < loss:
            low = middle
        else:
            high = middle
    return low


def alias_rejection(frequencies, losses, band, word_hz=WORD_HZ):
    """Least loss and its frequency over everything that folds onto 0 to band."""
    nearest = numpy.maximum(numpy.round(frequencies / word_hz), 1)
    folds = numpy.abs(frequencies - nearest * word_hz) <= band + 1e-6
    if not numpy.any(folds):
        raise ResponseError(f"no frequency of the grid folds onto 0 to {band:g} Hz")
    worst = int(numpy.argmin(numpy.where(folds, losses, numpy.inf)))
    return float(losses[worst]), float(frequencies[worst])


def figures_of(taps, fs=FS_HZ):
    figures = {"taps": len(numpy.trim_zeros(numpy.asarray(taps), "b")),
               "dc_gain": int(numpy.sum(taps))}
    for frequency, loss in zip(DROOP_HZ, loss_db(taps, DROOP_HZ, fs)):
        figures[f"droop_{frequency / 1e3:g}khz_db"] = float(loss)
    for loss in LOSS_DB:
        figures[f"band_{loss:g}db_hz".replace(".", "p")] = loss_edge_hz(taps, loss, fs)

    frequencies, losses = grid_loss_db(taps, fs)
    for band in ALIAS_HZ:
        rejection, worst = alias_rejection(frequencies, losses, band, fs / RATIO)
        suffix = "" if band == BAND_HZ else f"_{band / 1e3:g}khz"
        figures[f"alias_rejection{suffix}_db"] = rejection
        figures[f"alias_worst{suffix}_hz"] = worst
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        if isinstance(value, int):
            text = str(value)
        elif name.endswith("_hz"):
            text = f"{value:.0f}"
        else:
            text = f"{value:.3f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Plot
# ---------------------------------------------------------------------------

def plot(taps, path, source):
    if not path.lower().endswith(".png"):
        raise ResponseError(f"{path}: the plot is written as PNG and needs a .png name")
    folder = os.path.dirname(os.path.abspath(path))
    if not os.path.isdir(folder):
        raise ResponseError(f"{folder} is not a folder")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        raise ResponseError("matplotlib is missing; make decimator-response installs it") \
            from None

    frequencies = numpy.arange(0.0, PLOT_TOP_HZ + 1.0, 250.0)
    gain = numpy.maximum(-loss_db(taps, frequencies), PLOT_FLOOR)

    figure, axis = plt.subplots(figsize=(6.0, 4.0))
    axis.plot(frequencies / 1e3, gain, linewidth=0.8)
    axis.axvline(BAND_HZ / 1e3, color="tab:red", linestyle="--", linewidth=0.8,
                 label="50 kHz band edge")
    axis.axvline(WORD_HZ / 1e3, color="tab:green", linestyle=":", linewidth=1.0,
                 label="100 kHz word rate")
    axis.set_xlim(0, PLOT_TOP_HZ / 1e3)
    axis.set_ylim(PLOT_FLOOR, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("magnitude against DC (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.suptitle(f"sinc3_decimator.sv response, impulse response under Icarus ({source})",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def read_log(path):
    try:
        with open(path, encoding="ascii") as handle:
            return handle.read()
    except OSError as problem:
        raise ResponseError(f"cannot read {path}: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise ResponseError(f"{path} is not a text bench log") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--run", default=RUN_FOLDER, help="run folder of the Icarus bench")
    parser.add_argument("--rtl", default=RTL, help="decimator source")
    parser.add_argument("--bench", default=BENCH, help="impulse bench source")
    parser.add_argument("--log", help="words from this bench log instead of a new run")
    parser.add_argument("--plot", metavar="PATH", help="PNG of the magnitude response")
    options = parser.parse_args(arguments)

    try:
        if options.log:
            log = options.log
            source = os.path.relpath(os.path.abspath(log), ROOT)
        else:
            log = run_bench(options.run, options.rtl, options.bench)
            source = os.path.relpath(os.path.abspath(options.run), ROOT)
        base, flip = parse_log(read_log(log), log)
        taps = taps_from_words(base, flip)
        check_taps(taps)
        check_background(base, taps)
        figures = figures_of(taps)
        if not options.log:
            numpy.savetxt(os.path.join(options.run, "taps.txt"),
                          numpy.trim_zeros(taps, "b"), fmt="%d")
        if options.plot:
            plot(taps, options.plot, source)
    except ResponseError as problem:
        print(f"decimator_response: {problem}", file=sys.stderr)
        return 1

    text = format_figures(figures)
    if not options.log:
        with open(os.path.join(options.run, "figures.txt"), "w") as handle:
            handle.write(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
