import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kabis import measure, post
from kabis.measure import MeasureError

IO = 2.55e-9
IBIAS = 4.55e-10
POINTS = 101
ROOT = Path(__file__).resolve().parents[1]


def ideal_splitter(signal, bias=IBIAS, ratio=1.0):
    root = np.sqrt(signal**2 + 4 * bias**2)
    return ratio * (root + signal) / 2, ratio * (root - signal) / 2


def sweep(points=POINTS):
    return np.linspace(-IO, IO, points)


# LAW ERROR

def test_law_error_of_ideal_splitter_is_zero():
    upper, lower = ideal_splitter(sweep(), ratio=2.0)
    assert measure.law_error_pct(upper, lower, IBIAS, 2.0) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("worst", [0, -1])
def test_law_error_picks_worst_point_at_either_end(worst):
    upper, lower = ideal_splitter(sweep())
    scale = np.ones(POINTS)
    scale[worst] = 1.3
    scale[-1 - worst] = 1.1
    assert measure.law_error_pct(upper * scale, lower, IBIAS, 1.0) == pytest.approx(30.0, rel=1e-9)


def test_law_error_counts_a_low_product():
    upper, lower = ideal_splitter(sweep())
    scale = np.ones(POINTS)
    scale[0] = 1.1
    scale[50] = 0.75
    assert measure.law_error_pct(upper * scale, lower, IBIAS, 1.0) == pytest.approx(25.0, rel=1e-9)


def test_law_error_uses_k_squared():
    upper, lower = ideal_splitter(sweep(), ratio=2.0)
    assert measure.law_error_pct(upper, lower, IBIAS, 1.0) == pytest.approx(300.0, rel=1e-9)


@pytest.mark.parametrize("broken", ["nan", "empty", "bias"])
def test_law_error_rejects_bad_input(broken):
    upper, lower = ideal_splitter(sweep())
    bias = IBIAS
    if broken == "nan":
        upper[7] = np.nan
    elif broken == "empty":
        upper, lower = np.array([]), np.array([])
    else:
        bias = 0.0
    with pytest.raises(MeasureError):
        measure.law_error_pct(upper, lower, bias, 1.0)


# NONLINEARITY

def test_nonlinearity_of_a_straight_line_is_zero():
    signal = sweep()
    upper = 0.3e-9 + 0.7 * signal
    lower = 0.1e-9 - 0.2 * signal
    assert measure.nonlinearity_pct(signal, upper, lower, IO) == pytest.approx(0, abs=1e-9)


def test_nonlinearity_of_a_parabola():
    # y = Io*u^2: the line is the mean of u^2, (N+1)/(3(N-1)); worst at both ends
    signal = sweep()
    upper = IO * (signal / IO) ** 2
    expected = 100 * (1 - (POINTS + 1) / (3 * (POINTS - 1)))
    assert measure.nonlinearity_pct(signal, upper, np.zeros(POINTS), IO) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("big, small", [(0, -1), (-1, 0)])
def test_nonlinearity_picks_worst_point_at_either_end(big, small):
    # outliers d at u = -1 and +1; the fitted line moves each end by
    # d_self*(1/N + 1/Sxx) + d_other*(1/N - 1/Sxx)
    signal = sweep()
    offset = np.zeros(POINTS)
    offset[big] = 0.02 * IO
    offset[small] = 0.01 * IO
    sxx = np.sum((signal / IO) ** 2)
    expected = 100 * (0.02 * (1 - 1 / POINTS - 1 / sxx) - 0.01 * (1 / POINTS - 1 / sxx))
    result = measure.nonlinearity_pct(signal, 0.5 * signal + offset, -0.5 * signal, IO)
    assert result == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(1.94118, rel=1e-4)


def test_nonlinearity_is_in_percent_of_io():
    signal = sweep()
    upper = IO * (signal / IO) ** 2
    wide = measure.nonlinearity_pct(signal, upper, np.zeros(POINTS), IO)
    narrow = measure.nonlinearity_pct(signal, upper, np.zeros(POINTS), 2 * IO)
    assert narrow == pytest.approx(wide / 2, rel=1e-12)


@pytest.mark.parametrize("broken", ["nan", "empty", "length"])
def test_nonlinearity_rejects_bad_input(broken):
    signal = sweep()
    upper, lower = ideal_splitter(signal)
    if broken == "nan":
        lower[-1] = np.nan
    elif broken == "empty":
        signal, upper, lower = np.array([]), np.array([]), np.array([])
    else:
        lower = lower[:-1]
    with pytest.raises(MeasureError):
        measure.nonlinearity_pct(signal, upper, lower, IO)


# SWEEP CHECKS

def test_sweep_must_reach_io_and_have_enough_points():
    measure.check_sweep(sweep(), IO)
    with pytest.raises(MeasureError, match="fewer than 101"):
        measure.check_sweep(sweep(100), IO)
    with pytest.raises(MeasureError, match="not -"):
        measure.check_sweep(np.linspace(-IO, 0.9 * IO, POINTS), IO)
    with pytest.raises(MeasureError, match="monotonically"):
        measure.check_sweep(sweep()[::-1], IO)


# OUTPUT POLARITY

def test_sourced_outputs_of_ideal_splitter():
    signal = sweep()
    upper, lower = ideal_splitter(signal)
    assert measure.sourced(signal, upper, lower)


@pytest.mark.parametrize("flip", ["both outputs", "input", "one point"])
def test_reversed_outputs_or_input_are_not_sourced(flip):
    # law error and nonlinearity stay the same for the first two
    signal = sweep()
    upper, lower = ideal_splitter(signal)
    if flip == "both outputs":
        upper, lower = -upper, -lower
    elif flip == "input":
        upper, lower = lower, upper
    else:
        lower[-1] = -1e-12
    assert not measure.sourced(signal, upper, lower)


# LOWEST SUPPLY

def supply_grid(top=1.8, bottom=1.2, step=0.01):
    count = int(round((top - bottom) / step)) + 1
    return [round(top - i * step, 6) for i in range(count)]


def steps_with(failures=None):
    failures = failures or {}
    return [(level, *failures.get(level, (5.0, 0.5))) for level in supply_grid()]


def test_lowest_vdd_reaches_sweep_bottom_when_all_pass():
    figure, note = measure.lowest_vdd(steps_with(), 20, 2.0)
    assert figure == pytest.approx(1.2)
    assert "down to" in note


@pytest.mark.parametrize("law, expected", [(20.0, 1.2), (20.001, 1.51)])
def test_lowest_vdd_law_limit(law, expected):
    figure, _ = measure.lowest_vdd(steps_with({1.5: (law, 0.5)}), 20, 2.0)
    assert figure == pytest.approx(expected)


@pytest.mark.parametrize("linearity, expected", [(2.0, 1.2), (2.001, 1.31)])
def test_lowest_vdd_nonlinearity_limit(linearity, expected):
    figure, _ = measure.lowest_vdd(steps_with({1.3: (5.0, linearity)}), 20, 2.0)
    assert figure == pytest.approx(expected)


def test_lowest_vdd_stops_at_first_failure_from_the_top():
    figure, note = measure.lowest_vdd(steps_with({1.7: (25.0, 0.5), 1.4: (30.0, 3.0)}), 20, 2.0)
    assert figure == pytest.approx(1.71)
    assert "1.7 V" in note and "law error 25" in note


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_vdd_does_not_depend_on_step_order(order):
    steps = steps_with({1.25: (5.0, 2.5)})[::order]
    figure, _ = measure.lowest_vdd(steps, 20, 2.0)
    assert figure == pytest.approx(1.26)


@pytest.mark.parametrize("top", [(20.5, 0.5), (5.0, 2.01), (float("nan"), 0.5)])
def test_lowest_vdd_top_failure_is_top_plus_one(top):
    figure, note = measure.lowest_vdd(steps_with({1.8: top}), 20, 2.0)
    assert figure == pytest.approx(2.8)
    assert note.startswith("fails at the top supply")


def test_lowest_vdd_fails_a_step_with_reversed_outputs():
    steps = [measure.SupplyStep(level, 5.0, 0.5, level != 1.4) for level in supply_grid()]
    figure, note = measure.lowest_vdd(steps, 20, 2.0)
    assert figure == pytest.approx(1.41)
    assert "not sourced" in note


def test_lowest_vdd_rejects_no_steps():
    with pytest.raises(MeasureError):
        measure.lowest_vdd([], 20, 2.0)


def supply_data(levels, scale_at=None):
    """Ideal splitter at each level; scale_at maps (level, point index) to a factor on I(IUO)."""
    signal, upper, lower, supply = [], [], [], []
    for level in levels:
        x = sweep()
        u, l = ideal_splitter(x)
        for (where, index), factor in (scale_at or {}).items():
            if where == level:
                u[index] *= factor
        signal.append(x)
        upper.append(u)
        lower.append(l)
        supply.append(np.full(POINTS, level))
    return [np.concatenate(part) for part in (supply, signal, upper, lower)]


@pytest.mark.parametrize("end", [0, -1])
def test_supply_steps_take_law_error_at_the_sweep_ends_only(end):
    supply, signal, upper, lower = supply_data([1.8, 1.7, 1.6], {(1.7, end): 1.25, (1.6, 50): 2.0})
    steps = measure.supply_steps(supply, signal, upper, lower, IBIAS, 1.0, IO)
    assert [step.vdd for step in steps] == pytest.approx([1.8, 1.7, 1.6])
    assert steps[0].law_error_pct == pytest.approx(0, abs=1e-9)
    assert steps[1].law_error_pct == pytest.approx(25.0, rel=1e-9)
    assert steps[2].law_error_pct == pytest.approx(0, abs=1e-9)
    assert steps[2].nonlinearity_pct > 2.0
    assert all(step.sourced for step in steps)


def test_supply_steps_accept_rising_supply_order():
    supply, signal, upper, lower = supply_data([1.6, 1.7, 1.8], {(1.6, 0): 1.3})
    steps = measure.supply_steps(supply, signal, upper, lower, IBIAS, 1.0, IO)
    assert [step.vdd for step in steps] == pytest.approx([1.8, 1.7, 1.6])
    assert steps[2].law_error_pct == pytest.approx(30.0, rel=1e-9)


def test_supply_levels_pass_the_full_grid_in_any_order():
    measure.check_supply_levels(supply_grid(), 1.8, 1.2, 0.01)
    measure.check_supply_levels(supply_grid()[::-1], 1.8, 1.2, 0.01)
    measure.check_supply_levels(supply_grid(top=1.805, bottom=1.205), 1.805, 1.2, 0.01)


@pytest.mark.parametrize("offset, fails", [(4e-7, False), (-4e-7, False), (6e-7, True), (-6e-7, True)])
def test_supply_levels_tolerance(offset, fails):
    levels = [level + offset if level == 1.5 else level for level in supply_grid()]
    if fails:
        with pytest.raises(MeasureError, match="missing 1.5 V, off the steps 1.5 V"):
            measure.check_supply_levels(levels, 1.8, 1.2, 0.01)
    else:
        measure.check_supply_levels(levels, 1.8, 1.2, 0.01)


@pytest.mark.parametrize("drop, level", [(0, "1.8"), (30, "1.5"), (-1, "1.2")])
def test_supply_levels_reject_a_missing_step(drop, level):
    levels = supply_grid()
    del levels[drop]
    with pytest.raises(MeasureError, match=f"60 supply steps .* expected 61: missing {level} V$"):
        measure.check_supply_levels(levels, 1.8, 1.2, 0.01)


@pytest.mark.parametrize("extra", [1.505, 1.81, 1.19])
def test_supply_levels_reject_a_step_off_the_grid(extra):
    with pytest.raises(MeasureError, match=f"off the steps {extra:g} V"):
        measure.check_supply_levels(supply_grid() + [extra], 1.8, 1.2, 0.01)


@pytest.mark.parametrize("levels, top, bottom, step", [
    (supply_grid() + [1.5], 1.8, 1.2, 0.01),
    (supply_grid()[:-1] + [float("nan")], 1.8, 1.2, 0.01),
    (supply_grid(), 1.2, 1.8, 0.01),
    (supply_grid(), 1.8, 1.2, 0.0),
    (supply_grid(), float("nan"), 1.2, 0.01),
    ([], 1.8, 1.2, 0.01),
])
def test_supply_levels_reject_garbled_sweeps(levels, top, bottom, step):
    with pytest.raises(MeasureError):
        measure.check_supply_levels(levels, top, bottom, step)


def test_supply_steps_reject_a_short_step():
    supply, signal, upper, lower = supply_data([1.8, 1.7])
    keep = np.ones(supply.size, dtype=bool)
    keep[-3] = False
    with pytest.raises(MeasureError, match="fewer than 101"):
        measure.supply_steps(supply[keep], signal[keep], upper[keep], lower[keep], IBIAS, 1.0, IO)


# BANDWIDTH AND PEAKING

def frequencies(per_decade=20, start=1, stop=7):
    return np.logspace(start, stop, (stop - start) * per_decade + 1)


def from_db(level):
    return 10 ** (np.asarray(level) / 20) * np.exp(0.3j)


def test_bandwidth_of_a_single_pole():
    frequency = frequencies()
    pole = 20e3
    bandwidth, reached = measure.bandwidth_hz(frequency, 3.0 / (1 + 1j * frequency / pole))
    assert reached
    assert bandwidth == pytest.approx(pole, rel=5e-3)


def test_bandwidth_interpolates_in_log_frequency():
    # -2 dB at point 40 and -4 dB at point 41: -3 dB halfway in log f
    frequency = frequencies()
    level = np.zeros(frequency.size)
    level[40:] = -2.0
    level[41:] = -4.0
    bandwidth, reached = measure.bandwidth_hz(frequency, from_db(level))
    assert reached
    assert bandwidth == pytest.approx(10 ** (1 + 40.5 / 20), rel=1e-9)


@pytest.mark.parametrize("floor, reached", [(-3.001, True), (-2.999, False)])
def test_bandwidth_just_past_the_drop(floor, reached):
    frequency = frequencies()
    level = np.zeros(frequency.size)
    level[-1] = floor
    bandwidth, found = measure.bandwidth_hz(frequency, from_db(level))
    assert found is reached
    if reached:
        assert frequency[-2] < bandwidth <= frequency[-1]
    else:
        assert bandwidth == pytest.approx(1e7)


@pytest.mark.parametrize("first, second", [(-6.0, -4.0), (-4.0, -6.0)])
def test_bandwidth_takes_the_first_drop(first, second):
    frequency = frequencies()
    level = np.zeros(frequency.size)
    level[30] = first
    level[90:] = second
    bandwidth, reached = measure.bandwidth_hz(frequency, from_db(level))
    assert reached
    assert frequency[29] < bandwidth < frequency[30]


def test_bandwidth_is_taken_from_the_first_point_not_the_peak():
    frequency = frequencies()
    level = np.zeros(frequency.size)
    level[20:40] = 6.0
    level[60:] = -3.5
    bandwidth, reached = measure.bandwidth_hz(frequency, from_db(level))
    assert reached
    assert frequency[59] < bandwidth < frequency[60]


@pytest.mark.parametrize("first, second", [(2.0, 5.0), (5.0, 2.0)])
def test_peaking_takes_the_largest(first, second):
    frequency = frequencies()
    level = np.zeros(frequency.size)
    level[10] = first
    level[100] = second
    assert measure.peaking_db(frequency, from_db(level)) == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("bump, expected", [(0.001, 0.001), (-0.001, 0.0)])
def test_peaking_just_above_and_below_the_first_point(bump, expected):
    frequency = frequencies()
    level = np.linspace(0, -20, frequency.size)
    level[5] = bump
    assert measure.peaking_db(frequency, from_db(level)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("broken", ["sparse", "falling", "nan", "zero", "empty"])
def test_response_rejects_bad_input(broken):
    frequency = frequencies()
    response = from_db(np.zeros(frequency.size))
    if broken == "sparse":
        frequency = frequencies(per_decade=19)
        response = response[: frequency.size]
    elif broken == "falling":
        frequency = frequency[::-1]
    elif broken == "nan":
        response[3] = np.nan
    elif broken == "zero":
        response[3] = 0
    else:
        frequency, response = np.array([]), np.array([])
    with pytest.raises(MeasureError):
        measure.bandwidth_hz(frequency, response)
    with pytest.raises(MeasureError):
        measure.peaking_db(frequency, response)


# POST FILES

DC_PARAMS = "io = 2.55e-09\nibias = 4.55e-10\nk = 1\nvout = 0.9\nf0 = 2000\npoints = 101\n"


def write_dc(folder, signal=None, upper=None, lower=None, params=DC_PARAMS):
    signal = sweep() if signal is None else signal
    if upper is None:
        upper, lower = ideal_splitter(signal)
    rows = [f" {x:.8e}  {u:.8e}  {x:.8e}  {l:.8e} " for x, u, l in zip(signal, upper, lower)]
    (folder / "splitter_dc.data").write_text("\n".join(rows) + "\n")
    (folder / "splitter_dc.params").write_text(params)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, sign, value = line.partition(" = ")
        assert sign, line
        values[name] = float(value)
    return values


def run_post(capsys, *argv):
    code = post.main(list(argv))
    out, err = capsys.readouterr()
    return code, out, err


def test_post_dc_prints_both_figures(tmp_path, capsys):
    signal = sweep()
    upper, lower = ideal_splitter(signal)
    upper[0] *= 1.1
    write_dc(tmp_path, signal, upper, lower)
    code, out, err = run_post(capsys, "splitter_dc", "--dir", str(tmp_path))
    assert code == 0, err
    values = figures(out)
    assert set(values) == {"law_error_pct", "nonlinearity_pct"}
    assert values["law_error_pct"] == pytest.approx(10.0, rel=1e-6)
    assert values["nonlinearity_pct"] > 0


def garble(folder, broken):
    data = folder / "splitter_dc.data"
    params = folder / "splitter_dc.params"
    lines = data.read_text().splitlines()
    if broken == "empty data":
        data.write_text("")
    elif broken == "non-numeric line":
        lines[40] = " -5.1e-10 1.2e-1O -5.1e-10 1e-10"
        data.write_text("\n".join(lines) + "\n")
    elif broken == "nan":
        lines[40] = " -5.1e-10 nan -5.1e-10 1e-10"
        data.write_text("\n".join(lines) + "\n")
    elif broken == "short line":
        lines[40] = " ".join(lines[40].split()[:3])
        data.write_text("\n".join(lines) + "\n")
    elif broken == "scale mismatch":
        fields = lines[40].split()
        fields[2] = "0"
        lines[40] = " ".join(fields)
        data.write_text("\n".join(lines) + "\n")
    elif broken == "missing data":
        data.unlink()
    elif broken == "missing params":
        params.unlink()
    elif broken == "missing ibias":
        params.write_text(DC_PARAMS.replace("ibias = 4.55e-10\n", ""))
    elif broken == "garbled params":
        params.write_text(DC_PARAMS + "k 1\n")
    elif broken == "nan param":
        params.write_text(DC_PARAMS.replace("k = 1", "k = nan"))
    elif broken == "too few points":
        data.write_text("\n".join(lines[::2]) + "\n")
    elif broken == "reversed outputs":
        signal = sweep()
        upper, lower = ideal_splitter(signal)
        write_dc(folder, signal, -upper, -lower)


@pytest.mark.parametrize("broken", [
    "empty data", "non-numeric line", "nan", "short line", "scale mismatch", "missing data",
    "missing params", "missing ibias", "garbled params", "nan param", "too few points", "reversed outputs",
])
def test_post_dc_fails_on_bad_files(tmp_path, capsys, broken):
    write_dc(tmp_path)
    garble(tmp_path, broken)
    code, out, err = run_post(capsys, "splitter_dc", "--dir", str(tmp_path))
    assert code == 1
    assert out == ""
    assert err.count("\n") == 1 and err.startswith("splitter_dc: ")


SUPPLY_PARAMS = DC_PARAMS + "vdd_top = 1.8\nvdd_min = 1.2\nvdd_step = 0.01\n"


def write_supply(folder, levels, scale_at=None, params=SUPPLY_PARAMS, scale="iin"):
    supply, signal, upper, lower = supply_data(levels, scale_at)
    if scale == "iin":
        rows = [f" {x:.8e}  {u:.8e}  {x:.8e}  {l:.8e}  {x:.8e}  {v:.8e} "
                for v, x, u, l in zip(supply, signal, upper, lower)]
    else:
        rows = [f" {v:.8e}  {u:.8e}  {v:.8e}  {l:.8e}  {v:.8e}  {x:.8e} "
                for v, x, u, l in zip(supply, signal, upper, lower)]
    (folder / "splitter_supply.data").write_text("\n".join(rows) + "\n")
    (folder / "splitter_supply.params").write_text(params)


LIMITS = ("--law-limit-pct", "20", "--nonlinearity-limit-pct", "2.0")


def test_post_supply_finds_the_lowest_passing_step(tmp_path, capsys):
    levels = supply_grid()
    write_supply(tmp_path, levels, {(1.45, -1): 1.21})
    code, out, err = run_post(capsys, "splitter_supply", "--dir", str(tmp_path), *LIMITS)
    assert code == 0, err
    assert figures(out) == {"lowest_vdd": pytest.approx(1.46)}
    assert "1.45 V law error 21" in err


def test_post_supply_top_failure_says_why(tmp_path, capsys):
    write_supply(tmp_path, supply_grid(), {(1.8, 0): 0.79})
    code, out, err = run_post(capsys, "splitter_supply", "--dir", str(tmp_path), *LIMITS)
    assert code == 0
    assert figures(out) == {"lowest_vdd": pytest.approx(2.8)}
    assert "fails at the top supply" in err and "law error 21" in err


def test_post_supply_fails_on_missing_steps(tmp_path, capsys):
    write_supply(tmp_path, supply_grid()[:-1])
    code, out, err = run_post(capsys, "splitter_supply", "--dir", str(tmp_path), *LIMITS)
    assert code == 1 and out == ""
    assert "expected 61" in err


def test_post_supply_fails_on_a_missing_top_step(tmp_path, capsys):
    write_supply(tmp_path, supply_grid()[1:])
    code, out, err = run_post(capsys, "splitter_supply", "--dir", str(tmp_path), *LIMITS)
    assert code == 1 and out == ""
    assert "missing 1.8 V" in err


def test_post_supply_fails_without_the_top_supply(tmp_path, capsys):
    write_supply(tmp_path, supply_grid(), params=SUPPLY_PARAMS.replace("vdd_top = 1.8\n", ""))
    code, out, err = run_post(capsys, "splitter_supply", "--dir", str(tmp_path), *LIMITS)
    assert code == 1 and out == ""
    assert "missing vdd_top" in err


@pytest.mark.parametrize("broken", ["VDD as the scale", "non-numeric line", "scale mismatch", "short step"])
def test_post_supply_fails_on_garbled_data(tmp_path, capsys, broken):
    write_supply(tmp_path, supply_grid(), scale="vdd" if broken == "VDD as the scale" else "iin")
    data = tmp_path / "splitter_supply.data"
    lines = data.read_text().splitlines()
    if broken == "non-numeric line":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif broken == "scale mismatch":
        fields = lines[40].split()
        fields[2] = "1.23456789e+00"
        lines[40] = " ".join(fields)
    elif broken == "short step":
        del lines[40]
    data.write_text("\n".join(lines) + "\n")
    code, out, err = run_post(capsys, "splitter_supply", "--dir", str(tmp_path), *LIMITS)
    assert code == 1 and out == ""
    assert err.count("\n") == 1 and err.startswith("splitter_supply: ")


def test_post_supply_fails_on_missing_vdd_step_entry(tmp_path, capsys):
    write_supply(tmp_path, supply_grid(), params=SUPPLY_PARAMS.replace("vdd_step = 0.01\n", ""))
    code, out, err = run_post(capsys, "splitter_supply", "--dir", str(tmp_path), *LIMITS)
    assert code == 1 and out == ""
    assert "missing vdd_step" in err


def test_post_supply_needs_its_limits(tmp_path, capsys):
    write_supply(tmp_path, supply_grid())
    with pytest.raises(SystemExit) as stop:
        post.main(["splitter_supply", "--dir", str(tmp_path)])
    assert stop.value.code != 0


AC_PARAMS = "io = 2.55e-09\nibias = 4.55e-10\nk = 1\nvout = 0.9\nf0 = 2000\nfstart = 10\nfstop = 1e+07\npoints_per_decade = 20\n"


def write_ac(folder, frequency, response, params=AC_PARAMS, others=None):
    """The run at IIN = 0, and the runs at -top Io and +top Io (the same response unless given)."""
    others = others or {}
    for suffix in ("", "_negative", "_positive"):
        rows = [f" {f:.8e}  {h.real:.8e}  {h.imag:.8e} " for f, h in zip(frequency, others.get(suffix, response))]
        (folder / f"splitter_ac{suffix}.data").write_text("\n".join(rows) + "\n")
    (folder / "splitter_ac.params").write_text(params)


def test_post_ac_prints_bandwidth_and_peaking(tmp_path, capsys):
    frequency = frequencies(stop=7)
    level = np.zeros(frequency.size)
    level[40:] = 2.0
    level[80:] = -6.0
    write_ac(tmp_path, frequency, from_db(level))
    code, out, err = run_post(capsys, "splitter_ac", "--dir", str(tmp_path))
    assert code == 0, err
    values = figures(out)
    assert values["peaking_db"] == pytest.approx(2.0, rel=1e-6)
    assert frequency[79] / 1e3 < values["bandwidth_khz"] < frequency[80] / 1e3


@pytest.mark.parametrize("negative, positive", [(3.0, 6.35), (6.35, 3.0)])
def test_post_ac_peaking_is_the_largest_of_the_three_levels(tmp_path, capsys, negative, positive):
    frequency = frequencies(stop=7)

    def shape(bump, drop):
        level = np.zeros(frequency.size)
        level[drop - 10:drop - 5] = bump
        level[drop:] = -6.0
        return from_db(level)

    others = {"_negative": shape(negative, 60), "_positive": shape(positive, 60)}
    write_ac(tmp_path, frequency, shape(1.0, 80), others=others)
    code, out, err = run_post(capsys, "splitter_ac", "--dir", str(tmp_path))
    assert code == 0, err
    values = figures(out)
    assert values["peaking_db"] == pytest.approx(max(negative, positive), rel=1e-6)
    # the bandwidth comes from the run at IIN = 0 alone
    assert frequency[79] / 1e3 < values["bandwidth_khz"] < frequency[80] / 1e3
    assert f"at IIN {'positive' if positive > negative else 'negative'}" in err


def test_post_ac_without_a_drop_prints_the_top_frequency(tmp_path, capsys):
    frequency = frequencies(stop=7)
    write_ac(tmp_path, frequency, from_db(np.zeros(frequency.size)))
    code, out, err = run_post(capsys, "splitter_ac", "--dir", str(tmp_path))
    assert code == 0
    assert figures(out) == {"bandwidth_khz": pytest.approx(1e4), "peaking_db": 0.0}
    assert "sweep's top" in err


@pytest.mark.parametrize("broken", ["nan", "short sweep", "missing fstart", "real only", "missing positive"])
def test_post_ac_fails_on_bad_files(tmp_path, capsys, broken):
    frequency = frequencies(stop=7)
    response = from_db(np.zeros(frequency.size))
    params = AC_PARAMS
    if broken == "nan":
        response[12] = complex(0.5, np.nan)
    elif broken == "short sweep":
        frequency, response = frequency[:-20], response[:-20]
    elif broken == "missing fstart":
        params = AC_PARAMS.replace("fstart = 10\n", "")
    write_ac(tmp_path, frequency, response, params)
    if broken == "real only":
        data = tmp_path / "splitter_ac.data"
        data.write_text("\n".join(" ".join(line.split()[:2]) for line in data.read_text().splitlines()) + "\n")
    elif broken == "missing positive":
        (tmp_path / "splitter_ac_positive.data").unlink()
    code, out, err = run_post(capsys, "splitter_ac", "--dir", str(tmp_path))
    assert code == 1 and out == ""
    assert err.count("\n") == 1


def test_post_command_reads_signoff_dir(tmp_path):
    write_dc(tmp_path)
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "kabis.post", "splitter_dc"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["law_error_pct"] == pytest.approx(0, abs=1e-4)
