import json
import math
import os

import numpy as np
import pytest

import model_records
from model_records import RecordError
from spec_config import read_config

ROOT = os.path.join(os.path.dirname(__file__), "..")


def write_response(path, frequency, vout, vin):
    with open(path, "w") as handle:
        for point, out, source in zip(frequency, vout, vin):
            handle.write(f" {point:.10e} {out.real: .10e} {out.imag: .10e} "
                         f"{point:.10e} {source.real: .10e} {source.imag: .10e}\n")


def butterworth(fc=1e6, gain_db=4.0):
    frequency = np.logspace(4, 8, 201)
    s = 2j * math.pi * frequency
    w0 = 2 * math.pi * fc
    vout = 10 ** (gain_db / 20) * w0**2 / (s * s + s * w0 * math.sqrt(2) + w0**2)
    return frequency, vout, np.ones_like(vout)


def test_code_figures_of_a_butterworth(tmp_path):
    print("model_records: Butterworth at 1 MHz, 4 dB")
    path = tmp_path / "codes4.txt"
    write_response(path, *butterworth())
    result = model_records.code_figures(str(path))
    assert result["fc_mhz"] == pytest.approx(1.0, rel=0.005)
    assert result["gain_db"] == pytest.approx(4.0, abs=0.01)
    assert result["q"] == pytest.approx(1 / math.sqrt(2), rel=0.005)
    assert result["peaking_db"] < 0.01
    assert result["atten10_db"] == pytest.approx(40.0, abs=0.1)
    assert result["atten20_db"] == pytest.approx(52.0, abs=0.1)
    assert result["floor_db"] == pytest.approx(result["atten20_db"], abs=0.01)


def test_code_figures_fail_on_a_garbled_file():
    with pytest.raises(Exception, match="not a number"):
        model_records.code_figures(os.path.join(ROOT, "tests", "cases", "ac_garbled.txt"))


@pytest.mark.parametrize("position", [1, 6])
def test_code_summary_catches_a_step_down_anywhere(position):
    print(f"model_records: cutoff falls at code {position}")
    cutoffs = [0.5 + 0.1 * code for code in range(8)]
    cutoffs[position] = cutoffs[position - 1] - 0.01
    summary = model_records.code_summary([{"fc_mhz": value} for value in cutoffs])
    assert summary["monotonic"] == 0


def test_code_summary_of_rising_codes():
    cutoffs = [0.5 + 0.1 * code for code in range(8)]
    summary = model_records.code_summary([{"fc_mhz": value} for value in cutoffs])
    assert summary["monotonic"] == 1
    assert summary["span"] == pytest.approx(1.2 / 0.5)


def test_judge_against_min_and_max():
    entry = {"min": 0.7, "max": 1.3}
    assert model_records.judge(0.69, entry) == "missed"
    assert model_records.judge(1.31, entry) == "missed"
    assert model_records.judge(1.0, entry) == "met"
    assert model_records.judge(-40.5, {"max": -40}) == "met"
    assert model_records.judge(-39.5, {"max": -40}) == "missed"


def test_missing_and_garbled_parameters_fail(tmp_path):
    with pytest.raises(RecordError, match="did not finish"):
        model_records.load_parameters(str(tmp_path), "tt")
    folder = tmp_path / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text("{\"parameters\": {")
    with pytest.raises(RecordError):
        model_records.load_parameters(str(tmp_path), "tt")
    (folder / "model_parameters.json").write_text(json.dumps({"parameters": {}}))
    with pytest.raises(RecordError, match="details"):
        model_records.load_parameters(str(tmp_path), "tt")


def fake_result(fc4, thd200):
    codes = []
    for code in range(8):
        fc = fc4 * (5 + code) / 9
        entry = {"fc_mhz": fc, "q": 0.70, "gain_db": 4.0, "peaking_db": 0.0, "floor_db": 27.0}
        for mhz in model_records.STOPBAND_MHZ:
            entry[f"atten{mhz}_db"] = 40.0 * math.log10(mhz / fc)
        codes.append(entry)
    thd = [thd200 - 6 + 2 * step for step in range(len(model_records.LEVELS_MVPP))]
    thd[model_records.LEVELS_MVPP.index(200)] = thd200
    return {"codes": codes, "summary": model_records.code_summary(codes), "thd": thd, "details": {}}


def test_report_marks_misses_and_failed_corners():
    print("model_records: report with a low cutoff and a failed corner")
    config = read_config(os.path.join(ROOT, "signoff", "gursk.toml"), root=ROOT)
    results = {"tt": fake_result(0.92, -55.0), "ss_cold": fake_result(0.65, -38.0)}
    text = model_records.restructured(results, {"ff_hot": "no fitted parameters"}, config)
    assert "missed at ss_cold" in text
    assert "failed at ff_hot" in text
    thd_part = text[text.index("THD against input level"):]
    assert thd_part.count("missed") == 1
    assert "30 MHz, at least 53 dB" in text
