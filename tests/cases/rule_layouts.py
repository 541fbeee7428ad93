"""Small SG13G2 layouts for the rule check tests."""

import os

import klayout.db as db

# Layer numbers, from the kit's KLayout layer table (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

DBU = 0.001


def tie(x, y, contact=True):
    """A 1 um p+ tap with its lower left corner at (x, y)."""
    shapes = [
        ("Activ", x, y, x + 1, y + 1),
        ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
    ]
    if contact:
        shapes.append(("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return shapes


def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def line(layer, x1, y1, x2, y2):
    return [(layer, x1, y1, x2, y2)]


def beside(layer, width, space, run, neighbor=0.2, length=5.0):
    """A wide vertical line and a neighbor on its right, centred on it."""
    bottom = (length - run) / 2
    return (line(layer, 0, 0, width, length)
            + line(layer, width + space, bottom, width + space + neighbor, bottom + run))


def moved(shapes, dx, dy):
    return [(layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for layer, x1, y1, x2, y2 in shapes]


# Latch-up cases, the tie's right edge is at x = 1
LATCHUP = {
    "lu_near": tie(0, 0) + nplus(19, 0, 20, 1),
    "lu_far": tie(0, 0) + nplus(21, 0, 22, 1),
    "lu_bar": tie(0, 0) + nplus(11, 0, 51, 1),
    "lu_diagonal_near": tie(0, 0) + nplus(14, 14, 15, 15),
    "lu_diagonal_far": tie(0, 0) + nplus(16, 16, 17, 17),
    "lu_nwell": tie(0, 0) + nplus(40, 0, 41, 1) + [("NWell", 38, -2, 43, 3)],
    "lu_nwell_alone": nplus(40, 0, 41, 1) + [("NWell", 38, -2, 43, 3)],
    "lu_pwell_block": tie(0, 0) + nplus(40, 0, 41, 1) + [("PWell.block", 38, -2, 43, 3)],
    "lu_uncontacted": tie(0, 0, contact=False) + nplus(5, 0, 6, 1),
    "lu_tap_in_nwell": tie(0, 0) + [("NWell", -2, -2, 3, 3)] + nplus(5, 0, 6, 1),
    "lu_nsd_block": tie(0, 0) + nplus(40, 0, 41, 1) + [("nSD.block", 39.5, -0.5, 41.5, 1.5)],
    "lu_far_right": tie(0, 0) + nplus(-19, 0, -18, 1) + nplus(30, 0, 31, 1),
    "lu_far_left": tie(0, 0) + nplus(-30, 0, -29, 1) + nplus(19, 0, 20, 1),
}

# Metal1 cases, 0.22 um beside lines wider than 0.3 um over a run above 1 um
METAL1 = {
    "m1_under": beside("Metal1", 0.4, 0.21, 3.0),
    "m1_over": beside("Metal1", 0.4, 0.23, 3.0),
    "m1_narrow": beside("Metal1", 0.28, 0.20, 3.0),
    "m1_width": beside("Metal1", 0.32, 0.20, 3.0),
    "m1_run_short": beside("Metal1", 0.4, 0.20, 0.95),
    "m1_run_long": beside("Metal1", 0.4, 0.20, 1.05),
    "m1_both_wide": beside("Metal1", 0.4, 0.20, 3.0, neighbor=0.4),
    "m1_sides": beside("Metal1", 0.4, 0.20, 3.0) + line("Metal1", -0.4, 1, -0.2, 4),
    "m1_staircase": (line("Metal1", 0, 0, 0.4, 5)
                     + line("Metal1", 0.6, 1.0, 0.8, 1.6) + line("Metal1", 0.61, 1.6, 0.8, 2.2)),
    "m1_notch": (line("Metal1", 0, 0, 1.0, 0.4)
                 + line("Metal1", 0, 0, 0.4, 3.4) + line("Metal1", 0.6, 0, 1.0, 3.4)),
    "m1_wide_stub": (line("Metal1", 0, 0, 0.2, 5) + line("Metal1", 0, 2, 0.5, 2.4)
                     + line("Metal1", 0.7, 0, 0.9, 5)),
}

# Metal2 to Metal5 cases, 0.24 um beside lines wider than 0.39 um
METALN = {}
for number in range(2, 6):
    layer = f"Metal{number}"
    METALN[f"m{number}_under"] = beside(layer, 0.45, 0.23, 3.0)
    METALN[f"m{number}_over"] = beside(layer, 0.45, 0.25, 3.0)
    METALN[f"m{number}_narrow"] = beside(layer, 0.38, 0.22, 3.0)
    METALN[f"m{number}_both_wide"] = beside(layer, 0.45, 0.22, 3.0, neighbor=0.45)

# Cases of 0.6 um beside lines wider than 10 um over a run above 10 um
WIDE = {
    "w10_under": beside("Metal1", 10.5, 0.55, 11.0, neighbor=1.0, length=12.0),
    "w10_over": beside("Metal1", 10.5, 0.65, 11.0, neighbor=1.0, length=12.0),
    "w10_short": beside("Metal1", 10.5, 0.55, 9.5, neighbor=1.0, length=12.0),
    "w10_narrow": beside("Metal1", 9.5, 0.55, 11.0, neighbor=1.0, length=12.0),
    "w10_metal5": beside("Metal5", 10.5, 0.55, 11.0, neighbor=1.0, length=12.0),
    "w10_both_wide": beside("Metal3", 10.5, 0.55, 11.0, neighbor=10.5, length=12.0),
}

# TopMetal2 cases, 5 um beside lines wider than 5 um over a run above 50 um
TOP = {
    "tm2_under": beside("TopMetal2", 6.0, 4.5, 55.0, neighbor=3.0, length=60.0),
    "tm2_over": beside("TopMetal2", 6.0, 5.5, 55.0, neighbor=3.0, length=60.0),
    "tm2_short": beside("TopMetal2", 6.0, 4.5, 45.0, neighbor=3.0, length=60.0),
    "tm2_narrow": beside("TopMetal2", 4.5, 4.5, 55.0, neighbor=3.0, length=60.0),
    "tm2_both_wide": beside("TopMetal2", 6.0, 4.5, 55.0, neighbor=6.0, length=60.0),
    "tm2_inductor": (beside("TopMetal2", 6.0, 4.5, 55.0, neighbor=3.0, length=60.0)
                     + [("IND", -1, -1, 7, 61)]),
}

# Every rule kept, on one cell
CLEAN = (LATCHUP["lu_near"] + LATCHUP["lu_nwell"]
         + moved(METAL1["m1_over"], 0, 10)
         + moved(METALN["m3_over"], 5, 10)
         + moved(WIDE["w10_over"], 10, 10)
         + moved(TOP["tm2_over"], 30, 0))

CASES = {**LATCHUP, **METAL1, **METALN, **WIDE, **TOP, "clean": CLEAN}


def write_layout(path, cells):
    """Write cells, a name to shapes map, to one GDS file."""
    layout = db.Layout()
    layout.dbu = DBU
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in shapes:
            index = layout.layer(*LAYERS[layer])
            cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)
    return path


def write_case(folder, name):
    """Write one named case to folder/NAME.gds and return its path."""
    return write_layout(os.path.join(folder, f"{name}.gds"), {name: CASES[name]})


def write_bad(folder, name):
    """Write a file that the check must refuse, and return its path."""
    path = os.path.join(folder, f"{name}.gds")
    if name == "garbled":
        with open(path, "w") as handle:
            handle.write("gursk_gain 1 0 0.0 0.5 2.0\nnot a layout\n")
    elif name == "truncated":
        whole = write_case(folder, "m1_under")
        with open(whole, "rb") as handle:
            data = handle.read()
        with open(path, "wb") as handle:
            handle.write(data[: len(data) // 2])
    elif name == "no_top":
        layout = db.Layout()
        layout.write(path)
    elif name == "empty_top":
        write_layout(path, {"empty": []})
    elif name == "oasis":
        layout = db.Layout()
        cell = layout.create_cell("oasis")
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
        options = db.SaveLayoutOptions()
        options.format = "OASIS"
        layout.write(path, options)
    else:
        raise KeyError(name)
    return path
