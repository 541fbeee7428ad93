import os

import numpy as np
import pytest

import plot_curves

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_loader_splits_vectors():
    print("checking the three vectors of a start-up wave")
    time, (vout, start, vdd) = plot_curves.load_wave(os.path.join(CASES, "curve_wave.txt"))
    assert len(time) == 12
    assert time[1] == pytest.approx(20e-9)
    assert vout[-1] == pytest.approx(0.2 * (1 - np.exp(-4.4)))
    assert vdd[5] == pytest.approx(0.33)
    assert np.array_equal(start, vdd)


def test_loader_keeps_first_vector():
    print("checking the two-column loader of the response curves")
    frequency, gain = plot_curves.load(os.path.join(CASES, "curve_wave.txt"))
    assert len(frequency) == len(gain) == 12
    assert gain[0] == 0


@pytest.mark.parametrize("case", ["curve_garbled.txt", "absent.txt"])
def test_bad_wave_fails(case):
    print(f"checking that {case} fails")
    with pytest.raises(plot_curves.PlotError):
        plot_curves.load_wave(os.path.join(CASES, case))


def test_short_or_unordered_wave_fails(tmp_path):
    print("checking that a short wave and a wave out of order fail")
    with open(os.path.join(CASES, "curve_wave.txt")) as handle:
        rows = handle.read().splitlines()
    short = tmp_path / "short.txt"
    short.write_text("\n".join(rows[:4]) + "\n")
    unordered = tmp_path / "unordered.txt"
    unordered.write_text("\n".join(rows[:3] + rows[2:]) + "\n")
    for path in (short, unordered):
        with pytest.raises(plot_curves.PlotError):
            plot_curves.load_wave(str(path))


def test_settle_time_of_a_decay():
    print("checking the settling time of an exponential tail")
    time = np.linspace(0, 30e-6, 3001)
    error = 100 * np.exp(-time / 5e-6)
    assert plot_curves.settle_time(time, error, 1.0) == pytest.approx(5e-6 * np.log(100), rel=1e-3)
    with pytest.raises(plot_curves.PlotError):
        plot_curves.settle_time(time, error, 1e-3)


def test_missing_run_folder_fails(tmp_path, capsys):
    print("checking that a run folder without its wave fails")
    assert plot_curves.main([str(tmp_path), str(tmp_path), "--step", str(tmp_path)]) == 1
    assert "no data file" in capsys.readouterr().err
