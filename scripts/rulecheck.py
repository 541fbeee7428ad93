#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing on SG13G2 layouts."""

import argparse
import math
import sys
import time

import klayout.db as db

# Layer numbers, from the kit's KLayout layer table (sg13g2.lyp)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
}
TOPMETAL2 = (134, 0)

TIE_REACH = 20.0
DISK_POINTS = 256

# Layers, width above, run above and least space (um) of each spacing rule
SPACING = {
    "metal1_wide": (["Metal1"], 0.30, 1.0, 0.22),
    "metal2to5_wide": (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    "wide_10um": (list(METALS), 10.0, 10.0, 0.60),
    "topmetal2_wide": (["TopMetal2"], 5.0, 50.0, 5.0),
}
RULES = ["lu_b"] + list(SPACING)

SHOWN = 5
LONGEST = 1 << 30
GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def read_layout(path):
    """Return the layout and its top cells, or raise RuleError."""
    try:
        with open(path, "rb") as handle:
            head = handle.read(4)
    except OSError as error:
        raise RuleError(f"cannot read {path}: {error.strerror}")
    if head != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path} is not a readable GDS file: {str(error).splitlines()[0]}")
    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path} has no top cell")
    return layout, tops


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def has_shapes(layout, cell):
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            return True
    return False


def disk(radius):
    # Put the vertices on the circle, so that no point beyond the reach is taken as tied.
    # Between vertices the polygon falls short of the circle by less than 2 nm.
    points = []
    for step in range(DISK_POINTS):
        angle = 2 * math.pi * step / DISK_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(layout, cell):
    """Return the parts of N+ active outside every well that no tie reaches, and a note."""
    dbu = layout.dbu
    activ = flat_region(layout, cell, ACTIV)
    pplus = activ & flat_region(layout, cell, PSD)
    wells = flat_region(layout, cell, NWELL) + flat_region(layout, cell, PWELL_BLOCK)

    # Find N+ and contacted taps in the substrate
    nplus = (activ - pplus - flat_region(layout, cell, NSD_BLOCK)) - wells
    taps = pplus - wells
    ties = taps.merged().overlapping(flat_region(layout, cell, CONT))

    # Sweep a disk round each tie
    reach = ties.minkowski_sum(disk(round(TIE_REACH / dbu))) if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    note = f"{nplus.merged().count()} N+ areas, {ties.count()} contacted ties"
    return list(far.each()), note


def check_spacing(layout, cell, layers, width, run, space):
    """Return space markers beside lines wider than width with a run above run, and a note."""
    dbu = layout.dbu
    half = round(width / dbu / 2)
    markers = []
    lines = 0
    for name in layers:
        layer = TOPMETAL2 if name == "TopMetal2" else METALS[name]
        metal = flat_region(layout, cell, layer).merged()
        if metal.is_empty():
            continue
        lines += metal.count()

        # Open to the wide parts and keep their outer edges
        # Inductor areas are taken out of the wide TopMetal2 lines, as the kit's TM2.bR does.
        source = metal - flat_region(layout, cell, IND) if name == "TopMetal2" else metal
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        edges = metal.edges()
        wide_edges = edges & wide.edges()

        # Find facing edges closer than the space
        pairs = wide_edges.separation_check(edges, round(space / dbu), False, db.Edges.Projection,
                                            None, None, None)
        if pairs.is_empty():
            continue

        # Join abutting runs on the wide side
        # When both lines are wide each gap is found twice, so the gap shapes are merged before
        # counting. with_length takes its third argument explicitly, because with two it reads
        # the second as "inverse" and keeps every run of another length.
        long_runs = pairs.first_edges().merged().with_length(round(run / dbu) + 1, LONGEST, False)
        gaps = pairs.polygons().merged()
        for gap in gaps.interacting(long_runs).each():
            length = max(edge.length() for edge in long_runs.interacting(db.Region(gap)).each())
            markers.append((name, gap, length * dbu))
    note = f"{lines} shapes on {', '.join(layers)}"
    return markers, note


def describe(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def check_cell(layout, cell):
    """Print one count per rule and the first markers, and return the total count."""
    dbu = layout.dbu
    name = cell.name
    total = 0
    for rule in RULES:
        started = time.time()
        print(f"rulecheck: {name}: checking {rule}", flush=True)
        if rule == "lu_b":
            found, note = check_latchup(layout, cell)
            lines = [f"  {rule} at {describe(marker.bbox(), dbu)}" for marker in found]
        else:
            found, note = check_spacing(layout, cell, *SPACING[rule])
            lines = [f"  {rule} on {layer} at {describe(gap.bbox(), dbu)}, run {length:.3f} um"
                     for layer, gap, length in found]
        lines.sort()
        print(f"rulecheck: {name}: {rule} done in {time.time() - started:.2f} s ({note})")
        print(f"{name}.{rule}_violations = {len(found)}")
        for line in lines[:SHOWN]:
            print(line)
        if len(lines) > SHOWN:
            print(f"  ... and {len(lines) - SHOWN} more")
        total += len(found)
    return total


def check_file(path):
    """Check every top cell of one GDS file, and return the total count."""
    print(f"rulecheck: reading {path}", flush=True)
    layout, tops = read_layout(path)
    if len(tops) > 1:
        print(f"rulecheck: {path} has {len(tops)} top cells, each is checked")
    total = 0
    for cell in tops:
        if not has_shapes(layout, cell):
            raise RuleError(f"{path}: top cell {cell.name} has no shapes")
        total += check_cell(layout, cell)
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="GDS files, each checked on its flattened top cell")
    args = parser.parse_args(argv)

    started = time.time()
    violations = 0
    failed = []
    for path in args.gds:
        try:
            violations += check_file(path)
        except RuleError as error:
            print(f"rulecheck: error: {error}", file=sys.stderr)
            failed.append(path)
        except Exception as error:
            # A crash inside a rule ends as a file that could not be checked, never as a count
            print(f"rulecheck: error: {path}: the check stopped with {type(error).__name__}: {error}",
                  file=sys.stderr)
            failed.append(path)

    checked = len(args.gds) - len(failed)
    elapsed = time.time() - started
    if failed:
        print(f"rulecheck: FAILED, {len(failed)} of {len(args.gds)} files could not be checked "
              f"({violations} violations in the other {checked}, {elapsed:.1f} s)")
        return 2
    if violations:
        print(f"rulecheck: FAILED, violations = {violations} in {checked} files ({elapsed:.1f} s)")
        return 1
    print(f"rulecheck: passed, violations = 0 in {checked} files ({elapsed:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
