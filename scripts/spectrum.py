#!/usr/bin/env python3
"""Tone amplitudes, THD and tone rejection from ngspice wrdata files."""

import argparse
import math
import sys

import numpy as np

from rundir import run_path
from wrdata import read_columns


class SpectrumError(Exception):
    pass


def load_wrdata(path):
    """Return time and the value columns of an ngspice wrdata file."""
    return read_columns(path, SpectrumError, 16, "a spectrum")


def window_periods(time, period, periods):
    """Return the start and end of the last whole periods in the record."""
    span = time[-1] - time[0]
    if span < periods * period * (1 - 1e-3):
        raise SpectrumError(f"record spans {span:.4g} s, needs {periods} periods of {period:.4g} s")
    end = time[-1]
    return end - periods * period, end


def tone_amplitudes(time, signal, start, end, frequencies, points=8192):
    """Peak amplitude of each tone, from a Hann-windowed DFT over [start, end]."""
    grid = np.linspace(start, end, points, endpoint=False)
    samples = np.interp(grid, time, signal)
    samples = samples - samples.mean()
    window = np.hanning(points + 1)[:-1]
    gain = window.sum()
    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * (end - start)
        if abs(cycles - round(cycles)) > 1e-3:
            raise SpectrumError(f"{frequency:.6g} Hz is not periodic in the window ({cycles:.4f} cycles)")
        if frequency * (end - start) >= points / 2:
            raise SpectrumError(f"{frequency:.6g} Hz is above the resampled Nyquist limit")
        phase = np.exp(-2j * math.pi * frequency * (grid - start))
        amplitudes.append(2 * abs(np.sum(samples * window * phase)) / gain)
    return amplitudes


def thd_dbc(time, signal, fundamental, periods, harmonics=9):
    start, end = window_periods(time, 1 / fundamental, periods)
    tones = [fundamental * order for order in range(1, harmonics + 1)]
    amplitudes = tone_amplitudes(time, signal, start, end, tones)
    if amplitudes[0] <= 0:
        raise SpectrumError("no fundamental in the output")
    distortion = math.sqrt(sum(value * value for value in amplitudes[1:]))
    return 20 * math.log10(max(distortion, 1e-30) / amplitudes[0]), amplitudes


def rejection_db(time, source, output, low, high, periods):
    """Attenuation of the high tone against the low tone, source to output."""
    start, end = window_periods(time, 1 / low, periods)
    low_in, high_in = tone_amplitudes(time, source, start, end, [low, high])
    low_out, high_out = tone_amplitudes(time, output, start, end, [low, high])
    for name, value in (("low input", low_in), ("high input", high_in), ("low output", low_out)):
        if value <= 0:
            raise SpectrumError(f"no {name} tone")
    low_gain = low_out / low_in
    high_gain = high_out / high_in
    return 20 * math.log10(low_gain / max(high_gain, 1e-30)), low_gain, high_gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["thd", "rejection"])
    parser.add_argument("data", help="wrdata file, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--f0", type=float, default=100e3, help="fundamental or low tone, Hz")
    parser.add_argument("--f1", type=float, default=4e6, help="high tone, Hz")
    parser.add_argument("--periods", type=int, default=10, help="whole periods of f0 in the window")
    args = parser.parse_args(argv)

    path = run_path(args.data)
    try:
        time, columns = load_wrdata(path)
        if args.mode == "thd":
            value, amplitudes = thd_dbc(time, columns[-1], args.f0, args.periods)
            print(f"fundamental_mv = {1000 * amplitudes[0]:.6g}")
            print(f"hd2_dbc = {20 * math.log10(max(amplitudes[1], 1e-30) / amplitudes[0]):.4f}")
            print(f"hd3_dbc = {20 * math.log10(max(amplitudes[2], 1e-30) / amplitudes[0]):.4f}")
            print(f"thd_dbc = {value:.4f}")
        else:
            if len(columns) < 2:
                raise SpectrumError("rejection needs a source and an output column")
            value, low_gain, high_gain = rejection_db(time, columns[0], columns[-1], args.f0, args.f1, args.periods)
            print(f"low_gain_db = {20 * math.log10(low_gain):.4f}")
            print(f"high_gain_db = {20 * math.log10(max(high_gain, 1e-30)):.4f}")
            print(f"rejection_db = {value:.4f}")
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
