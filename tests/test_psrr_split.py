import os

import pytest

import psrr_split

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def known_cells():
    return psrr_split.subcircuit_ports(read_case("psrr_split_cells.spice"))


def test_rewrite_moves_each_supply():
    print("checking the rewritten top level line by line")
    text, ports, blocks, shared = psrr_split.rewrite_top(read_case("psrr_split_top.spice"), known_cells())
    assert ports == ["vin", "vout", "vref", "sel0", "sel1", "sel2", "vdd", "vss"]
    assert blocks == ["bias", "amp", "rp"]
    assert shared
    assert text.splitlines() == [
        ".subckt gursk_split vin vout vref sel0 sel1 sel2 vdd vss vdd_bias vdd_amp vdd_rp",
        "xbias vbp start vdd_bias vss bias_cell",
        "xamp vin vout vbp vdd_amp vss amp_cell gain=2",
        "xcap vin vout cap_cmim w=40u l=40u",
        "xrp vdd_rp vout vss rppd w=1u l=10u",
        "cdec vdd vss 1p",
        "rload vout vss 10k",
        ".ends gursk_split",
    ]


def test_cell_ports_are_read():
    print("checking the ports of the leaf cells")
    assert known_cells() == {"bias_cell": ["vbp", "start", "vdd", "vss"],
                             "amp_cell": ["in", "out", "vbp", "vdd", "vss"]}


def test_deck_drives_one_supply_at_a_time():
    print("checking the deck's sources and runs")
    deck = psrr_split.deck_body(["vin", "vout", "vref", "sel0", "sel1", "sel2", "vdd", "vss"], ["bias", "amp"], True)
    lines = deck.splitlines()
    assert "xdut vin vout vref sel0 sel1 sel2 vdd 0 vdd_bias vdd_amp gursk_split" in lines
    assert "vdd_amp vdd_amp 0 dc {vdd} ac 0" in lines
    assert lines.count("ac lin 1 100k 100k") == 4
    assert lines.count("alter @vdd[acmag] = 1") == 2
    runs = deck.split("ac lin 1 100k 100k")
    assert "alter @vdd_bias[acmag] = 1" in runs[0] and "alter @vdd_amp" not in runs[0]
    assert "alter @vdd_bias[acmag] = 0" in runs[1] and "alter @vdd_amp[acmag] = 1" in runs[1]
    assert all(f"alter @{name}[acmag] = 1" in runs[3] for name in ("vdd", "vdd_bias", "vdd_amp"))


def test_outputs_of_a_known_log():
    print("checking the shares read from a known log")
    outputs = psrr_split.read_outputs(read_case("psrr_split_log.txt"), ["bias", "amp"])
    assert outputs["bias"] == pytest.approx(0.03 - 0.04j)
    assert psrr_split.rejection_db(outputs["bias"]) == pytest.approx(26.0206, abs=1e-3)
    assert psrr_split.rejection_db(outputs["amp"]) == pytest.approx(46.0206, abs=1e-3)
    assert psrr_split.rejection_db(outputs["all"]) == pytest.approx(26.5267, abs=1e-3)
    assert psrr_split.sum_error_pct(outputs) == pytest.approx(0.0, abs=1e-9)


def test_sum_error_of_a_missing_share():
    print("checking the sum check against a share left out")
    outputs = {"bias": 0.03 - 0.04j, "all": 0.025 - 0.04j}
    assert psrr_split.sum_error_pct(outputs) == pytest.approx(100 * 0.005 / abs(0.025 - 0.04j))


@pytest.mark.parametrize("order", [("bias", "amp"), ("amp", "bias")])
def test_largest_share_in_either_order(order):
    print(f"checking the largest share with the blocks in the order {order}")
    values = {"bias": 0.002 + 0.001j, "amp": -0.01j}
    outputs = {name: values[name] for name in order}
    outputs["all"] = sum(values.values())
    assert psrr_split.largest_share(outputs) == "amp"


@pytest.mark.parametrize("case", ["psrr_split_garbled.txt", "psrr_split_short.txt"])
def test_bad_log_fails(case):
    print(f"checking that {case} fails")
    with pytest.raises(psrr_split.SplitError):
        psrr_split.read_outputs(read_case(case), ["bias", "amp"])


def test_ngspice_complaint_fails():
    print("checking that a dropped instance fails")
    log = read_case("psrr_split_log.txt") + 'Too few parameters for subcircuit type "amp_cell"\n'
    with pytest.raises(psrr_split.SplitError):
        psrr_split.read_outputs(log, ["bias", "amp"])


def test_zero_share_fails():
    print("checking that a supply that drives nothing fails")
    log = read_case("psrr_split_log.txt").replace("re_amp = -5.000000000000e-03", "re_amp = 0")
    with pytest.raises(psrr_split.SplitError):
        psrr_split.read_outputs(log, ["bias", "amp"])


def test_top_without_supply_fails():
    print("checking that a top level with nothing on vdd fails")
    with pytest.raises(psrr_split.SplitError, match="sits on vdd"):
        psrr_split.rewrite_top(read_case("psrr_split_quiet.spice"), known_cells())


def test_wrong_port_count_fails():
    print("checking that an instance with too few nodes fails")
    known = {"bias_cell": ["vbp", "start", "extra", "vdd", "vss"]}
    with pytest.raises(psrr_split.SplitError, match="5 ports"):
        psrr_split.rewrite_top(read_case("psrr_split_top.spice"), known)


def test_missing_top_fails():
    print("checking that a file without the top level fails")
    with pytest.raises(psrr_split.SplitError, match="no subcircuit gursk"):
        psrr_split.rewrite_top(read_case("psrr_split_cells.spice"), {})


def signoff_environment(monkeypatch, folder):
    values = {"SIGNOFF_HEADER": os.path.join(CASES, "psrr_split_cells.spice"),
              "SIGNOFF_NETLIST": os.path.join(CASES, "psrr_split_cells.spice"),
              "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "3.3",
              "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": str(folder)}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    (folder / ".spiceinit").write_text("set num_threads=1\n")


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_missing_variable_fails(monkeypatch, tmp_path, capsys, name):
    print(f"checking that an unset {name} fails")
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    assert psrr_split.main([]) == 1
    assert name in capsys.readouterr().err


@pytest.mark.parametrize("name", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"])
def test_missing_file_fails(monkeypatch, tmp_path, capsys, name):
    print(f"checking that {name} naming no file fails")
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv(name, str(tmp_path / "absent"))
    assert psrr_split.main([]) == 1
    assert "psrr_split:" in capsys.readouterr().err
