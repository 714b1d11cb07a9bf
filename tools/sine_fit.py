#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sine_fit.py   harmonic distortion of a bitstream by one weighted sine fit
# ---------------------------------------------------------------------------
"""HD2, HD3 and in-band error of a short bitstream with a known tone.

The bits are mapped to +-1 and fitted, in one weighted least-squares
solution, by a constant and the tone's first three harmonics (a cosine and
a sine each). The weights are the periodic 4-term Blackman-Harris window of
tools/spectrum.py, so the shaped quantization noise far above the band
leaks into the fit about 92 dB down. HD2 and HD3 are the amplitudes of the
second and third harmonic against the fundamental. The in-band error is
what the fit leaves: the residual, weighted by the same window, through an
ideal low-pass at the band edge, as an rms in dB against a full-scale sine
(amplitude 1, rms 1/sqrt(2)). A short record puts every in-band bin inside
the window lobe of a fitted harmonic (two cycles of 12.5 kHz in 2048 periods
leave eight bins in 50 kHz), so the fit also takes up part of any in-band
content near the harmonics, and the in-band error reads low by that part.
"""

import argparse
import math
import sys

import numpy

import spectrum

HARMONICS = 3


class FitError(Exception):
    pass


def fit(values, fs, frequency, harmonics=HARMONICS):
    """Weighted least-squares fit; returns the amplitude of each harmonic and the residual."""
    count = len(values)
    if count < spectrum.MINIMUM_LENGTH:
        raise FitError(f"{count} samples, at least {spectrum.MINIMUM_LENGTH} needed")
    if not 0 < harmonics * frequency < fs / 2:
        raise FitError(f"harmonic {harmonics} of {frequency:g} Hz lies beyond fs/2")
    if frequency * count / fs < 1:
        raise FitError(f"the record holds less than one cycle of {frequency:g} Hz")
    time = numpy.arange(count) / fs
    columns = [numpy.ones(count)]
    for order in range(1, harmonics + 1):
        columns += [numpy.cos(2 * math.pi * order * frequency * time),
                    numpy.sin(2 * math.pi * order * frequency * time)]
    basis = numpy.column_stack(columns)
    weights = spectrum.window(count)
    root = numpy.sqrt(weights)
    solution, *_ = numpy.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    amplitudes = [math.hypot(solution[2 * order - 1], solution[2 * order])
                  for order in range(1, harmonics + 1)]
    return amplitudes, values - basis @ solution, weights


def in_band_rms(residual, weights, fs, band):
    """Rms of the weighted residual below the band edge, against the window's own power."""
    spectrum_values = numpy.fft.rfft(residual * weights)
    frequencies = numpy.fft.rfftfreq(len(residual), 1 / fs)
    power = numpy.abs(spectrum_values[frequencies <= band]) ** 2
    power[1:] *= 2
    return math.sqrt(float(numpy.sum(power)) / (len(residual) * float(numpy.sum(weights ** 2))))


def figures(values, fs, frequency, band=spectrum.BAND_HIGH_HZ):
    """Figures of a record of +-1 values."""
    values = numpy.asarray(values, dtype=float)
    amplitudes, residual, weights = fit(values, fs, frequency)
    if amplitudes[0] <= 0:
        raise FitError("the fit finds no fundamental")
    error = in_band_rms(residual, weights, fs, band)

    def db(value):
        return 20 * math.log10(value) if value > 0 else -math.inf

    return {"fundamental_dbfs": db(amplitudes[0]),
            "hd2_dbc": db(amplitudes[1] / amplitudes[0]),
            "hd3_dbc": db(amplitudes[2] / amplitudes[0]),
            "in_band_error_dbfs": db(error * math.sqrt(2))}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bits", help="bitstream file of 0 and 1 characters (# starts a comment)")
    parser.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    parser.add_argument("--skip", type=int, default=0, help="periods left out at the start")
    parser.add_argument("--fs", type=float, default=spectrum.FS_HZ, help="sampling rate, Hz")
    options = parser.parse_args(arguments)
    try:
        if options.skip < 0:
            raise FitError("--skip must not be negative")
        if not math.isfinite(options.frequency) or options.frequency <= 0:
            raise FitError("--frequency must be a positive number")
        values = spectrum.read_bits(options.bits)[options.skip:]
        result = figures(values, options.fs, options.frequency)
    except (FitError, spectrum.SpectrumError) as problem:
        print(f"sine_fit: {problem}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
