"""Tests of the own LU.b and wide-metal spacing check."""

import os
import re
import subprocess
import sys

import pytest

import rulecheck

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "cases"))
import rule_layouts  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "rulecheck.py")
COUNT = re.compile(r"^(\S+)\.(\w+)_violations = (\d+)$")
MARKER = re.compile(r"^  (\w+) (?:on \w+ )?at \((\S+), (\S+)\) to \((\S+), (\S+)\) um(?:, run (\S+) um)?$")

# Counts that are not zero, per case
EXPECTED = {
    "lu_near": {},
    "lu_far": {"lu_b": 1},
    "lu_bar": {"lu_b": 1},
    "lu_diagonal_near": {},
    "lu_diagonal_far": {"lu_b": 1},
    "lu_nwell": {},
    "lu_nwell_alone": {},
    "lu_pwell_block": {},
    "lu_uncontacted": {"lu_b": 1},
    "lu_tap_in_nwell": {"lu_b": 1},
    "lu_nsd_block": {},
    "lu_far_right": {"lu_b": 1},
    "lu_far_left": {"lu_b": 1},
    "m1_under": {"metal1_wide": 1},
    "m1_over": {},
    "m1_narrow": {},
    "m1_width": {"metal1_wide": 1},
    "m1_run_short": {},
    "m1_run_long": {"metal1_wide": 1},
    "m1_both_wide": {"metal1_wide": 1},
    "m1_sides": {"metal1_wide": 2},
    "m1_staircase": {"metal1_wide": 1},
    "m1_notch": {"metal1_wide": 1},
    "m1_wide_stub": {},
    "w10_under": {"wide_10um": 1},
    "w10_over": {},
    "w10_short": {},
    "w10_narrow": {},
    "w10_metal5": {"wide_10um": 1},
    "w10_both_wide": {"wide_10um": 1},
    "tm2_under": {"topmetal2_wide": 1},
    "tm2_over": {},
    "tm2_short": {},
    "tm2_narrow": {},
    "tm2_both_wide": {"topmetal2_wide": 1},
    "tm2_inductor": {},
    "clean": {},
}
for number in range(2, 6):
    EXPECTED[f"m{number}_under"] = {"metal2to5_wide": 1}
    EXPECTED[f"m{number}_over"] = {}
    EXPECTED[f"m{number}_narrow"] = {}
    EXPECTED[f"m{number}_both_wide"] = {"metal2to5_wide": 1}


def run(paths, capsys):
    """Run the check in-process and return its exit code, counts, markers and output."""
    code = rulecheck.main([str(path) for path in paths])
    captured = capsys.readouterr()
    counts = {}
    markers = []
    for line in captured.out.splitlines():
        match = COUNT.match(line)
        if match:
            key = (match.group(1), match.group(2))
            assert key not in counts, f"{key} printed twice"
            counts[key] = int(match.group(3))
            continue
        match = MARKER.match(line)
        if match:
            box = tuple(float(value) for value in match.group(2, 3, 4, 5))
            length = float(match.group(6)) if match.group(6) else None
            markers.append((match.group(1), box, length))
    return code, counts, markers, captured


def test_every_case_listed():
    print("checking that every layout case has an expected count")
    assert set(EXPECTED) == set(rule_layouts.CASES)


@pytest.mark.parametrize("case", sorted(EXPECTED))
def test_case_count(case, tmp_path, capsys):
    print(f"checking {case}")
    path = rule_layouts.write_case(tmp_path, case)
    code, counts, _, captured = run([path], capsys)
    found = {rule: counts.get((case, rule)) for rule in rulecheck.RULES}
    wanted = {rule: EXPECTED[case].get(rule, 0) for rule in rulecheck.RULES}
    assert found == wanted, captured.out
    assert code == (1 if any(wanted.values()) else 0)
    for rule in rulecheck.RULES:
        assert f"checking {rule}" in captured.out


def test_tie_reach_is_20um(tmp_path, capsys):
    print("checking that the untied part of a 40 um N+ bar starts 20 um from the tie")
    path = rule_layouts.write_case(tmp_path, "lu_bar")
    _, _, markers, _ = run([path], capsys)
    assert len(markers) == 1
    rule, (left, bottom, right, top), _ = markers[0]
    assert rule == "lu_b"
    assert left == pytest.approx(1.0 + 20.0, abs=0.005)
    assert (bottom, right, top) == pytest.approx((0.0, 51.0, 1.0), abs=0.001)


@pytest.mark.parametrize("case, side", [("lu_far_right", 30.0), ("lu_far_left", -30.0)])
def test_far_area_in_both_orders(case, side, tmp_path, capsys):
    print(f"checking that {case} marks the far area only")
    path = rule_layouts.write_case(tmp_path, case)
    _, _, markers, _ = run([path], capsys)
    assert [(rule, box[0]) for rule, box, _ in markers] == [("lu_b", pytest.approx(side, abs=0.001))]


@pytest.mark.parametrize("case, rule, box, length", [
    ("m1_under", "metal1_wide", (0.4, 1.0, 0.61, 4.0), 3.0),
    ("m1_staircase", "metal1_wide", (0.4, 1.0, 0.61, 2.2), 1.2),
    ("m3_under", "metal2to5_wide", (0.45, 1.0, 0.68, 4.0), 3.0),
    ("w10_under", "wide_10um", (10.5, 0.5, 11.05, 11.5), 11.0),
    ("tm2_under", "topmetal2_wide", (6.0, 2.5, 10.5, 57.5), 55.0),
])
def test_marker_spans_the_gap(case, rule, box, length, tmp_path, capsys):
    print(f"checking the marker of {case}")
    path = rule_layouts.write_case(tmp_path, case)
    _, _, markers, _ = run([path], capsys)
    assert len(markers) == 1
    assert markers[0][0] == rule
    assert markers[0][1] == pytest.approx(box, abs=0.001)
    assert markers[0][2] == pytest.approx(length, abs=0.001)


def test_cells_and_files_in_both_orders(tmp_path, capsys):
    print("checking two top cells and two files, in both orders")
    pair = rule_layouts.write_layout(tmp_path / "pair.gds", {
        "paired": rule_layouts.CASES["clean"],
        "m1_sides": rule_layouts.CASES["m1_sides"],
    })
    clean = rule_layouts.write_case(tmp_path, "clean")
    far = rule_layouts.write_case(tmp_path, "lu_far")
    for order in ([pair, clean, far], [far, clean, pair]):
        code, counts, _, captured = run(order, capsys)
        assert code == 1
        assert counts[("m1_sides", "metal1_wide")] == 2
        assert counts[("lu_far", "lu_b")] == 1
        assert counts[("clean", "metal1_wide")] == 0
        assert counts[("paired", "lu_b")] == 0
        assert "violations = 3 in 3 files" in captured.out


@pytest.mark.parametrize("name, message", [
    ("garbled", "not a GDS"),
    ("oasis", "not a GDS"),
    ("truncated", "not a readable GDS"),
    ("no_top", "no top cell"),
    ("empty_top", "no shapes"),
])
def test_bad_file_fails(name, message, tmp_path, capsys):
    print(f"checking that a {name} file fails")
    path = rule_layouts.write_bad(tmp_path, name)
    code, _, _, captured = run([path], capsys)
    assert code == 2
    assert message in captured.err
    assert "FAILED" in captured.out


def test_missing_file_fails(tmp_path, capsys):
    print("checking that a missing file fails even beside a violation")
    far = rule_layouts.write_case(tmp_path, "lu_far")
    code, counts, _, captured = run([tmp_path / "absent.gds", far], capsys)
    assert code == 2
    assert "absent.gds" in captured.err
    assert counts[("lu_far", "lu_b")] == 1


@pytest.mark.parametrize("case, code", [("clean", 0), ("m1_under", 1), (None, 2)])
def test_command_exit(case, code, tmp_path):
    print(f"checking the command's exit on {case or 'a missing file'}")
    path = rule_layouts.write_case(tmp_path, case) if case else tmp_path / "absent.gds"
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == code, result.stdout + result.stderr
    summary = result.stdout.strip().splitlines()[-1]
    assert summary.startswith("rulecheck: " + ("passed" if code == 0 else "FAILED"))


def test_crash_fails(tmp_path, capsys, monkeypatch):
    print("checking that a rule that stops is a failed check, not a count")

    def broken(layout, cell):
        raise RuntimeError("no memory for the tie reach")
    monkeypatch.setattr(rulecheck, "check_latchup", broken)
    path = rule_layouts.write_case(tmp_path, "clean")
    code, _, _, captured = run([path], capsys)
    assert code == 2
    assert "RuntimeError" in captured.err
