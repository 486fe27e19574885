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


# PREDICTED NEED WITHOUT A STUDY

CORNER_RATIOS = {"tt": {"io": 1.04, "iq": 1.30}, "ss_hot": {"io": 1.31, "iq": 1.64}, "ff_cold": {"io": 0.865, "iq": 1.07}}


def test_predicted_need_widens_the_corners_by_the_budget():
    need = dac.widen_need(CORNER_RATIOS)
    k = dac.NEED_SIGMAS
    assert need["io"] == pytest.approx([0.865 * math.exp(-k * 0.05), 1.31 * math.exp(k * 0.05)])
    assert need["iq"] == pytest.approx([1.07 * math.exp(-k * 0.06), 1.64 * math.exp(k * 0.06)])


@pytest.mark.parametrize("order", [1, -1])
def test_predicted_need_takes_the_ends_in_both_orders(order):
    ratios = dict(list(CORNER_RATIOS.items())[::order])
    assert dac.widen_need(ratios) == dac.widen_need(CORNER_RATIOS)


F2K_CORNERS = {"tt": {"io": 1.042, "iq": 1.273}, "ss_hot": {"io": 1.302, "iq": 1.592}, "ff_cold": {"io": 0.865, "iq": 1.046}}


def test_predicted_range_of_f2k_holds_its_study():
    # the corners that the sizing's own search found on core_f2k; the study measured 0.770 to 1.403 and 0.887 to 1.913
    need = dac.widen_need(F2K_CORNERS)
    assert need["io"] == pytest.approx([0.763, 1.476], abs=1e-3)
    assert need["iq"] == pytest.approx([0.901, 1.849], abs=1e-3)
    for current, (low, high) in {"io": (0.770, 1.403), "iq": (0.887, 1.913)}.items():
        _, bottom, top, _, _ = dac.dac_range(need[current], dac.HALF_STEP_LIMIT_PCT[current])
        assert bottom < low and top > high


@pytest.mark.parametrize("ratios, says", [
    ({}, "no corner ratios"),
    ({"tt": {"io": 1.0}}, "iq_ratio"),
    ({"tt": {"io": 0.0, "iq": 1.0}}, "io_ratio"),
    ({"tt": {"io": float("nan"), "iq": 1.0}}, "io_ratio"),
    ({"tt": {"io": True, "iq": 1.0}}, "io_ratio"),
    ({"tt": None}, "io_ratio"),
])
def test_garbled_corner_ratios_fail(ratios, says):
    with pytest.raises(InputError, match=says):
        dac.widen_need(ratios)


CORE_VALUES = {"io": 6.7e-9, "iq": 1.34e-9, "reference_voltage": {"tt 27 C": {"io": 0.86, "iq": 0.40}}}


def test_dacs_without_a_study_need_the_splitter(tmp_path):
    with pytest.raises(InputError, match="no splitter sizing"):
        dac.size_dacs("f6k", CORE_VALUES, tmp_path, None, studies=tmp_path)


def test_dacs_without_a_study_take_the_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(dac, "corner_ratios", lambda core, splitter, folder: CORNER_RATIOS)
    monkeypatch.setattr(dac, "unit_leak", lambda sizing, folder: 0.587e-12)
    io, iq = dac.size_dacs("f6k", CORE_VALUES, tmp_path, {"cell": "splitter_f6k"}, studies=tmp_path)
    assert io.need_source == iq.need_source == "corners"
    assert io.need == pytest.approx(dac.widen_need(CORNER_RATIOS)["io"])
    assert iq.corner_need == {"tt": 1.30, "ss_hot": 1.64, "ff_cold": 1.07}
    text = dac.report([io, iq], {"area_um2": 40000.0}, {"cell": "splitter_f6k"})
    assert "| need at ss_hot | 1.310 | 1.640 |" in text
    assert f"moved out by {dac.NEED_SIGMAS:g} times the matching budget" in text


def test_dacs_with_a_study_keep_it(tmp_path, monkeypatch):
    (tmp_path / "f2k.toml").write_text((CASES / "study_good.toml").read_text())
    monkeypatch.setattr(dac, "corner_ratios", lambda *args: pytest.fail("a study must not be predicted"))
    monkeypatch.setattr(dac, "unit_leak", lambda sizing, folder: 0.587e-12)
    io, iq = dac.size_dacs("f2k", CORE_VALUES, tmp_path, {"cell": "splitter_f2k"}, studies=tmp_path)
    assert io.need_source == "study" and io.need == [0.770, 1.403] and iq.need == [0.887, 1.913]
    assert "over the matching study's samples" in dac.report([io, iq], {"area_um2": 40000.0}, {"cell": "splitter_f2k"})


def test_corner_ratios_need_the_core_figures(tmp_path):
    with pytest.raises(InputError, match="q_predicted"):
        dac.corner_ratios({"cell": "core_f6k", "f0_hz": 6e3, "q": 5.0, "io": 1e-9, "iq": 2e-10, "state_gate_v": 0.8},
                          {"cell": "splitter_f6k", "ibias": 1e-9}, tmp_path)


def test_corner_header_loads_the_corner_without_mismatch(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    (tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = dac.corner_header("ss_hot")
    assert ".param MC_MM_SWITCH=0" in lines and ".temp 70" in lines and ".param vdd=1.8" in lines
    assert f".include {tmp_path}/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice" in lines
    assert any(line.endswith("parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("rescap/res_high__cap_high__lin.spice") for line in lines)
    with pytest.raises(InputError, match="no corner 'nokit'"):
        dac.corner_header("nokit")


SPLITTER = {"cell": "splitter_f6k", "ibias": 2e-9, "f0_hz": 6e3, "loop": {"w": 132, "l": 0.5, "fingers": 2}}


def test_a_corner_search_that_misses_fails_in_one_line(monkeypatch, tmp_path):
    core_values = {"cell": "core_f6k", "f0_hz": 6e3, "q": 5.0, "io": 6.7e-9, "iq": 1.34e-9, "q_predicted": 8.6,
                   "state_gate_v": 0.8}
    monkeypatch.setattr(dac, "render_splitter", lambda values: "* splitter\n")
    monkeypatch.setattr(dac, "render_core", lambda values: "* core\n")
    monkeypatch.setattr(dac, "corner_header", lambda name: [".temp 27"])
    monkeypatch.setattr(dac.spice, "run", lambda deck, folder, name: "")

    def missed(folder, args):
        raise dac.post.MeasureError("f0 search ends at 5000 Hz after 5 runs")
    monkeypatch.setattr(dac.post, "core_trim", missed)
    with pytest.raises(InputError, match="core_f6k at (tt|ss_hot|ff_cold): f0 search ends"):
        dac.corner_ratios(core_values, SPLITTER, tmp_path)


def test_corner_ratios_are_read_per_corner(monkeypatch, tmp_path):
    core_values = {"cell": "core_f6k", "f0_hz": 6e3, "q": 5.0, "io": 6.7e-9, "iq": 1.34e-9, "q_predicted": 8.6,
                   "state_gate_v": 0.8}
    monkeypatch.setattr(dac, "render_splitter", lambda values: "* splitter\n")
    monkeypatch.setattr(dac, "render_core", lambda values: "* core\n")
    monkeypatch.setattr(dac, "corner_header", lambda name: [f"* corner {name}"])
    decks = {}
    monkeypatch.setattr(dac.spice, "run", lambda deck, folder, name: decks.setdefault(Path(folder).name, deck))
    ratios = {"need_tt": (1.02, 1.38), "need_ss_hot": (1.25, 1.85), "need_ff_cold": (0.87, 1.18)}
    monkeypatch.setattr(dac.post, "core_trim", lambda folder, args: (dict(zip(("io_ratio", "iq_ratio"), ratios[Path(folder).name])), []))
    found = dac.corner_ratios(core_values, SPLITTER, tmp_path)
    assert found == {"tt": {"io": 1.02, "iq": 1.38}, "ss_hot": {"io": 1.25, "iq": 1.85}, "ff_cold": {"io": 0.87, "iq": 1.18}}
    assert "* corner ss_hot" in decks["need_ss_hot"] and ".include core.spice" in decks["need_ss_hot"]
    assert (tmp_path / "need_tt" / "splitter.spice").read_text() == "* splitter\n"
