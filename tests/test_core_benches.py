import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kabis import benches, build, channels, curves, measure, post, responses
from kabis.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPLITTER = CASES / "behavioural_splitter.sp"
CORE = CASES / "behavioural_core.sp"
IO = 1.8254e-9
CELL = {"cell": "core_f2k", "splitter": "splitter_f2k", "ibias": 6.389e-10, "io": IO, "iq": IO / 5,
        "f0": 2000.0, "q": 5.0, "q_predicted": 5.5, "state_gate_v": 0.95}
F0 = CELL["f0"]
PERIOD = 1 / F0
T_STEP = 1e-3
STEP = 0.1 * IO
VDD = 1.8
SECONDS = 30
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def sweep(f0=F0, per_decade=200):
    return np.geomspace(f0 / 100, f0 * 100, 4 * per_decade + 1)


def response(kind, q, frequency, f0=F0):
    return responses.transfer(kind, 1, q, 1j * frequency / f0, 1.0)


# PHASE CROSSING

@pytest.mark.parametrize("f0", [2000.0, 1234.5, 3100.0])
def test_lowpass_crosses_minus_90_at_f0(f0):
    frequency = sweep()
    found, crossed = measure.phase_crossing_hz(frequency, response("lowpass", 5, frequency, f0), -90, 200)
    assert crossed
    assert found == pytest.approx(f0, rel=2e-4)


@pytest.mark.parametrize("f0, edge", [(1e6, "top"), (1.0, "bottom")])
def test_crossing_off_the_sweep_reports_its_edge(f0, edge):
    frequency = sweep()
    found, crossed = measure.phase_crossing_hz(frequency, response("lowpass", 5, frequency, f0), -90, 200)
    assert not crossed
    assert found == (frequency[-1] if edge == "top" else frequency[0])


def test_inverted_lowpass_never_crosses():
    frequency = sweep()
    found, crossed = measure.phase_crossing_hz(frequency, -response("lowpass", 5, frequency), -90, 200)
    assert (found, crossed) == (frequency[-1], False)


@pytest.mark.parametrize("last_deg, crossed", [(-89.99, False), (-90.01, True)])
def test_crossing_just_either_side_of_the_last_point(last_deg, crossed):
    frequency = sweep()
    phase = np.radians(np.linspace(0, last_deg, frequency.size))
    found, was_crossed = measure.phase_crossing_hz(frequency, np.exp(1j * phase), -90, 200)
    assert was_crossed == crossed
    assert found == pytest.approx(frequency[-1], rel=2e-3)


def test_crossing_needs_40_points_a_decade():
    frequency = sweep(per_decade=39)
    with pytest.raises(MeasureError, match="fewer than 40"):
        measure.phase_crossing_hz(frequency, response("lowpass", 5, frequency), -90, 40)


@pytest.mark.parametrize("broken", ["nan", "zero", "length"])
def test_crossing_rejects_bad_input(broken):
    frequency = sweep()
    values = response("lowpass", 5, frequency)
    if broken == "nan":
        values[3] = np.nan
    elif broken == "zero":
        values[3] = 0
    else:
        values = values[:-1]
    with pytest.raises(MeasureError):
        measure.phase_crossing_hz(frequency, values, -90, 200)


# RESPONSE PEAK

@pytest.mark.parametrize("q", [1.0, 5.0, 5.5, 20.0])
def test_peak_of_sampled_2p1z_matches_the_exact_peak(q):
    frequency = sweep()
    peak_hz, peak, inside = measure.response_peak(frequency, response("2p1z", q, frequency), 200)
    exact = curves.row("2p1z", 1, q)
    assert inside
    assert peak == pytest.approx(math.exp(exact.peak.log_gain), rel=2e-4)
    assert peak_hz == pytest.approx(exact.peak.frequency * F0, rel=5e-3)


@pytest.mark.parametrize("low, high", [(3.0, 5.0), (5.0, 3.0)])
def test_peak_picks_the_greater_of_two_resonances(low, high):
    frequency = sweep()
    values = low * response("2p1z", 20, frequency, 1000.0) / 20 + high * response("2p1z", 20, frequency, 4000.0) / 20
    peak_hz, peak, _ = measure.response_peak(frequency, values, 200)
    assert peak_hz == pytest.approx(1000.0 if low > high else 4000.0, rel=5e-3)
    assert peak == pytest.approx(max(low, high), rel=0.02)


def test_peak_at_the_sweep_edge_is_flagged():
    frequency = sweep()
    peak_hz, peak, inside = measure.response_peak(frequency, response("lowpass", 0.5, frequency), 200)
    assert not inside and peak_hz == frequency[0]


# Q FROM THE PEAK

@pytest.mark.parametrize("q", [0.82, 1.0, 2.0, 5.0, 5.5, 50.0])
def test_closed_form_peak_agrees_with_the_curves_search(q):
    x, gain = measure.peak_2p1z(q)
    exact = curves.row("2p1z", 1, q)
    assert x == pytest.approx(exact.peak.frequency, rel=1e-6)
    assert gain == pytest.approx(math.exp(exact.peak.log_gain), rel=1e-9)
    assert measure.q_from_peak(gain) == pytest.approx(q, rel=1e-8)


def test_peak_at_q5_is_20log_q_plus_0_1704_db():
    # the check's stated target, 20*log10(5) + 0.1704 dB
    assert 20 * math.log10(measure.peak_2p1z(5.0)[1]) == pytest.approx(20 * math.log10(5) + 0.1704, abs=1e-4)


def test_least_peak_is_root_2_at_q_root_two_thirds():
    # d|H|^2/d(x^2) = 0 at x^2 = sqrt(1 + 2/Q^2) - 1/Q^2; the least peak over Q is sqrt(2) at Q = sqrt(2/3)
    q, least = measure.least_2p1z_peak()
    assert q == pytest.approx(math.sqrt(2 / 3), rel=1e-5)
    assert least == pytest.approx(math.sqrt(2), rel=1e-9)


def test_peak_just_below_the_least_has_no_q():
    with pytest.raises(MeasureError, match="least peak"):
        measure.q_from_peak(math.sqrt(2) * (1 - 1e-6))
    assert measure.q_from_peak(math.sqrt(2) * (1 + 1e-6)) == pytest.approx(math.sqrt(2 / 3), rel=0.01)


@pytest.mark.parametrize("gain", [0.0, -1.0, float("nan")])
def test_q_from_a_bad_peak_fails(gain):
    with pytest.raises(MeasureError):
        measure.q_from_peak(gain)


# STEP WAVEFORMS

def grid(periods=22, per_period=400):
    return np.linspace(0, T_STEP + periods * PERIOD, int(round((T_STEP / PERIOD + periods) * per_period)) + 1)


def lobes(amplitudes, step=STEP):
    """A step of height step at T_STEP, a quarter period rising to it, then half-sine lobes
    of the given amplitudes (fractions of the step) of alternating sign, the first above.
    The run ends with the last lobe."""
    time = grid(0.25 + 0.5 * len(amplitudes))
    deviation = np.zeros_like(time)
    quarter = (time >= T_STEP) & (time < T_STEP + PERIOD / 4)
    deviation[quarter] = -step * np.cos(2 * math.pi * (time[quarter] - T_STEP) / PERIOD)
    start = T_STEP + PERIOD / 4
    for index, amplitude in enumerate(amplitudes):
        inside = (time >= start) & (time < start + PERIOD / 2)
        deviation[inside] = (-1) ** index * amplitude * step * np.sin(2 * math.pi * (time[inside] - start) / PERIOD)
        start += PERIOD / 2
    return time, np.where(time >= T_STEP, step, 0.0) + deviation


def second_order(q, step=STEP, periods=22, per_period=400):
    time = grid(periods, per_period)
    after = np.clip(time - T_STEP, 0, None)
    zeta = 1 / (2 * q)
    w0 = 2 * math.pi * F0
    wd = w0 * math.sqrt(1 - zeta**2)
    ringing = np.exp(-zeta * w0 * after) * (np.cos(wd * after) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * after))
    return time, np.where(time >= T_STEP, step * (1 - ringing), 0.0)


def tail(count=40, amplitude=0.001):
    return [amplitude] * count


# SETTLING

@pytest.mark.parametrize("level, over", [(0.0201, True), (0.0199, False)])
def test_settling_just_either_side_of_two_percent(level, over):
    # lobes of 2.01 % or 1.99 % of the step from 18.75 periods after the step to the end
    time, values = lobes([0.5] * 37 + [level] * 6)
    figure = measure.settle_pct(time, values, STEP, T_STEP, T_STEP + 20 * PERIOD, PERIOD)
    assert figure == pytest.approx(100 * level, rel=1e-3)
    assert (figure > 2) == over


def test_settling_of_a_biquad_at_q5_by_hand():
    # the deviation after 20 periods is bounded by exp(-pi*20/Q)/sqrt(1 - 1/(4 Q^2)) of the step
    time, values = second_order(5.0)
    figure = measure.settle_pct(time, values, STEP, T_STEP, T_STEP + 20 * PERIOD, PERIOD)
    bound = 100 * math.exp(-math.pi * 20 / 5 * math.sqrt(1 - 1 / 100)) / math.sqrt(1 - 1 / 100)
    assert 0.5 * bound < figure <= bound * 1.01


def test_settling_ignores_what_happens_before_t_settle():
    time, values = lobes([0.9] * 38 + tail(6))
    assert measure.settle_pct(time, values, STEP, T_STEP, T_STEP + 20 * PERIOD, PERIOD) == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("broken", ["reversed", "short", "settle after the final window", "nan", "time"])
def test_settling_rejects_bad_input(broken):
    time, values = second_order(5.0)
    t_settle = T_STEP + 20 * PERIOD
    if broken == "reversed":
        values = -values
    elif broken == "short":
        keep = time < T_STEP + 1.5 * PERIOD
        time, values = time[keep], values[keep]
    elif broken == "settle after the final window":
        t_settle = time[-1] - 0.5 * PERIOD
    elif broken == "nan":
        values[-3] = np.nan
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        measure.settle_pct(time, values, STEP, T_STEP, t_settle, PERIOD)


# DECAY RATIO

@pytest.mark.parametrize("first, second", [(0.6, 0.3), (0.3, 0.6), (0.5, 0.495), (0.5, 0.505)])
def test_decay_ratio_of_two_unequal_peaks_in_both_orders(first, second):
    time, values = lobes([first, second] + tail())
    ratio, peaks = measure.decay_ratio(time, values, STEP, T_STEP, PERIOD)
    assert ratio == pytest.approx(second / first, rel=1e-6)
    assert len(peaks) == 2


@pytest.mark.parametrize("level, counted", [(0.0101, True), (0.0099, False)])
def test_ringing_floor_just_either_side_of_one_percent(level, counted):
    time, values = lobes([0.5, level] + tail())
    if counted:
        ratio, _ = measure.decay_ratio(time, values, STEP, T_STEP, PERIOD)
        assert ratio == pytest.approx(level / 0.5, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="1 ringing peaks"):
            measure.decay_ratio(time, values, STEP, T_STEP, PERIOD)


def test_decay_ratio_of_a_lobe_cut_by_the_run_end_is_not_counted():
    # steady ringing at 40 % whose last lobe the run's end cuts in half
    time, values = lobes([0.4] * 42 + [0.4])
    keep = time <= time[-1] - PERIOD / 8
    ratio, _ = measure.decay_ratio(time[keep], values[keep], STEP, T_STEP, PERIOD)
    assert ratio == pytest.approx(1.0, rel=1e-6)


def test_growing_ringing_has_a_ratio_above_one():
    time, values = lobes([0.1 * 1.05**index for index in range(43)])
    ratio, _ = measure.decay_ratio(time, values, STEP, T_STEP, PERIOD)
    assert ratio > 1


@pytest.mark.parametrize("q", [2.0, 5.0, 10.0])
def test_decay_ratio_of_a_biquad_by_hand(q):
    # lobe k peaks at r^k of the step with r = exp(-pi/sqrt(4Q^2 - 1)); the last counted is the last of at least 1 %
    time, values = second_order(q)
    r = math.exp(-math.pi / math.sqrt(4 * q**2 - 1))
    last = math.floor(math.log(measure.RINGING_FLOOR) / math.log(r))
    ratio, peaks = measure.decay_ratio(time, values, STEP, T_STEP, PERIOD)
    assert len(peaks) == last
    assert peaks[0][1] / STEP == pytest.approx(r, rel=1e-4)
    # the final value, a mean over the last period, still holds some of the ringing at Q = 10
    assert ratio == pytest.approx(r ** (last - 1), rel=5e-3)


@pytest.mark.xfail(strict=False, reason="a limit cycle under 2 % of the step meets both the settling and the decay "
                                       "row: decay_ratio compares the last counted lobe with the first overshoot")
def test_small_limit_cycle_fails_a_step_row():
    time, values = lobes([0.7 * 0.73**index for index in range(12)] + [0.015] * 32)
    settle = measure.settle_pct(time, values, STEP, T_STEP, T_STEP + 20 * PERIOD, PERIOD)
    ratio, _ = measure.decay_ratio(time, values, STEP, T_STEP, PERIOD)
    assert settle > 2 or ratio > 1


@pytest.mark.xfail(strict=False, reason="the final value is the mean over the run's last period, so a tail much "
                                       "slower than the 22-period run is taken for settled")
def test_slow_tail_fails_the_settling_row():
    # 10 % of the step comes through a 50 ms pole; 10 ms after the step the output is 8.2 % short of its final value
    time, values = second_order(5.0)
    after = np.clip(time - T_STEP, 0, None)
    values = values - np.where(time >= T_STEP, 0.1 * STEP * np.exp(-after / 50e-3), 0.0)
    assert measure.settle_pct(time, values, STEP, T_STEP, T_STEP + 20 * PERIOD, PERIOD) > 2


def test_no_ringing_fails():
    time, values = second_order(0.5001)
    with pytest.raises(MeasureError, match="0 ringing peaks"):
        measure.decay_ratio(time, values, STEP, T_STEP, PERIOD)


# DECKS

@pytest.mark.parametrize("bench", benches.CORE_BENCHES)
def test_deck_has_title_cells_references_and_options(bench):
    lines = benches.render_core(bench, **CELL).splitlines()
    assert lines[0].startswith("core_f2k ")
    assert "xsplit vdd 0 iin ibias iu il splitter_f2k" in lines
    assert "xdut vdd 0 iu il io iq lpu lpl bpu bpl core_f2k" in lines
    assert "Vdd vdd 0 dc {vdd}" in lines
    assert "Ibias 0 ibias dc 6.389e-10" in lines
    assert "Iio 0 io dc 1.8254e-09" in lines
    assert ("Iiq 0 iq dc 1.8254e-09" if bench == "core_supply" else "Iiq 0 iq dc 3.6508e-10") in lines
    assert all(f"V{name} {name} 0 dc 0.9" in lines for name in ("lpu", "lpl", "bpu", "bpl"))
    assert "option gmin=1e-15 abstol=1e-16" in lines and "set num_threads=1" in lines
    assert "optran 1 1 1 0 2n 0" in lines
    assert not any(line.strip().lower().startswith(("option noopiter", ".param", ".include", ".lib", ".subckt", ".temp"))
                   for line in lines)
    assert lines[-1] == ".end"


@pytest.mark.parametrize("bench, density, start, stop", [("core_ac", 200, "20", "200000"), ("core_trim", 400, "200", "20000")])
def test_ac_sweeps_span_f0_over_100_or_10(bench, density, start, stop):
    line = next(line for line in benches.render_core(bench, **CELL).splitlines() if line.startswith(".ac"))
    assert line.split() == [".ac", "dec", str(density), start, stop]


def test_ac_deck_runs_again_at_q1():
    lines = benches.render_core("core_ac", **CELL).splitlines()
    assert "alter iiq dc = 1.8254e-09" in lines


def test_step_deck_steps_a_tenth_of_io_at_1ms_and_runs_22_periods():
    deck = benches.render_core("core_step", **CELL)
    assert "Iin 0 iin dc 0 pulse(0 1.8254e-10 0.001 1u 1u 1 2)" in deck
    line = next(line for line in deck.splitlines() if line.startswith(".tran"))
    assert [float(field) for field in line.split()[1:]] == [2.5e-6, pytest.approx(0.012), 0, 2.5e-6]
    assert "echo \"t_settle = 0.011\" >> core_step.params" in deck


def test_trim_deck_targets_the_exact_peak_and_counts_runs():
    deck = benches.render_core("core_trim", **CELL)
    assert "let target_db = 14.149798" in deck
    assert deck.count("repeat 5") == 2


def test_render_takes_other_values():
    deck = benches.render_core("core_ac", **(CELL | {"f0": 6000.0, "io": 3e-9, "cell": "core_f6k"}))
    assert ".ac dec 200 60 600000" in deck and "core_f6k" in deck and "Iio 0 io dc 3e-09" in deck


@pytest.mark.parametrize("key", benches.CORE_KEYS)
def test_render_needs_every_cell_value(key):
    values = {name: value for name, value in CELL.items() if name != key}
    with pytest.raises(ValueError, match=key):
        benches.render_core("core_ac", **values)


@pytest.mark.parametrize("key", ["points_per_decade", "trim_points_per_decade"])
def test_render_refuses_sparse_ac_sweeps(key):
    with pytest.raises(ValueError, match="40 points"):
        benches.render_core("core_ac", **CELL, **{key: 39})


@pytest.fixture
def sizings(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    folder = tmp_path / "build" / "f2k"
    folder.mkdir(parents=True)
    (folder / "splitter_f2k.json").write_text(json.dumps({"cell": "splitter_f2k", "ibias": 6.389e-10}))
    core = {"cell": "core_f2k", "f0_hz": 2000.0, "q": 5.0, "io": 1.9e-9, "iq": 3.8e-10, "io_top": 2.6e-9,
            "q_predicted": 5.4, "state_gate_v": 0.95}
    (folder / "core_f2k.json").write_text(json.dumps(core))
    return folder


def test_core_decks_take_their_values_from_both_sizings(sizings):
    paths = build.core_bench_decks("f2k")
    assert [path.name for path in paths] == [f"{bench}.sp" for bench in benches.CORE_BENCHES]
    deck = paths[0].read_text()
    assert "Iio 0 io dc 1.9e-09" in deck and "Iiq 0 iq dc 3.8e-10" in deck and "Ibias 0 ibias dc 6.389e-10" in deck
    assert "echo \"q_predicted = 5.4\" >> core_ac.params" in deck
    assert ".nodeset v(xdut.g1u)=0.95 v(xdut.g2u)=0.95 v(xdut.g1l)=0.95 v(xdut.g2l)=0.95" in deck


def test_core_decks_need_the_state_gate_voltage(sizings):
    path = sizings / "core_f2k.json"
    core = json.loads(path.read_text())
    del core["state_gate_v"]
    path.write_text(json.dumps(core))
    with pytest.raises(channels.InputError, match="state_gate_v"):
        build.core_bench_decks("f2k")


def test_core_decks_need_every_key(sizings):
    path = sizings / "core_f2k.json"
    core = json.loads(path.read_text())
    del core["q_predicted"]
    path.write_text(json.dumps(core))
    with pytest.raises(channels.InputError, match="q_predicted"):
        build.core_bench_decks("f2k")


def test_core_decks_need_the_core_sizing(sizings):
    (sizings / "core_f2k.json").unlink()
    with pytest.raises(FileNotFoundError, match="core_f2k.json"):
        build.core_bench_decks("f2k")


# POST FILES

def write_ac(folder, lowpass, bandpass, frequency, suffix=""):
    columns = [frequency, lowpass.real, lowpass.imag, frequency, bandpass.real, bandpass.imag]
    np.savetxt(folder / f"core_ac{suffix}.data", np.column_stack(columns))


def ac_files(folder, q=5.5, q_one=1.1, f0=1950.0):
    frequency = sweep()
    for suffix, value in (("", q), ("_q1", q_one)):
        write_ac(folder, response("lowpass", value, frequency, f0), response("2p1z", value, frequency, f0), frequency, suffix)
    (folder / "core_ac.params").write_text(
        "f0 = 2000\nq = 5\nq_predicted = 5.5\nfstart = 20\nfstop = 200000\npoints_per_decade = 200\n")


def run_post(bench, folder, capsys):
    code = post.main([bench, "--dir", str(folder)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed post line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return code, figures, err


def test_ac_post_figures(tmp_path, capsys):
    ac_files(tmp_path)
    code, figures, _ = run_post("core_ac", tmp_path, capsys)
    assert code == 0
    assert figures["f0_hz"] == pytest.approx(1950, rel=2e-4)
    assert figures["f0_error_pct"] == pytest.approx(-2.5, abs=0.02)
    assert figures["q_measured"] == pytest.approx(5.5, rel=1e-3)
    assert figures["q_error_pct"] == pytest.approx(0, abs=0.1)
    assert figures["bp_peak_db"] == pytest.approx(curves.row("2p1z", 1, 5.5).peak_db, abs=2e-3)
    assert figures["q_measured_q1"] == pytest.approx(1.1, rel=1e-3)
    assert figures["f0_in_sweep"] == figures["f0_in_sweep_q1"] == 1


def test_ac_post_leaves_out_a_q_that_no_peak_gives(tmp_path, capsys):
    ac_files(tmp_path)
    frequency = sweep()
    write_ac(tmp_path, 0.01 * response("lowpass", 1, frequency), 0.01 * response("2p1z", 1, frequency), frequency, "_q1")
    code, figures, err = run_post("core_ac", tmp_path, capsys)
    assert code == 0
    assert "q_measured_q1" not in figures and "f0_hz_q1" in figures and "q_measured" in figures
    assert "q_measured_q1 not measured" in err


def test_ac_post_reports_an_f0_off_the_sweep(tmp_path, capsys):
    ac_files(tmp_path, f0=1e6)
    code, figures, err = run_post("core_ac", tmp_path, capsys)
    assert code == 0
    assert figures["f0_hz"] == pytest.approx(2e5) and figures["f0_in_sweep"] == 0
    assert figures["f0_error_pct"] == pytest.approx(9900)
    assert "does not cross -90 deg" in err


@pytest.mark.parametrize("broken", ["missing data", "missing q1", "garbled", "columns", "scale", "sweep ends",
                                    "missing param", "q_predicted"])
def test_ac_post_fails_on_bad_files(tmp_path, capsys, broken):
    ac_files(tmp_path)
    data = tmp_path / "core_ac.data"
    params = tmp_path / "core_ac.params"
    if broken == "missing data":
        data.unlink()
    elif broken == "missing q1":
        (tmp_path / "core_ac_q1.data").unlink()
    elif broken == "garbled":
        data.write_text(data.read_text().replace("e+01", "e+0x", 1))
    elif broken == "columns":
        rows = data.read_text().splitlines()
        data.write_text("\n".join(rows[:5] + [" ".join(rows[5].split()[:5])] + rows[6:]) + "\n")
    elif broken == "scale":
        table = np.loadtxt(data)
        table[10, 3] *= 1.01
        np.savetxt(data, table)
    elif broken == "sweep ends":
        params.write_text(params.read_text().replace("fstop = 200000", "fstop = 100000"))
    elif broken == "missing param":
        params.write_text(params.read_text().replace("q_predicted = 5.5\n", ""))
    else:
        params.write_text(params.read_text().replace("q_predicted = 5.5", "q_predicted = 0"))
    code, figures, err = run_post("core_ac", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert err.startswith("core_ac: ")


def step_files(folder, time, values):
    np.savetxt(folder / "core_step.data", np.column_stack([time, values]))
    (folder / "core_step.params").write_text(
        f"step = {STEP!r}\nt_step = {T_STEP!r}\nt_settle = {T_STEP + 20 * PERIOD!r}\nperiod = {PERIOD!r}\n")


def test_step_post_figures(tmp_path, capsys):
    step_files(tmp_path, *second_order(5.0))
    code, figures, err = run_post("core_step", tmp_path, capsys)
    assert code == 0 and set(figures) == {"settle_pct", "decay_ratio"}
    assert figures["decay_ratio"] < 0.05 and figures["settle_pct"] < 1e-3
    assert "ringing peaks" in err


@pytest.mark.parametrize("broken", ["missing", "garbled", "empty", "no ringing"])
def test_step_post_fails_on_bad_files(tmp_path, capsys, broken):
    step_files(tmp_path, *second_order(5.0))
    data = tmp_path / "core_step.data"
    if broken == "missing":
        data.unlink()
    elif broken == "garbled":
        data.write_text(data.read_text() + "1.3e-2 nan?\n")
    elif broken == "empty":
        data.write_text("\n")
    else:
        step_files(tmp_path, *second_order(0.5001))
    code, figures, err = run_post("core_step", tmp_path, capsys)
    assert code == 1 and figures == {}


def supply_files(folder, idd="1.2e-07"):
    (folder / "core_supply.data").write_text(f"idd = {idd}\n")
    (folder / "core_supply.params").write_text("io = 1.8e-09\niq = 1.8e-09\nibias = 6.4e-10\n")


def test_supply_post_adds_the_references(tmp_path, capsys):
    supply_files(tmp_path)
    code, figures, _ = run_post("core_supply", tmp_path, capsys)
    assert code == 0
    assert figures == {"idd_ua": pytest.approx(0.12 + 0.0018 + 0.0018 + 0.00064, rel=1e-6)}


@pytest.mark.parametrize("idd", ["-1.2e-07", "0", "abc", None])
def test_supply_post_fails_on_a_sinking_or_missing_supply(tmp_path, capsys, idd):
    supply_files(tmp_path, idd or "1e-7")
    if idd is None:
        (tmp_path / "core_supply.data").unlink()
    code, figures, _ = run_post("core_supply", tmp_path, capsys)
    assert code == 1 and figures == {}


TRIM_PARAMS = ("io = 1.8e-09\niq = 3.6e-10\nf0 = 2000\npeak_db = 14.149798\ntrim_runs = 5\n"
               "f0_tolerance = 0.001\npeak_tolerance_db = 0.01\n")


def trim_files(folder, rows):
    (folder / "core_trim.data").write_text("\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    (folder / "core_trim.params").write_text(TRIM_PARAMS)


CONVERGED = [(1, 1.8e-9, 3.6e-10, 1900, 14.9), (1, 1.9e-9, 3.6e-10, 2000.5, 15.3),
             (2, 1.9e-9, 3.6e-10, 2000.5, 15.3), (2, 1.9e-9, 4.2e-10, 2001, 14.155)]


@pytest.mark.parametrize("last", [None, (2, 1.9e-9, 4.2e-10, 2001, 14.159797)])
def test_trim_post_gives_both_ratios(tmp_path, capsys, last):
    rows = list(CONVERGED)
    if last:
        rows[3] = last
        rows[1] = (1, 1.9e-9, 3.6e-10, 2001.99, 15.3)
        rows[2] = (2, 1.9e-9, 3.6e-10, 2001.99, 15.3)
    trim_files(tmp_path, rows)
    code, figures, _ = run_post("core_trim", tmp_path, capsys)
    assert code == 0
    assert figures == {"io_ratio": pytest.approx(1.9 / 1.8, rel=1e-5), "iq_ratio": pytest.approx(4.2 / 3.6, rel=1e-5)}


@pytest.mark.parametrize("broken, says", [
    ("f0 just outside", "f0 search ends"),
    ("peak just outside", "peak search ends"),
    ("six runs", "6 runs in stage 1"),
    ("no peak stage", "0 runs in stage 2"),
    ("stages out of order", "stages are not 1 then 2"),
    ("io moved", "peak search ran at Io"),
    ("f0 not found", "run 2 has no f0"),
    ("missing", "missing file"),
])
def test_trim_post_fails_when_a_search_did_not_converge(tmp_path, capsys, broken, says):
    rows = list(CONVERGED)
    if broken == "f0 just outside":
        rows[1] = (1, 1.9e-9, 3.6e-10, 2002.01, 15.3)
    elif broken == "peak just outside":
        rows[3] = (2, 1.9e-9, 4.2e-10, 2001, 14.159799)
    elif broken == "six runs":
        rows = [rows[0]] * 5 + rows[1:]
    elif broken == "no peak stage":
        rows = rows[:2]
    elif broken == "stages out of order":
        rows = [rows[2]] + rows[:2] + rows[3:]
    elif broken == "io moved":
        rows[3] = (2, 1.95e-9, 4.2e-10, 2001, 14.155)
    elif broken == "f0 not found":
        rows[1] = (1, 1.9e-9, 3.6e-10, 0, 15.3)
    trim_files(tmp_path, rows)
    if broken == "missing":
        (tmp_path / "core_trim.data").unlink()
    code, figures, err = run_post("core_trim", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert says in err


# BEHAVIOURAL BIQUAD THROUGH NGSPICE AND THE POST

def core_params(f0_hz=1900.0, q_scale=1.1, base_na=2.0):
    return {"core_f0": f0_hz, "core_io": IO, "core_q_scale": q_scale, "core_base": base_na}


SPLITTER_PARAMS = {"split_k": 1.0, "split_copy_error": 0.0, "split_law_scale": 1.0, "split_pole_hz": 1e9,
                   "split_knee_vdd": 1.6, "split_droop": 0.5}


def simulate(bench, folder, cell):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    values = " ".join(f"{name}={value!r}" for name, value in (SPLITTER_PARAMS | cell).items())
    preamble = [f".param vdd={VDD}", f".param {values}", f".include {SPLITTER}", f".include {CORE}"]
    deck = benches.write_core(bench, folder, preamble, **CELL)

    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=SECONDS)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log

    environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "kabis.post", bench], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=SECONDS)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed post line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures, result.stderr


@pytest.mark.ngspice
@pytest.mark.parametrize("f0_hz, q_scale", [(1900.0, 1.1), (2080.0, 0.95)])
def test_behavioural_ac_against_the_exact_response(tmp_path, f0_hz, q_scale):
    figures, _ = simulate("core_ac", tmp_path, core_params(f0_hz, q_scale))

    q = q_scale * CELL["io"] / CELL["iq"]
    assert figures["f0_hz"] == pytest.approx(f0_hz, rel=2e-4)
    assert figures["f0_error_pct"] == pytest.approx(100 * (f0_hz / F0 - 1), abs=0.02)
    assert figures["q_measured"] == pytest.approx(q, rel=1e-3)
    assert figures["q_error_pct"] == pytest.approx(100 * (q / CELL["q_predicted"] - 1), abs=0.1)
    assert figures["bp_peak_db"] == pytest.approx(curves.row("2p1z", 1, q).peak_db, abs=2e-3)
    assert figures["f0_hz_q1"] == pytest.approx(f0_hz, rel=2e-4)
    assert figures["q_measured_q1"] == pytest.approx(q_scale, rel=1e-3)

    # the whole sweep against the exact lowpass and 2p1z responses; the splitter's 1 GHz pole
    # turns the phase by 2e-4 rad at the sweep's top
    frequency, (lowpass, bandpass) = post.complex_pairs(post.read_table(tmp_path / "core_ac.data", 6), "core_ac.data")
    for simulated, kind in ((lowpass, "lowpass"), (bandpass, "2p1z")):
        exact = response(kind, q, frequency, f0_hz)
        assert np.max(np.abs(simulated - exact) / np.abs(exact)) < 1e-3


@pytest.mark.ngspice
def test_behavioural_ac_with_f0_above_the_sweep(tmp_path):
    figures, note = simulate("core_ac", tmp_path, core_params(f0_hz=1e6))

    assert figures["f0_hz"] == pytest.approx(2e5) and figures["f0_in_sweep"] == 0
    assert figures["f0_error_pct"] == pytest.approx(9900)
    assert "does not cross -90 deg" in note and "not measured" in note
    assert "q_measured" not in figures


@pytest.mark.ngspice
def test_behavioural_step_against_the_hand_decay(tmp_path):
    figures, _ = simulate("core_step", tmp_path, core_params(F0, q_scale=1.0))

    r = math.exp(-math.pi / math.sqrt(4 * 5.0**2 - 1))
    last = math.floor(math.log(measure.RINGING_FLOOR) / math.log(r))
    assert figures["decay_ratio"] == pytest.approx(r ** (last - 1), rel=0.01)
    bound = 100 * math.exp(-math.pi * 20 / 5 * math.sqrt(1 - 1 / 100)) / math.sqrt(1 - 1 / 100)
    assert figures["settle_pct"] < 2 * bound


@pytest.mark.ngspice
def test_behavioural_supply_by_hand(tmp_path):
    figures, _ = simulate("core_supply", tmp_path, core_params(base_na=2.0))

    # the splitter draws 2 I_BIAS from VDD at IIN = 0, the core four copies of 2 nA
    expected = (2 * CELL["ibias"] + 4 * 2e-9 + 2 * CELL["io"] + CELL["ibias"]) * 1e6
    assert figures == {"idd_ua": pytest.approx(expected, rel=1e-5)}


@pytest.mark.ngspice
@pytest.mark.parametrize("f0_hz, q_scale", [(1900.0, 1.1), (2500.0, 0.8)])
def test_behavioural_trim_against_the_hand_ratios(tmp_path, f0_hz, q_scale):
    figures, _ = simulate("core_trim", tmp_path, core_params(f0_hz, q_scale))

    # f0 is f0_hz * Io/io, so Io = io * 2000/f0_hz; Q = q_scale * Io/IQ must be 5
    io_ratio = F0 / f0_hz
    iq_ratio = q_scale * io_ratio * (CELL["io"] / CELL["iq"]) / 5
    assert figures["io_ratio"] == pytest.approx(io_ratio, rel=1e-3)
    assert figures["iq_ratio"] == pytest.approx(iq_ratio, rel=2e-3)


# INPUT POLE FIT

def with_pole(f0, q, pole_hz, frequency=None):
    frequency = sweep() if frequency is None else frequency
    return frequency, measure.biquad_pole_response(frequency, f0, q, 1.0, pole_hz)


@pytest.mark.parametrize("q", [5.3, 1.1])
@pytest.mark.parametrize("pole_hz", [6e3, 10.5e3, 40e3, 150e3])
def test_fit_gives_a_known_pole_back(q, pole_hz):
    frequency, lowpass = with_pole(1950.0, q, pole_hz)
    centre, _ = measure.phase_crossing_hz(frequency, lowpass, -90, 200)
    fit = measure.fit_biquad_pole(frequency, lowpass, centre)
    assert fit.pole_hz == pytest.approx(pole_hz, rel=1e-6)
    assert fit.f0_hz == pytest.approx(1950.0, rel=1e-6) and fit.q == pytest.approx(q, rel=1e-6)
    assert fit.gain == pytest.approx(1.0, rel=1e-6) and fit.rms_pct < 1e-6


@pytest.mark.parametrize("q", [5.0, 1.0])
def test_fit_of_a_plain_biquad_finds_no_pole_in_reach(q):
    frequency = sweep()
    fit = measure.fit_biquad_pole(frequency, response("lowpass", q, frequency, 2000.0), 2000.0)
    assert fit.pole_hz > 1e3 * frequency[-1] and fit.rms_pct < 1e-6


def test_fit_is_off_a_mismatched_response_by_its_rms():
    # a right-half-plane zero lags like a pole but rises in magnitude, which the model cannot follow
    frequency = sweep()
    lowpass = response("lowpass", 5, frequency, 2000.0) * (1 - 1j * frequency / 10e3)
    fit = measure.fit_biquad_pole(frequency, lowpass, 2000.0)
    assert 0.1 < fit.rms_pct < 10 and 8e3 < fit.pole_hz < 12e3


@pytest.mark.parametrize("broken, says", [
    ("nan", "not a finite number"), ("short", "fewer than the 20"), ("outside", "fewer than the 20"),
    ("lengths", "unequal length"), ("zero", "zero at some frequency"), ("sparse", "points a decade"),
    ("falling", "positive and rising"), ("no pair", "no stable complex pole pair"),
])
def test_fit_fails_on_bad_input(broken, says):
    frequency, lowpass = with_pole(2000.0, 5.0, 10e3)
    centre = 2000.0
    if broken == "nan":
        lowpass[400] = np.nan
    elif broken == "short":
        # 30 points a decade leave 19 in the band of a factor of four
        frequency = sweep(per_decade=30)
        lowpass = measure.biquad_pole_response(frequency, 2000.0, 5.0, 1.0, 10e3)
    elif broken == "outside":
        centre = 1e6
    elif broken == "lengths":
        lowpass = lowpass[:-1]
    elif broken == "zero":
        lowpass[300] = 0
    elif broken == "sparse":
        frequency = sweep(per_decade=10)
        lowpass = measure.biquad_pole_response(frequency, 2000.0, 5.0, 1.0, 10e3)
    elif broken == "falling":
        frequency = frequency[::-1]
    else:
        lowpass = 1 / (1 + 1j * frequency / 500.0) / (1 + 1j * frequency / 8000.0)
    with pytest.raises(MeasureError, match=says):
        measure.fit_biquad_pole(frequency, lowpass, centre)


@pytest.mark.parametrize("kept, fits", [(19, False), (20, True)])
def test_fit_needs_twenty_points_in_its_band(kept, fits):
    frequency, lowpass = with_pole(2000.0, 1.1, 10e3)
    inside = np.flatnonzero((frequency >= 1000) & (frequency <= 4000))
    keep = np.ones(frequency.size, dtype=bool)
    keep[inside[kept:]] = False
    if fits:
        fit = measure.fit_biquad_pole(frequency[keep], lowpass[keep], 2000.0)
        assert fit.pole_hz == pytest.approx(10e3, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="19 points"):
            measure.fit_biquad_pole(frequency[keep], lowpass[keep], 2000.0)


def pole_files(folder, pole_hz, pole_q1_hz=None):
    frequency = sweep()
    for suffix, q, pole in (("", 5.5, pole_hz), ("_q1", 1.1, pole_q1_hz or pole_hz)):
        lowpass = measure.biquad_pole_response(frequency, 1950.0, q, 1.0, pole)
        bandpass = response("2p1z", q, frequency, 1950.0)
        write_ac(folder, lowpass, bandpass, frequency, suffix)
    (folder / "core_ac.params").write_text(
        "f0 = 2000\nq = 5\nq_predicted = 5.5\nfstart = 20\nfstop = 200000\npoints_per_decade = 200\n")


def test_ac_post_prints_the_fitted_pole(tmp_path, capsys):
    pole_files(tmp_path, 10.5e3, 25e3)
    code, figures, err = run_post("core_ac", tmp_path, capsys)
    assert code == 0
    assert figures["input_pole_khz"] == pytest.approx(10.5, rel=1e-5)
    assert figures["input_pole_khz_q1"] == pytest.approx(25, rel=1e-5)
    assert figures["fit_f0_hz"] == pytest.approx(1950, rel=1e-5) and figures["fit_q"] == pytest.approx(5.5, rel=1e-5)
    assert figures["fit_q_q1"] == pytest.approx(1.1, rel=1e-5) and figures["fit_rms_pct"] < 1e-4
    assert "extra pole 10.5 kHz" in err


@pytest.mark.parametrize("pole_hz, reported", [(0.99 * 2e5, 198.0), (1.01 * 2e5, 200.0), (math.inf, 200.0)])
def test_ac_post_reports_a_pole_above_the_sweep_at_its_top(tmp_path, capsys, pole_hz, reported):
    pole_files(tmp_path, pole_hz)
    code, figures, err = run_post("core_ac", tmp_path, capsys)
    assert code == 0
    assert figures["input_pole_khz"] == pytest.approx(reported, rel=1e-4)
    assert ("no extra pole below the sweep's top" in err) == (reported == 200.0)


@pytest.mark.parametrize("scale, measured", [(1.001, True), (0.999, False)])
def test_ac_post_leaves_out_a_pole_just_past_the_fit_limit(tmp_path, capsys, monkeypatch, scale, measured):
    frequency = sweep()
    lowpass = response("lowpass", 5.5, frequency, 1950.0) * (1 - 1j * frequency / 10e3)
    pole_files(tmp_path, 10e3)
    write_ac(tmp_path, lowpass, response("2p1z", 5.5, frequency, 1950.0), frequency)
    centre, _ = measure.phase_crossing_hz(frequency, lowpass, -90, 200)
    rms = measure.fit_biquad_pole(frequency, lowpass, centre).rms_pct
    monkeypatch.setattr(post, "FIT_LIMIT_PCT", scale * rms)
    code, figures, err = run_post("core_ac", tmp_path, capsys)
    assert code == 0 and figures["fit_rms_pct"] == pytest.approx(rms, rel=1e-5)
    assert ("input_pole_khz" in figures) == measured and ("fit_q" in figures) == measured
    assert ("input_pole_khz not measured" in err) != measured
    assert "input_pole_khz_q1" in figures


@pytest.mark.ngspice
@pytest.mark.parametrize("pole_hz", [10.5e3, 40e3])
def test_behavioural_splitter_pole_comes_back_from_the_fit(tmp_path, monkeypatch, pole_hz):
    monkeypatch.setitem(SPLITTER_PARAMS, "split_pole_hz", pole_hz)
    figures, note = simulate("core_ac", tmp_path, core_params(F0, q_scale=1.0))
    assert figures["input_pole_khz"] == pytest.approx(pole_hz / 1e3, rel=1e-3)
    assert figures["input_pole_khz_q1"] == pytest.approx(pole_hz / 1e3, rel=1e-3)
    assert figures["fit_f0_hz"] == pytest.approx(F0, rel=1e-4) and figures["fit_q"] == pytest.approx(5, rel=1e-3)
    assert figures["fit_rms_pct"] < 0.01


@pytest.mark.ngspice
def test_behavioural_core_without_an_input_pole_reports_the_sweep_top(tmp_path):
    figures, note = simulate("core_ac", tmp_path, core_params(F0, q_scale=1.0))
    assert figures["input_pole_khz"] == pytest.approx(200.0) and "no extra pole below" in note
