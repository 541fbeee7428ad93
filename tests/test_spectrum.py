import math
import os

import numpy as np
import pytest

import spectrum

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write_wave(path, time, *columns):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.12e} {column[index]:.12e}" for column in columns) + "\n")


def jittered_time(end, points, seed=3):
    # Uneven steps, as a transient run writes them
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time / time[-1] * end


def test_sine_amplitude():
    print("checking a 0.1 V sine")
    time = jittered_time(100e-6, 20000)
    signal = 1.2 + 0.1 * np.sin(2 * math.pi * 100e3 * time + 0.3)
    start, end = spectrum.window_periods(time, 1e-5, 10)
    (amplitude,) = spectrum.tone_amplitudes(time, signal, start, end, [100e3])
    assert amplitude == pytest.approx(0.1, rel=1e-3)


def test_thd_known_harmonics(tmp_path):
    print("checking THD of HD2 at -40 dBc and HD3 at -50 dBc")
    time = jittered_time(120e-6, 30000)
    phase = 2 * math.pi * 100e3 * time
    signal = 1.3 + 0.15 * np.sin(phase) + 0.0015 * np.sin(2 * phase + 1.0) + 0.15 * 10 ** (-50 / 20) * np.sin(3 * phase)
    path = tmp_path / "wave.txt"
    write_wave(path, time, signal)
    loaded_time, columns = spectrum.load_wrdata(str(path))
    value, amplitudes = spectrum.thd_dbc(loaded_time, columns[-1], 100e3, 10)
    expected = 10 * math.log10(10 ** (-40 / 10) + 10 ** (-50 / 10))
    assert value == pytest.approx(expected, abs=0.05)
    assert amplitudes[0] == pytest.approx(0.15, rel=1e-3)


def test_rejection_sign(tmp_path):
    print("checking rejection in both orders of the tone gains")
    time = jittered_time(20e-6, 40000)
    low = 0.05 * np.sin(2 * math.pi * 100e3 * time)
    high = 0.05 * np.sin(2 * math.pi * 4e6 * time)
    source = 1.0 + low + high
    output = 2.0 + 1.5 * low + 0.05 * high
    value, low_gain, high_gain = spectrum.rejection_db(time, source, output, 100e3, 4e6, 2)
    assert value == pytest.approx(20 * math.log10(1.5 / 0.05), abs=0.05)
    assert low_gain == pytest.approx(1.5, rel=1e-3)
    swapped = 2.0 + 0.05 * low + 1.5 * high
    value, _, _ = spectrum.rejection_db(time, source, swapped, 100e3, 4e6, 2)
    assert value == pytest.approx(-20 * math.log10(1.5 / 0.05), abs=0.05)


def test_cli_prints_figure(tmp_path, capsys, monkeypatch):
    print("checking the command line with SIGNOFF_DIR")
    time = jittered_time(120e-6, 20000)
    write_wave(tmp_path / "thd_wave.txt", time, 1.0 + 0.1 * np.sin(2 * math.pi * 100e3 * time))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["thd", "thd_wave.txt"]) == 0
    out = capsys.readouterr().out
    line = [row for row in out.splitlines() if row.startswith("thd_dbc = ")][0]
    assert float(line.split("=")[1]) < -100


def test_short_record_fails():
    print("checking that a record shorter than the window fails")
    time = np.linspace(0, 50e-6, 1000)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.window_periods(time, 1e-5, 10)


def test_aperiodic_tone_fails():
    print("checking that a tone with no whole number of cycles fails")
    time = np.linspace(0, 100e-6, 4000)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone_amplitudes(time, np.sin(time), 0, 100e-6, [123e3])


def test_missing_file_fails(tmp_path):
    print("checking a missing data file")
    assert spectrum.main(["thd", str(tmp_path / "absent.txt")]) == 1


def test_garbled_file_fails():
    print("checking a garbled data file")
    assert spectrum.main(["thd", os.path.join(CASES, "wave_garbled.txt")]) == 1
    with pytest.raises(spectrum.SpectrumError):
        spectrum.load_wrdata(os.path.join(CASES, "wave_garbled.txt"))
