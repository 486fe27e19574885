import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kabis import benches, post

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "tests" / "cases" / "behavioural_splitter.sp"
CELL = {"cell": "splitter_f2k", "io": 2.55e-9, "ibias": 4.55e-10, "k": 1.0, "f0": 2000.0}
IO = CELL["io"]
IBIAS = CELL["ibias"]
RATIO = CELL["k"]
VDD = 1.8
SECONDS = 30
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


# RENDERED DECKS

@pytest.mark.parametrize("bench", benches.SPLITTER_BENCHES)
def test_deck_has_title_cell_and_supply(bench):
    deck = benches.render(bench, **CELL)
    lines = deck.splitlines()
    assert lines[0].startswith("splitter_f2k ")
    assert "xdut vdd 0 iin ibias iuo ilo splitter_f2k" in lines
    assert "Vdd vdd 0 dc {vdd}" in lines
    assert "Ibias 0 ibias dc 4.55e-10" in lines
    assert "Vuo iuo 0 dc 0.9" in lines and "Vlo ilo 0 dc 0.9" in lines
    assert "option gmin=1e-15 abstol=1e-15" in lines
    assert not any(line.lower().startswith((".param", ".include", ".lib", ".subckt", ".temp")) for line in lines)
    assert lines[-1] == ".end"


def test_dc_sweep_spans_io_in_101_points():
    line = next(line for line in benches.render("splitter_dc", **CELL).splitlines() if line.startswith(".dc"))
    _, source, start, stop, step = line.split()
    assert source == "Iin"
    assert (float(start), float(stop)) == (-IO, IO)
    assert round((float(stop) - float(start)) / float(step)) + 1 == 101


def test_supply_sweep_steps_vdd_down_to_1v4_in_101_points():
    deck = benches.render("splitter_supply", **CELL).splitlines()
    line = next(line for line in deck if line.startswith(".dc"))
    assert line.split()[5:] == ["Vdd", "{vdd}", "1.4", "-0.01"]
    assert float(line.split()[4]) == pytest.approx(2 * IO / 100, rel=1e-5)
    assert ".csparam vdd_top = {vdd}" in deck
    assert 'echo "vdd_top = $&vdd_top" >> splitter_supply.params' in deck


def test_supply_deck_keeps_its_event_instance():
    deck = benches.render("splitter_supply", **CELL).splitlines()
    assert "Aevent event_in event_out event_inverter" in deck
    assert ".model event_inverter d_inverter" in deck


def test_ac_sweep_covers_10hz_to_10mhz():
    assert ".ac dec 20 10 1e+07" in benches.render("splitter_ac", **CELL).splitlines()


def test_render_takes_other_values_and_refuses_sparse_sweeps():
    deck = benches.render("splitter_dc", **(CELL | {"io": 1e-9, "cell": "splitter_f6k"}), points=201)
    assert ".dc Iin -1e-09 1e-09 1e-11" in deck and "splitter_f6k" in deck
    with pytest.raises(ValueError):
        benches.render("splitter_dc", **CELL, points=51)
    with pytest.raises(ValueError):
        benches.render("splitter_supply", **CELL, supply_points=100)
    with pytest.raises(ValueError):
        benches.render("splitter_ac", **CELL, points_per_decade=10)


@pytest.mark.parametrize("key", benches.CELL_KEYS)
def test_render_needs_every_cell_value(key):
    values = {name: value for name, value in CELL.items() if name != key}
    with pytest.raises(ValueError, match=key):
        benches.render("splitter_dc", **values)


def test_every_bench_is_written(tmp_path):
    benches.write_splitter_benches(tmp_path, **CELL)
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(f"{b}.sp" for b in benches.SPLITTER_BENCHES)


# BEHAVIOURAL SPLITTER THROUGH NGSPICE AND THE POST

def cell_params(copy_error=0.04, law_scale=1.05, pole_hz=20e3, knee_vdd=1.6, droop=0.5):
    return {
        "split_k": RATIO,
        "split_copy_error": copy_error,
        "split_law_scale": law_scale,
        "split_pole_hz": pole_hz,
        "split_knee_vdd": knee_vdd,
        "split_droop": droop,
    }


def simulate(bench, folder, cell, *post_args):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    values = " ".join(f"{name}={value!r}" for name, value in cell.items())
    preamble = [f".param vdd={VDD}", f".param {values}", f".include {BEHAVIOURAL}"]
    deck = benches.write(bench, folder, preamble, **CELL)

    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=SECONDS)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log

    environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "kabis.post", bench, *post_args], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=SECONDS)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed post line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures, result.stderr


def hand_law_error_pct(copy_error, law_scale, headroom=1.0):
    return 100 * abs((1 + copy_error) * law_scale * headroom**2 - 1)


def hand_nonlinearity_pct(copy_error, law_scale, points=101):
    # the even part e*sqrt(IIN^2 + 4 s I_BIAS^2)/2; on a symmetric sweep its
    # least-squares line is flat at its mean
    signal = np.linspace(-IO, IO, points)
    even = RATIO * copy_error * np.sqrt(signal**2 + 4 * law_scale * IBIAS**2) / 2
    return 100 * np.max(np.abs(even - even.mean())) / IO


def hand_lowest_vdd(copy_error, law_scale, knee_vdd, droop, limit_pct=20.0):
    # law error (1+e)*s*g^2 - 1 falls to -limit where g = 1 - droop*(knee - VDD)
    headroom = math.sqrt((1 - limit_pct / 100) / ((1 + copy_error) * law_scale))
    edge = knee_vdd - (1 - headroom) / droop
    return math.ceil(round(edge / 0.01, 6)) * 0.01


@pytest.mark.ngspice
@pytest.mark.parametrize("copy_error", [0.04, -0.04])
def test_behavioural_dc(tmp_path, copy_error):
    law_scale = 1.05
    figures, _ = simulate("splitter_dc", tmp_path, cell_params(copy_error, law_scale))

    assert set(figures) == {"law_error_pct", "nonlinearity_pct"}
    law = hand_law_error_pct(copy_error, law_scale)
    assert law == pytest.approx(9.2 if copy_error > 0 else 0.8)
    assert figures["law_error_pct"] == pytest.approx(law, rel=1e-3)
    linearity = hand_nonlinearity_pct(copy_error, law_scale)
    assert linearity == pytest.approx(0.825, rel=1e-3)
    assert figures["nonlinearity_pct"] == pytest.approx(linearity, rel=1e-3)


@pytest.mark.ngspice
def test_behavioural_supply_limited_by_law_error(tmp_path):
    cell = cell_params(copy_error=0.04, law_scale=1.05, knee_vdd=1.7, droop=0.5)
    figures, note = simulate("splitter_supply", tmp_path, cell,
                             "--law-limit-pct", "20", "--nonlinearity-limit-pct", "2.0")

    expected = hand_lowest_vdd(0.04, 1.05, 1.7, 0.5)
    assert expected == pytest.approx(1.42)
    assert figures == {"lowest_vdd": pytest.approx(expected, abs=1e-6)}
    assert "1.41 V law error" in note


@pytest.mark.ngspice
@pytest.mark.parametrize("copy_error, law_scale, cause", [(0.12, 1.0, "nonlinearity"), (0.0, 1.25, "law error")])
def test_behavioural_supply_failing_at_top(tmp_path, copy_error, law_scale, cause):
    assert hand_law_error_pct(copy_error, law_scale) > 20 or hand_nonlinearity_pct(copy_error, law_scale) > 2.0
    figures, note = simulate("splitter_supply", tmp_path, cell_params(copy_error, law_scale),
                             "--law-limit-pct", "20", "--nonlinearity-limit-pct", "2.0")

    assert figures == {"lowest_vdd": pytest.approx(VDD + 1, abs=1e-6)}
    assert "fails at the top supply" in note and cause in note


@pytest.mark.ngspice
@pytest.mark.parametrize("pole_hz", [20e3, 300e3])
def test_behavioural_ac(tmp_path, pole_hz):
    copy_error = 0.04
    figures, note = simulate("splitter_ac", tmp_path, cell_params(copy_error=copy_error, pole_hz=pole_hz))

    assert figures["bandwidth_khz"] == pytest.approx(pole_hz / 1e3, rel=5e-3)
    assert figures["peaking_db"] == pytest.approx(0, abs=1e-3)
    assert note.startswith("splitter_ac: peaking_db ") and note.count("\n") == 1

    # at IIN = 0, dIU/dIIN = 1/2 and dIL/dIIN = -1/2, so the low-frequency gain is k*(1 + e/2)
    table = post.read_table(tmp_path / "splitter_ac.data", 3)
    assert table[0, 0] == pytest.approx(10.0)
    assert abs(complex(table[0, 1], table[0, 2])) == pytest.approx(RATIO * (1 + copy_error / 2), rel=1e-3)


@pytest.mark.ngspice
def test_behavioural_ac_pole_beyond_the_sweep(tmp_path):
    figures, note = simulate("splitter_ac", tmp_path, cell_params(pole_hz=50e6))

    assert figures["bandwidth_khz"] == pytest.approx(1e4)
    assert "sweep's top" in note

