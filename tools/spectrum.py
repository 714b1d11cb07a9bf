#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spectrum.py   SNDR of a modulator bitstream
# ---------------------------------------------------------------------------
"""SNDR and signal level of a bitstream in the 20 Hz to 50 kHz band.

The bits are mapped to +-1 and windowed with a periodic 4-term
Blackman-Harris window, whose highest sidelobe lies about 92 dB under the
main lobe and whose main lobe spans 4 bins either side of a tone. The signal
keeps the 9 bins from k0 - 4 to k0 + 4 around the fundamental k0, less any
DC bin. Noise and distortion are every other bin from 20 Hz to 50 kHz, less
the DC bins 0 to 4. 0 dBFS is a full-scale sine, amplitude 1 on the +-1
scale. A coherent tone puts no power outside its main lobe.
"""

import argparse
import math
import sys

import numpy

FS_HZ          = 12.8e6
BAND_LOW_HZ    = 20.0
BAND_HIGH_HZ   = 50e3
LOBE_BINS      = 4
MINIMUM_LENGTH = 1024

# 4-term Blackman-Harris, -92 dB
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)


class SpectrumError(Exception):
    pass


# ---------------------------------------------------------------------------
# Input
# ---------------------------------------------------------------------------

def parse_bits(text, name="bitstream"):
    bits = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0]
        for character in line:
            if character in "01":
                bits.append(character == "1")
            elif not character.isspace():
                raise SpectrumError(f"{name} line {number}: expected '0' or '1', "
                                    f"got {character!r}")
    if len(bits) < MINIMUM_LENGTH:
        raise SpectrumError(f"{name} holds {len(bits)} samples, "
                            f"at least {MINIMUM_LENGTH} are needed")
    return numpy.array(bits, dtype=float)


def read_bits(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as problem:
        raise SpectrumError(f"cannot read {path}: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise SpectrumError(f"{path} is not a text bitstream") from None
    return 2.0 * parse_bits(text, path) - 1.0


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def window(length):
    phase = 2.0 * math.pi * numpy.arange(length) / length
    a0, a1, a2, a3 = WINDOW_TERMS
    return a0 - a1 * numpy.cos(phase) + a2 * numpy.cos(2 * phase) - a3 * numpy.cos(3 * phase)


def power_spectrum(values):
    """One-sided power per bin, scaled so that a sine of amplitude A sums
    to A^2 / 2 over its main lobe and white noise of variance s^2 gives
    s^2 * 2 / N per bin."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < MINIMUM_LENGTH:
        raise SpectrumError(f"at least {MINIMUM_LENGTH} samples are needed")
    if not numpy.all(numpy.isfinite(values)):
        raise SpectrumError("the samples hold a value that is not finite")
    weights = window(len(values))
    transform = numpy.fft.rfft(values * weights)
    return 2.0 * numpy.abs(transform) ** 2 / (len(values) * numpy.sum(weights ** 2))


def band_bins(length, fs=FS_HZ):
    resolution = fs / length
    low = max(math.ceil(BAND_LOW_HZ / resolution), LOBE_BINS + 1)
    high = min(math.floor(BAND_HIGH_HZ / resolution), length // 2)
    if high - low < 2 * LOBE_BINS + 2:
        raise SpectrumError(f"{length} samples at {fs:g} Hz leave too few bins "
                            f"between {BAND_LOW_HZ:g} Hz and {BAND_HIGH_HZ:g} Hz")
    return low, high


def noise_from_hz(length, fs=FS_HZ):
    """Lowest frequency of the noise bins of a record of this length."""
    return band_bins(length, fs)[0] * fs / length


def analyse(values, fs=FS_HZ, signal_hz=None):
    """SNDR in dB, signal level in dBFS and the signal bin."""
    if not (fs > 0 and math.isfinite(fs)):
        raise SpectrumError(f"the sample rate must be a positive number, got {fs}")
    power = power_spectrum(values)
    length = len(values)
    low, high = band_bins(length, fs)

    if signal_hz is None:
        center = low + int(numpy.argmax(power[low:high + 1]))
    else:
        center = int(round(signal_hz * length / fs))
        if not (math.isfinite(signal_hz) and low <= center <= high):
            raise SpectrumError(f"signal at {signal_hz:g} Hz lies outside "
                                f"{BAND_LOW_HZ:g} Hz to {BAND_HIGH_HZ:g} Hz")

    lobe = numpy.zeros(len(power), dtype=bool)
    lobe[max(center - LOBE_BINS, LOBE_BINS + 1):center + LOBE_BINS + 1] = True
    band = numpy.zeros(len(power), dtype=bool)
    band[low:high + 1] = True

    signal = float(numpy.sum(power[lobe]))
    noise = float(numpy.sum(power[band & ~lobe]))
    if signal <= 0.0:
        raise SpectrumError("the signal bins hold no power")
    noise = max(noise, 1e-300)
    return {
        "sndr_db": 10.0 * math.log10(signal / noise),
        "signal_dbfs": 10.0 * math.log10(signal / 0.5),
        "signal_hz": center * fs / length,
        "noise_power": noise,
        "signal_power": signal,
        "noise_from_hz": noise_from_hz(length, fs),
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bitstream", help="file of '0' and '1', '#' comments")
    parser.add_argument("--fs", type=float, default=FS_HZ, help="sample rate in Hz")
    parser.add_argument("--signal-hz", type=float,
                        help="signal frequency; the largest in-band bin by default")
    options = parser.parse_args(arguments)
    try:
        result = analyse(read_bits(options.bitstream), options.fs, options.signal_hz)
    except SpectrumError as problem:
        print(f"spectrum: {problem}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result['sndr_db']:.2f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
