import math
import os

import pytest

import noise_split

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_blocks_add_in_power(capsys):
    print("checking the block split of a known listing")
    assert noise_split.main([os.path.join(CASES, "noise_listing.txt")]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " not in line:
            continue
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert figures["vn_r1_uv"] == pytest.approx(math.sqrt(1 + 2.9**2 + 16), abs=1e-3)
    assert figures["vn_gain_uv"] == pytest.approx(math.sqrt(11.4**2 + 9), abs=1e-3)
    assert figures["vn_bench_uv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["vn_bias_uv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["vn_sum_uv"] == pytest.approx(figures["vn_listed_uv"], rel=1e-3)


def test_parts_replace_device_lines():
    print("checking that a device's parts stand in for its own line")
    whole, sources = noise_split.read_totals(os.path.join(CASES, "noise_listing.txt"))
    leaves = noise_split.leaf_sources(sources)
    assert whole == pytest.approx(12.97575e-6)
    assert "n.xdut.xr1.xu1.nsg13_hv_pmos" not in leaves
    assert "n.xdut.xr1.xu2.nsg13_hv_nmos" in leaves
    assert leaves["n.xdut.xr1.xu1.nsg13_hv_pmos_flicker"] == pytest.approx(1e-6)
    assert "n.xdut.xbias.xrb.nr1_body 1/f noise" in leaves


def test_order_does_not_matter():
    print("checking the split in both orders of the devices")
    forward = {"n.xdut.xr1.a": 3e-6, "n.xdut.xgain.b": 4e-6}
    backward = dict(reversed(list(forward.items())))
    assert noise_split.split(forward) == noise_split.split(backward)
    assert noise_split.split(forward)["gain"] == pytest.approx(4e-6)


@pytest.mark.parametrize("case", ["noise_garbled.txt", "noise_no_total.txt", "absent.txt"])
def test_bad_listing_fails(case):
    print(f"checking that {case} fails")
    assert noise_split.main([os.path.join(CASES, case)]) == 1
