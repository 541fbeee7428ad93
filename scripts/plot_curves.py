#!/usr/bin/env python3
"""Datasheet curves from the plots bench."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plot_curves: no data file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 10:
        raise SystemExit(f"plot_curves: {path} has no curve")
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the plots bench")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)

    # Draw the response at each code
    print("plot_curves: response at the eight codes")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for code in range(8):
        frequency, gain = load(os.path.join(args.run, f"response_code{code}.txt"))
        axes.semilogx(frequency, gain, label=f"code {code}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain, source to vout (dB)")
    axes.set_ylim(-50, 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("gursk response, extracted core, tt, 3.3 V, 27 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "response.png"))

    # Draw the output noise density at code 4
    print("plot_curves: output noise density at code 4")
    frequency, density = load(os.path.join(args.run, "noise_code4.txt"))
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.loglog(frequency, 1e9 * density)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title("gursk output noise, code 4, extracted core, tt, 3.3 V, 27 C", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(args.out, "noise.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
