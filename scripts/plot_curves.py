#!/usr/bin/env python3
"""Datasheet curves from the plots benches."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from wrdata import read_columns

CORNER = "extracted core, tt, 3.3 V, 27 C"

# Event times, as the decks in tb/plots set them
RAMP_END = 1e-6
CHANGE_AT = 80e-6
STEP_AT = 5e-6


class PlotError(Exception):
    pass


def load_wave(path):
    """Return the x values and the vector columns of an ngspice wrdata file."""
    return read_columns(path, PlotError, 10, "a curve")


def load(path):
    x, columns = load_wave(path)
    return x, columns[0]


def settle_time(time, error, limit):
    """Return the time after which error stays within limit, or the first time if it always does."""
    outside = np.nonzero(np.abs(error) > limit)[0]
    if len(outside) == 0:
        return time[0]
    last = outside[-1]
    if last == len(time) - 1:
        raise PlotError(f"still outside {limit:g} at the end of the record")

    # Interpolate between the last point outside and the next one
    before, after = abs(error[last]), abs(error[last + 1])
    fraction = (before - limit) / (before - after)
    return time[last] + fraction * (time[last + 1] - time[last])


def mean_between(time, values, start, end):
    window = (time >= start) & (time <= end)
    if not np.any(window):
        raise PlotError(f"no samples between {start:g} s and {end:g} s")
    return values[window].mean()


def new_figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, **options)


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(os.path.join(out, name))
    plt.close(figure)


def plot_response(run, out):
    print("plot_curves: response at the eight codes")
    figure, axes = new_figure()
    for code in range(8):
        frequency, gain = load(os.path.join(run, f"response_code{code}.txt"))
        axes.semilogx(frequency, gain, label=f"code {code}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain, source to vout (dB)")
    axes.set_ylim(-80, 10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"gursk response, {CORNER}", fontsize=9)
    save(figure, out, "response.png")


def plot_noise(run, out):
    print("plot_curves: output noise density at code 4")
    frequency, density = load(os.path.join(run, "noise_code4.txt"))
    figure, axes = new_figure()
    axes.loglog(frequency, 1e9 * density)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(f"gursk output noise, code 4, {CORNER}", fontsize=9)
    save(figure, out, "noise.png")


def plot_startup(run, out):
    print("plot_curves: start-up from a 1 us supply ramp")
    time, (vout, start, vdd) = load_wave(os.path.join(run, "startup_wave.txt"))

    # Read the settling against the last 10 us
    final = mean_between(time, vout, time[-1] - 10e-6, time[-1])
    settled = settle_time(time, vout - final, 5e-3)
    print(f"plot_curves: vout within 5 mV of {final:.4f} V from {1e6 * settled:.2f} us, "
          f"{1e6 * (settled - RAMP_END):.2f} us after the ramp")

    # Draw start under vdd, which it follows until release
    figure, axes = new_figure()
    axes.plot(1e6 * time, start, label="start (internal)", color="tab:orange", linewidth=1.0)
    axes.plot(1e6 * time, vdd, label="vdd", color="black", linestyle="--", linewidth=0.8)
    axes.plot(1e6 * time, vout, label="vout", color="tab:blue", linewidth=1.4)
    axes.axvline(1e6 * settled, color="gray", linestyle=":", linewidth=1.0)
    axes.annotate(f"vout within 5 mV\nat {1e6 * settled:.1f} us", (1e6 * settled, 1.5),
                  xytext=(4, 0), textcoords="offset points", fontsize=7)
    axes.set_xlim(0, 60)
    axes.set_ylim(-0.1, 3.6)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower right")
    axes.set_title(f"gursk start-up, 1 us supply ramp, code 4, {CORNER}", fontsize=9)
    save(figure, out, "startup.png")


def plot_codechange(run, out):
    print("plot_curves: code change from 0 to 7")
    time, (vout,) = load_wave(os.path.join(run, "codechange_wave.txt"))

    # Read the deviation from the old level and the settling to the new one
    before = mean_between(time, vout, CHANGE_AT - 10e-6, CHANGE_AT)
    final = mean_between(time, vout, time[-1] - 5e-6, time[-1])
    after = time >= CHANGE_AT
    deviation = np.max(np.abs(vout[after] - before))
    settled = settle_time(time[after], vout[after] - final, 5e-3)
    print(f"plot_curves: peak deviation {1e3 * deviation:.1f} mV, "
          f"within 5 mV {1e6 * (settled - CHANGE_AT):.2f} us after the change")

    # Draw the whole window and an inset of the glitch
    figure, axes = new_figure()
    inset = axes.inset_axes([0.5, 0.42, 0.47, 0.5])
    offset = 1e3 * (vout - final)
    for target in (axes, inset):
        target.axhspan(-5, 5, color="tab:green", alpha=0.15)
        target.plot(1e6 * time, offset, linewidth=1.0)
        target.axvline(1e6 * CHANGE_AT, color="gray", linestyle=":", linewidth=1.0)
        target.grid(True, linewidth=0.3)
    inset.set_xlim(79.9, 81.5)
    inset.tick_params(labelsize=7)
    inset.set_title("first 1.5 us", fontsize=7)
    axes.set_xlim(75, 90)
    axes.set_ylim(-15, 1e3 * deviation + 15)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel(f"vout less its final {final:.3f} V (mV)")
    axes.text(75.3, 6, "within 5 mV", fontsize=7, color="tab:green")
    axes.set_title(f"gursk code change 0 to 7 at 80 us, {CORNER}", fontsize=9)
    save(figure, out, "codechange.png")


def plot_step(run, out):
    print("plot_curves: 100 mV step at code 4")
    time, (vout,) = load_wave(os.path.join(run, "step_wave.txt"))

    # Normalise to the step between the level before it and the last 5 us
    start = mean_between(time, vout, STEP_AT - 1e-6, STEP_AT)
    final = mean_between(time, vout, time[-1] - 5e-6, time[-1])
    if abs(final - start) < 1e-3:
        raise PlotError(f"{run}: vout moved {1e3 * (final - start):.3f} mV, no step")
    after = time >= STEP_AT
    since = 1e6 * (time[after] - STEP_AT)
    normalised = (vout[after] - start) / (final - start)
    error_pct = 100 * (normalised - 1)

    # Read the settling to 1% and 0.1%
    settle_1 = settle_time(since, error_pct, 1.0)
    settle_01 = settle_time(since, error_pct, 0.1)
    print(f"plot_curves: step {1e3 * (final - start):.2f} mV at vout, "
          f"within 1% at {settle_1:.2f} us, within 0.1% at {settle_01:.2f} us")

    # Draw the normalised step
    figure, (upper, lower) = new_figure(2, sharex=True)
    upper.plot(since, normalised, linewidth=1.2)
    upper.axhline(1.0, color="gray", linestyle="--", linewidth=0.8)
    upper.set_ylim(-0.05, 1.15)
    upper.set_ylabel("vout, part of step")
    upper.grid(True, linewidth=0.3)
    upper.set_title(f"gursk 100 mV step, code 4, {CORNER}", fontsize=9)

    # Draw the error on a log scale, where the slow tail shows
    lower.semilogy(since, np.abs(error_pct), linewidth=1.0)
    for limit, moment in ((1.0, settle_1), (0.1, settle_01)):
        lower.axhline(limit, color="gray", linestyle="--", linewidth=0.8)
        lower.plot([moment], [limit], "o", color="tab:red", markersize=4)
        lower.annotate(f"{limit:g}% at {moment:.1f} us", (moment, limit), xytext=(5, 4),
                       textcoords="offset points", fontsize=7)
    lower.set_ylim(0.01, 100)
    lower.set_xlim(0, 30)
    lower.set_xlabel("Time after the step (us)")
    lower.set_ylabel("|Error| (%)")
    lower.grid(True, which="major", linewidth=0.3)
    lower.grid(True, which="minor", linewidth=0.2, alpha=0.4)
    save(figure, out, "step.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the plots bench")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--startup", metavar="RUN", help="run folder of the plots_startup bench")
    parser.add_argument("--codechange", metavar="RUN", help="run folder of the plots_codechange bench")
    parser.add_argument("--step", metavar="RUN", help="run folder of the plots_step bench")
    args = parser.parse_args(argv)

    try:
        plot_response(args.run, args.out)
        plot_noise(args.run, args.out)
        if args.startup:
            plot_startup(args.startup, args.out)
        if args.codechange:
            plot_codechange(args.codechange, args.out)
        if args.step:
            plot_step(args.step, args.out)
    except PlotError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
