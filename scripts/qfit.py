#!/usr/bin/env python3
"""Pole Q of a low-pass response from ngspice wrdata files."""

import argparse
import math
import re
import sys

import numpy as np

from rundir import run_path
from wrdata import read_rows

BUTTERWORTH_Q = 1 / math.sqrt(2)
BAND_LOW = 1 / 20
BAND_HIGH = 1.2
MIN_POINTS = 10
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class QfitError(Exception):
    pass


def load_response(path):
    """Return frequency and the complex response of a one-vector AC wrdata file."""
    rows = read_rows(path, QfitError)
    if rows and len(rows[0]) != 3:
        raise QfitError(f"{path}: {len(rows[0])} columns, expected frequency, real and imaginary")
    if not rows:
        raise QfitError(f"{path}: no data rows")
    data = np.array(rows)
    frequency = data[:, 0]
    if frequency[0] <= 0:
        raise QfitError(f"{path}: frequency must be positive")
    if np.any(np.diff(frequency) <= 0):
        raise QfitError(f"{path}: frequency does not increase")
    return frequency, data[:, 1] + 1j * data[:, 2]


def cutoff(frequency, response):
    """First -3 dB crossing against the gain at the lowest frequency, log-interpolated."""
    if abs(response[0]) == 0:
        raise QfitError("zero response at the lowest frequency")
    relative = 20 * np.log10(np.maximum(np.abs(response), 1e-300) / abs(response[0]))
    below = np.nonzero(relative <= -3)[0]
    if below.size == 0:
        raise QfitError(f"no -3 dB crossing up to {frequency[-1]:.4g} Hz")
    index = below[0]
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    fraction = (-3 - relative[index - 1]) / (relative[index] - relative[index - 1])
    return math.exp(low + fraction * (high - low))


def fit_poles(frequency, response, fc):
    """Fit 1/H = c0 + c1 s + c2 s^2 over fc/20 to 1.2 fc and return Q and f0."""
    low, high = BAND_LOW * fc, BAND_HIGH * fc
    if frequency[0] > low * (1 + 1e-6):
        raise QfitError(f"data start at {frequency[0]:.4g} Hz, above fc/20 = {low:.4g} Hz")
    if frequency[-1] < high * (1 - 1e-6):
        raise QfitError(f"data end at {frequency[-1]:.4g} Hz, below 1.2 fc = {high:.4g} Hz")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < MIN_POINTS:
        raise QfitError(f"{np.count_nonzero(band)} points between {low:.4g} and {high:.4g} Hz, needs {MIN_POINTS}")

    # Normalise s to fc to keep the three columns of one size
    s = 1j * frequency[band] / fc
    inverse = 1 / response[band]

    # Weight each point by |H| so that the fit error is relative
    weight = np.abs(response[band])
    basis = np.stack([np.ones_like(s), s, s * s], axis=1) * weight[:, None]
    target = inverse * weight
    matrix = np.concatenate([basis.real, basis.imag])
    vector = np.concatenate([target.real, target.imag])
    (c0, c1, c2), _, rank, _ = np.linalg.lstsq(matrix, vector, rcond=None)
    if rank < 3:
        raise QfitError("fit is singular")
    if c1 <= 0 or c2 <= 0 or c0 * c2 <= 0:
        raise QfitError(f"fit is not a stable pole pair (c0 = {c0:.4g}, c1 = {c1:.4g}, c2 = {c2:.4g})")

    q = math.sqrt(c0 * c2) / c1
    f0 = fc * math.sqrt(c0 / c2)
    return q, f0


def measure(path):
    frequency, response = load_response(path)
    try:
        fc = cutoff(frequency, response)
        return fit_poles(frequency, response, fc)
    except QfitError as error:
        raise QfitError(f"{path}: {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="+", help="wrdata files, relative to $SIGNOFF_DIR if set")
    parser.add_argument("--names", nargs="+", required=True, help="figure name for each file")
    args = parser.parse_args(argv)

    try:
        if len(args.names) != len(args.data):
            raise QfitError(f"{len(args.data)} files but {len(args.names)} names")
        for name in args.names:
            if not NAME.match(name):
                raise QfitError(f"bad figure name {name!r}")
        if len(set(args.names)) != len(args.names):
            raise QfitError("figure names repeat")

        # Measure every file before printing any figure
        results = [measure(run_path(path)) for path in args.data]
    except QfitError as error:
        print(f"qfit: {error}", file=sys.stderr)
        return 1

    for name, (q, f0) in zip(args.names, results):
        print(f"{name} = {q:.5f}")
        print(f"{name}_f0_mhz = {f0 / 1e6:.6g}")
    if len(results) > 1:
        values = [q for q, _ in results]
        worst = max(abs(q / BUTTERWORTH_Q - 1) for q in values)
        print(f"q_min = {min(values):.5f}")
        print(f"q_max = {max(values):.5f}")
        print(f"q_error_pct = {100 * worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
