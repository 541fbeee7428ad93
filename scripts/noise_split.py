#!/usr/bin/env python3
"""Output noise of each block, from ngspice's noise2 totals."""

import argparse
import math
import os
import re
import sys

from rundir import run_path

LINE = re.compile(r"^\s*onoise_total(?:_(?P<name>.+?))?\s*=\s*(?P<value>\S+)\s*$")

BLOCKS = {
    "xr1": "r1",
    "xr2": "r2",
    "xgain": "gain",
    "xbuf": "buf",
    "xbias": "bias",
    "xref": "ref",
    "xsel": "sel",
}


class NoiseError(Exception):
    pass


def read_totals(path):
    """Return the whole output noise and each noise source's total, in V rms."""
    if not os.path.isfile(path):
        raise NoiseError(f"no noise listing {path}")
    whole = None
    sources = {}
    # Per-mechanism parts can repeat a name (PSP's two flicker lines), so add them in power
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip() or not line.lstrip().startswith("onoise_total"):
                continue
            match = LINE.match(line)
            if not match:
                raise NoiseError(f"{path}:{number}: unread line {line.strip()!r}")
            try:
                value = float(match.group("value"))
            except ValueError:
                raise NoiseError(f"{path}:{number}: not a number {match.group('value')!r}")
            if not math.isfinite(value) or value < 0:
                raise NoiseError(f"{path}:{number}: bad noise value {value}")
            if match.group("name") is None:
                whole = value
            else:
                name = match.group("name").lower()
                sources[name] = math.sqrt(sources.get(name, 0.0) ** 2 + value * value)
    if whole is None:
        raise NoiseError(f"{path}: no onoise_total line")
    if not sources:
        raise NoiseError(f"{path}: no per-device totals")
    return whole, sources


def leaf_sources(sources):
    """Keep the per-mechanism parts, and a device's own line only where it has none.

    ngspice's per-device line for an OSDI device (PSP) does not equal the power sum of its
    mechanisms and can read ten times the whole output noise, while its parts add up to the
    whole. The parts are therefore used wherever a device lists them.
    """
    names = sorted(sources)
    leaves = {}
    for name in names:
        if any(other.startswith(name + "_") for other in names if other != name):
            continue
        leaves[name] = sources[name]
    return leaves


def block_of(device, top="xdut"):
    parts = device.split(".")
    if top in parts:
        index = parts.index(top)
        if index + 1 < len(parts) - 1:
            return BLOCKS.get(parts[index + 1], "top")
        return "top"
    return "bench"


def split(devices):
    blocks = {}
    for device, value in devices.items():
        block = block_of(device)
        blocks[block] = blocks.get(block, 0.0) + value * value
    return {block: math.sqrt(power) for block, power in blocks.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("listing", help="output of 'print all' in the noise2 plot")
    args = parser.parse_args(argv)
    path = run_path(args.listing)
    try:
        whole, sources = read_totals(path)
        blocks = split(leaf_sources(sources))
    except NoiseError as error:
        print(f"noise_split: {error}", file=sys.stderr)
        return 1
    for block in sorted(blocks, key=lambda name: -blocks[name]):
        print(f"vn_{block}_uv = {1e6 * blocks[block]:.4f}")
    total = math.sqrt(sum(value * value for value in blocks.values()))
    print(f"vn_sum_uv = {1e6 * total:.4f}")
    print(f"vn_listed_uv = {1e6 * whole:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
