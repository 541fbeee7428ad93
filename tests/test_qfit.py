import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

import qfit

CASES = os.path.join(os.path.dirname(__file__), "cases")
BUTTERWORTH_Q = 1 / math.sqrt(2)


def sweep(start=1e3, stop=100e6, per_decade=100):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def second_order(frequency, q, f0, gain=1.0, pole=None):
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * f0
    response = gain * w0**2 / (s * s + s * w0 / q + w0**2)
    if pole is not None:
        response = response / (1 + s / (2 * math.pi * pole))
    return response


def write_response(path, frequency, response):
    # Same layout as ngspice's wrdata of one complex vector
    with open(path, "w") as handle:
        for point, value in zip(frequency, response):
            handle.write(f" {point:.8e} {value.real: .8e} {value.imag: .8e} \n")


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


@pytest.mark.parametrize("f0", [0.5e6, 1.5e6], ids=["0.5mhz", "1.5mhz"])
@pytest.mark.parametrize("q", [0.5, BUTTERWORTH_Q, 1.0], ids=["q0.5", "q0.707", "q1.0"])
def test_recovers_q_and_f0(tmp_path, capsys, q, f0):
    print(f"checking Q = {q:.3f} at f0 = {f0 / 1e6:.1f} MHz")
    frequency = sweep()
    path = tmp_path / "resp.txt"
    write_response(path, frequency, second_order(frequency, q, f0))
    assert qfit.main([str(path), "--names", "q"]) == 0
    values = figures(capsys.readouterr().out)
    assert set(values) == {"q", "q_f0_mhz"}
    assert values["q"] == pytest.approx(q, rel=0.01)
    assert values["q_f0_mhz"] == pytest.approx(f0 / 1e6, rel=0.01)


def test_cutoff_of_butterworth():
    print("checking the -3 dB point of a Butterworth response")
    frequency = sweep()
    response = second_order(frequency, BUTTERWORTH_Q, 1e6, gain=1.6)
    assert qfit.cutoff(frequency, response) == pytest.approx(1e6, rel=2e-3)


def test_gain_and_far_pole(tmp_path, capsys):
    print("checking a gain of 4 dB and a real pole at 30 MHz")
    frequency = sweep()
    response = second_order(frequency, BUTTERWORTH_Q, 1e6, gain=10 ** (4 / 20), pole=30e6)
    path = tmp_path / "resp.txt"
    write_response(path, frequency, response)
    assert qfit.main([str(path), "--names", "q"]) == 0
    values = figures(capsys.readouterr().out)

    # The far pole adds a cubic term to 1/H of up to 1.2 MHz / 30 MHz = 4% at the top of
    # the band, which the quadratic fit folds into c1 and c2, so allow 4%.
    assert values["q"] == pytest.approx(BUTTERWORTH_Q, rel=0.04)
    assert values["q_f0_mhz"] == pytest.approx(1.0, rel=0.04)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_several_files(tmp_path, capsys, order):
    print(f"checking q_min, q_max and q_error_pct with the {order.replace('_', ' ')}")
    frequency = sweep(10e3, 10e6)
    low = tmp_path / "low.txt"
    high = tmp_path / "high.txt"
    write_response(low, frequency, second_order(frequency, 0.6, 0.8e6))
    write_response(high, frequency, second_order(frequency, 0.8, 1.2e6))
    if order == "low_first":
        arguments = [str(low), str(high), "--names", "qa", "qb"]
        expected = {"qa": (0.6, 0.8), "qb": (0.8, 1.2)}
    else:
        arguments = [str(high), str(low), "--names", "qa", "qb"]
        expected = {"qa": (0.8, 1.2), "qb": (0.6, 0.8)}
    assert qfit.main(arguments) == 0
    values = figures(capsys.readouterr().out)
    for name, (q, f0_mhz) in expected.items():
        assert values[name] == pytest.approx(q, rel=0.01)
        assert values[f"{name}_f0_mhz"] == pytest.approx(f0_mhz, rel=0.01)
    assert values["q_min"] == pytest.approx(0.6, rel=0.01)
    assert values["q_max"] == pytest.approx(0.8, rel=0.01)

    # 0.6 is 15.1% below 0.707 and 0.8 is 13.1% above it
    assert values["q_error_pct"] == pytest.approx(100 * (1 - 0.6 / BUTTERWORTH_Q), abs=0.2)


def test_relative_path_in_run_folder(tmp_path, capsys, monkeypatch):
    print("checking a relative path with SIGNOFF_DIR")
    frequency = sweep()
    write_response(tmp_path / "ac_resp.txt", frequency, second_order(frequency, BUTTERWORTH_Q, 1e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert qfit.main(["ac_resp.txt", "--names", "q"]) == 0
    assert figures(capsys.readouterr().out)["q"] == pytest.approx(BUTTERWORTH_Q, rel=0.01)


def test_right_half_plane_pair_fails(tmp_path, capsys):
    print("checking that a pole pair with negative damping fails")
    frequency = sweep()
    path = tmp_path / "resp.txt"
    write_response(path, frequency, second_order(frequency, -BUTTERWORTH_Q, 1e6))
    assert qfit.main([str(path), "--names", "q"]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert "stable" in captured.err


def test_missing_file_fails(tmp_path, capsys):
    print("checking a missing data file")
    frequency = sweep()
    present = tmp_path / "resp.txt"
    write_response(present, frequency, second_order(frequency, BUTTERWORTH_Q, 1e6))
    assert qfit.main([str(present), str(tmp_path / "absent.txt"), "--names", "qa", "qb"]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert "absent.txt" in captured.err


def test_garbled_file_fails(capsys):
    print("checking a garbled data file")
    assert qfit.main([os.path.join(CASES, "ac_garbled.txt"), "--names", "q"]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert "ac_garbled.txt:4" in captured.err


def test_real_vector_fails():
    print("checking a file of a real vector")
    with pytest.raises(qfit.QfitError, match="columns"):
        qfit.load_response(os.path.join(CASES, "ac_real.txt"))


def test_falling_frequency_fails(tmp_path):
    print("checking a file whose frequency does not increase")
    frequency = sweep()
    frequency[200], frequency[201] = frequency[201], frequency[200]
    path = tmp_path / "resp.txt"
    write_response(path, frequency, second_order(frequency, BUTTERWORTH_Q, 1e6))
    with pytest.raises(qfit.QfitError, match="increase"):
        qfit.load_response(str(path))


@pytest.mark.parametrize("case, frequency, f0, message", [
    ("a response that never falls by 3 dB", sweep(1e3, 10e6), 50e6, "-3 dB"),
    ("a sweep with too few points in the band", sweep(1e3, 100e6, per_decade=4), 1e6, "points"),
    ("a sweep that starts above fc/20", sweep(100e3, 100e6), 1e6, "fc/20"),
])
def test_unusable_sweep_fails(tmp_path, capsys, case, frequency, f0, message):
    print(f"checking {case}")
    path = tmp_path / "resp.txt"
    write_response(path, frequency, second_order(frequency, BUTTERWORTH_Q, f0))
    assert qfit.main([str(path), "--names", "q"]) == 1
    assert message in capsys.readouterr().err


def test_name_count_must_match(tmp_path, capsys):
    print("checking that every file needs its own name")
    frequency = sweep()
    path = tmp_path / "resp.txt"
    write_response(path, frequency, second_order(frequency, BUTTERWORTH_Q, 1e6))
    assert qfit.main([str(path), str(path), "--names", "q"]) == 1
    captured = capsys.readouterr()
    assert figures(captured.out) == {}
    assert "names" in captured.err


def test_command_exit_status(tmp_path):
    print("checking the exit status of the command")
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "qfit.py")
    frequency = sweep()
    path = tmp_path / "resp.txt"
    write_response(path, frequency, second_order(frequency, BUTTERWORTH_Q, 1e6))
    good = subprocess.run([sys.executable, script, str(path), "--names", "q"],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert figures(good.stdout)["q"] == pytest.approx(BUTTERWORTH_Q, rel=0.01)
    bad = subprocess.run([sys.executable, script, str(tmp_path / "absent.txt"), "--names", "q"],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
