import math
import re
from pathlib import Path

import pytest

from kabis import dac
from kabis.channels import InputError
from kabis.sizing import Device, thermal_voltage

CASES = Path(__file__).resolve().parent / "cases" / "dac"


# HALF STEP AND B

@pytest.mark.parametrize("limit, fixed", [(1.9, 27), (50 / 27, 27), (1.85, 28), (2.1, 24), (2.08, 25), (50.0, 1)])
def test_least_b_within_the_half_step_limit(limit, fixed):
    assert dac.fixed_units(limit) == fixed
    assert 50.0 / fixed <= limit + 1e-12


@pytest.mark.parametrize("limit", [0.0, -1.0])
def test_half_step_limit_must_be_positive(limit):
    with pytest.raises(InputError):
        dac.fixed_units(limit)


def test_range_is_centred_on_the_need_and_covers_it():
    fixed, bottom, top, low_pct, high_pct = dac.dac_range([0.770, 1.403], 1.9)
    assert fixed == 27
    assert top / bottom == pytest.approx(58 / 27)
    assert bottom < 0.770 and top > 1.403
    assert low_pct == pytest.approx(high_pct)
    assert bottom == pytest.approx(math.sqrt(0.770 * 1.403 * 27 / 58))


def test_a_need_just_wider_than_the_span_fails():
    span = (24 + 31) / 24
    dac.dac_range([1.0, span * 0.999], 2.1)
    with pytest.raises(InputError, match="spans"):
        dac.dac_range([1.0, span * 1.001], 2.1)


# LEAKAGE SCALE

@pytest.mark.parametrize("unit, scale", [(20.0, 1), (40.0, 1), (19.9, 2), (10.0, 2), (9.9, 3), (0.5, 40)])
def test_scale_keeps_twenty_times_the_leakage(unit, scale):
    assert dac.scale_for(unit * 1e-12, 1e-12) == scale
    assert scale * unit >= 20.0 - 1e-9


@pytest.mark.parametrize("unit, leak", [(0.0, 1e-12), (1e-12, 0.0), (-1e-12, 1e-12)])
def test_scale_needs_positive_currents(unit, leak):
    with pytest.raises(InputError):
        dac.scale_for(unit, leak)


# MATCHING

def test_sigma_of_a_unit_against_a_hand_figure():
    ut = thermal_voltage()
    # 3.36 mV*um over sqrt(8 um^2) is 1.188 mV, over 1.3*UT
    assert dac.sigma_current_pct(3.36, Device(1.0, 8.0, 1), ut) == pytest.approx(100 * 1.18794 / (1.3 * ut * 1e3), rel=1e-4)


def test_top_sigma_falls_with_k_and_rises_with_a_small_mirror():
    ut = thermal_voltage()
    sizing = dac.DacSizing("dac_x_io", "io", 1e-9, [0.8, 1.4], fixed=27)
    base = dac.top_sigma_pct(sizing, ut)
    sizing.scale = 4
    assert dac.top_sigma_pct(sizing, ut) < base
    sizing.scale, sizing.mirror = 1, Device(4.0, 4.0, 2)
    assert dac.top_sigma_pct(sizing, ut) > base


# STUDY FILE

def test_study_file_is_read(tmp_path):
    (tmp_path / "f2k.toml").write_text((CASES / "study_good.toml").read_text())
    assert dac.load_study("f2k", tmp_path) == {"io": [0.770, 1.403], "iq": [0.887, 1.913]}


@pytest.mark.parametrize("text, says", [
    ("io_ratio = [0.8, 1.4]\n", "iq_ratio"),
    ("io_ratio = [1.4, 0.8]\niq_ratio = [0.9, 1.9]\n", "io_ratio"),
    ("io_ratio = [0.8, 0.8]\niq_ratio = [0.9, 1.9]\n", "io_ratio"),
    ("io_ratio = [0.8]\niq_ratio = [0.9, 1.9]\n", "io_ratio"),
    ("io_ratio = [true, 1.4]\niq_ratio = [0.9, 1.9]\n", "io_ratio"),
    ("io_ratio = [0.8, inf]\niq_ratio = [0.9, 1.9]\n", "io_ratio"),
    ("io_ratio = [0.8, 1.4\n", "f2k.toml"),
])
def test_a_garbled_study_fails(tmp_path, text, says):
    (tmp_path / "f2k.toml").write_text(text)
    with pytest.raises(InputError, match=says):
        dac.load_study("f2k", tmp_path)


def test_a_missing_study_fails(tmp_path):
    with pytest.raises(InputError, match="no matching study"):
        dac.load_study("nokit", tmp_path)


def test_dacs_need_the_core_node_voltages(tmp_path):
    with pytest.raises(InputError, match="IO and IQ node voltages"):
        dac.size_dacs("f2k", {"io": 1e-9, "iq": 2e-10}, tmp_path)


# NETLIST

def test_netlist_holds_every_unit_once():
    sizing = dac.DacSizing("dac_x_io", "io", 1e-9, [0.8, 1.4], fixed=27, scale=2)
    text = dac.render(sizing)
    assert ".subckt dac_x_io VDD VSS IREF D4 D3 D2 D1 D0 OUT" in text
    units = dict(re.findall(r"^(X[RFU]\w*B\d?) \S+ IREF VSS VSS \S+ w=1 l=8.0 m=(\d+)", text, re.M))
    assert units == {"XRB": "16", "XFB": "27", "XUB0": "1", "XUB1": "2", "XUB2": "4", "XUB3": "8", "XUB4": "16"}
    switches = dict(re.findall(r"^(XS[OD]\d) \S+ \S+ \S+ VSS \S+ w=0.42 l=0.15 m=(\d+)", text, re.M))
    assert switches["XSO4"] == "16" and switches["XSD0"] == "1"
    # the output mirror is k:1
    assert re.search(r"^XPDB pd sum VDD VDD \S+pfet_01v8 w=2 l=16.0 m=16 mult=16$", text, re.M)
    assert re.search(r"^XPOB po sum VDD VDD \S+pfet_01v8 w=2 l=16.0 m=8 mult=8$", text, re.M)
