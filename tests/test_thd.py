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

from kabis import benches, build, measure, post
from kabis.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPLITTER = CASES / "behavioural_splitter.sp"
CORE = CASES / "behavioural_core.sp"
FOURIER = CASES / "thd_fourier.sp"
IO = 1.8254e-9
IBIAS = 6.389e-10
CELL = {"cell": "core_f2k", "splitter": "splitter_f2k", "ibias": IBIAS, "io": IO, "iq": IO / 5,
        "f0": 2000.0, "q": 5.0, "q_predicted": 5.5, "state_gate_v": 0.95}
F0 = 2000.0
PERIOD = 1 / F0
VDD = 1.8
SECONDS = 30
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def jittered_time(periods, per_period=200, seed=3):
    """Time points like a transient's: steps of 0.6 to 1 of period/per_period from zero, short of the given periods."""
    steps = np.random.default_rng(seed).uniform(0.6, 1.0, int(periods * per_period * 1.7)) * PERIOD / per_period
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time < periods * PERIOD]


def waveform(time, harmonics, phases=None, decay=0.0):
    """Sum of amplitude*sin(k*w*t + phase) over {k: amplitude}, plus a start-up of the given size that
    decays by exp(-pi) a period."""
    phases = phases or {}
    w = 2 * math.pi * F0
    values = sum(amplitude * np.sin(k * w * time + phases.get(k, 0.0)) for k, amplitude in harmonics.items())
    return values + decay * np.exp(-math.pi * F0 * time) * np.cos(0.7 * w * time)


def hand_thd_pct(harmonics):
    return 100 * math.sqrt(sum(a**2 for k, a in harmonics.items() if k > 1)) / harmonics[1]


# HARMONICS

@pytest.mark.parametrize("second, third", [(0.03, 0.01), (0.01, 0.03)])
def test_two_unequal_harmonics_in_both_orders(second, third):
    time = jittered_time(6)
    harmonics = {1: 2e-9, 2: second * 2e-9, 3: third * 2e-9}
    values = waveform(time, harmonics, {2: 0.4, 3: -1.1})
    amplitudes = measure.harmonic_amplitudes(time, values, F0, 2, 9)
    assert amplitudes[:3] == pytest.approx([2e-9, second * 2e-9, third * 2e-9], rel=1e-5)
    assert np.all(amplitudes[3:] < 1e-6 * 2e-9)
    assert measure.thd_pct(amplitudes) == pytest.approx(hand_thd_pct(harmonics), rel=1e-5)


def test_ninth_harmonic_counts_and_tenth_does_not():
    time = jittered_time(6)
    values = waveform(time, {1: 1.0, 9: 0.02, 10: 0.05})
    amplitudes = measure.harmonic_amplitudes(time, values, F0, 2, 9)
    assert amplitudes.size == 9
    assert measure.thd_pct(amplitudes) == pytest.approx(2.0, rel=1e-4)


def test_record_cut_in_mid_period_uses_whole_periods():
    # a start-up transient, then the record stops 0.37 of a period past the 6th period
    time = jittered_time(6.37)
    harmonics = {1: 1.0, 2: 0.012, 3: 0.007}
    values = waveform(time, harmonics, decay=0.5)
    assert measure.last_whole_periods(time, PERIOD, 2) == pytest.approx((4 * PERIOD, 6 * PERIOD), rel=1e-12)
    figure = measure.thd_pct(measure.harmonic_amplitudes(time, values, F0, 2, 9))
    assert figure == pytest.approx(hand_thd_pct(harmonics), rel=1e-4)


def test_record_shorter_than_the_window_fails():
    time = jittered_time(1.9)
    with pytest.raises(MeasureError, match="fewer than 2 whole periods"):
        measure.harmonic_amplitudes(time, waveform(time, {1: 1.0}), F0, 2, 9)


@pytest.mark.parametrize("per_period, passes", [(180, True), (170, False)])
def test_record_must_resolve_the_ninth_harmonic(per_period, passes):
    # 20 points in a period of the 9th harmonic is 180 a period at f0
    time = np.linspace(0, 6 * PERIOD, 6 * per_period + 1)
    values = waveform(time, {1: 1.0, 2: 0.01})
    if passes:
        assert measure.thd_pct(measure.harmonic_amplitudes(time, values, F0, 2, 9)) == pytest.approx(1.0, rel=1e-3)
    else:
        with pytest.raises(MeasureError, match="fewer than 20 points"):
            measure.harmonic_amplitudes(time, values, F0, 2, 9)


@pytest.mark.parametrize("level, over", [(0.0201, True), (0.0199, False)])
def test_thd_just_either_side_of_two_percent(level, over):
    time = jittered_time(6)
    figure = measure.thd_pct(measure.harmonic_amplitudes(time, waveform(time, {1: 1.0, 3: level}), F0, 2, 9))
    assert figure == pytest.approx(100 * level, rel=1e-5)
    assert (figure > 2) == over


@pytest.mark.parametrize("broken", ["nan", "time", "length", "flat"])
def test_harmonics_reject_bad_records(broken):
    time = jittered_time(6)
    values = waveform(time, {1: 1.0, 2: 0.01})
    if broken == "nan":
        values[-40] = np.nan
    elif broken == "time":
        time = time[::-1]
    elif broken == "length":
        values = values[:-1]
    else:
        values = np.zeros_like(time)
    with pytest.raises(MeasureError):
        measure.thd_pct(measure.harmonic_amplitudes(time, values, F0, 2, 9))


@pytest.mark.parametrize("growth, drift", [(0.0, 0.0), (0.01, 1.0)])
def test_drift_is_the_change_over_the_last_period(growth, drift):
    # the amplitude grows by 1 % of the fundamental a period; at the sine's peak that is the change
    time = jittered_time(6)
    values = (1 + growth * time / PERIOD) * np.sin(2 * math.pi * F0 * time)
    assert measure.drift_pct(time, values, F0, 1.0) == pytest.approx(drift, abs=1e-4)


# NGSPICE'S OWN FOURIER

def run_ngspice(deck, folder):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=SECONDS)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log
    return log


@pytest.mark.ngspice
def test_thd_agrees_with_ngspice_fourier_on_the_same_run(tmp_path):
    log = run_ngspice(FOURIER, tmp_path)
    found = re.search(r"Fourier analysis for v\(out\):\s*No\. Harmonics: 10, THD: (\S+) %", log)
    assert found, log
    fourier = float(found.group(1))
    rows = {int(row[0]): float(row[2]) for row in re.findall(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$",
                                                              log, re.MULTILINE)}

    time, (values,) = post.scale_and_vectors(post.read_table(tmp_path / "thd_fourier.data", 2), "thd_fourier.data")
    amplitudes = measure.harmonic_amplitudes(time, values, F0, 2, 9)
    figure = measure.thd_pct(amplitudes)

    # the deck's polynomial gives 3.4014 % by hand
    hand = 100 * math.hypot(0.03, 0.02) / 1.06
    assert figure == pytest.approx(hand, rel=2e-3)
    assert fourier == pytest.approx(hand, rel=5e-3)
    assert figure == pytest.approx(fourier, rel=5e-3)
    assert [amplitudes[k - 1] for k in (1, 2, 3)] == pytest.approx([rows[k] for k in (1, 2, 3)], rel=5e-3)


# DECK

def test_deck_runs_q1_search_and_four_sines():
    lines = benches.render_thd(**CELL).splitlines()
    assert lines[0].startswith("core_f2k THD ")
    assert "xsplit vdd 0 iin ibias iu il splitter_f2k" in lines
    assert "xdut vdd 0 iu il io iq lpu lpl bpu bpl core_f2k" in lines
    assert "Iio 0 io dc 1.8254e-09" in lines and "Iiq 0 iq dc 1.8254e-09" in lines
    assert "  alter iio dc = io_now" in lines and "  alter iiq dc = io_now" in lines
    assert "option gmin=1e-15 abstol=1e-16" in lines and "set num_threads=1" in lines
    assert "optran 1 1 1 0 2n 0" in lines
    assert [line.split()[1] for line in lines if line.strip().startswith("wrdata")] == [f"thd_m{m}.data" for m in (1, 2, 4, 8)]
    # 6 periods of 500 us, 200 points a period
    assert [line.strip() for line in lines if line.strip().startswith("tran ")] == ["tran 2.5e-06 0.003 0 2.5e-06"] * 4
    # the larger inputs only without mismatch
    assert "Vmismatch mismatch 0 dc {MC_MM_SWITCH}" in lines
    start = lines.index("if mismatch_switch < 0.5")
    assert lines[start - 1] == "let mismatch_switch = v(mismatch)[0]" and lines[start - 2].startswith("echo \"1 ")
    assert "thd_m2.data" in lines[start + 6] and lines[start + 22] == "end"
    assert not any(line.strip().lower().startswith((".param", ".include", ".lib", ".subckt", ".temp")) for line in lines)
    assert lines[-1] == ".end"


@pytest.mark.parametrize("change, says", [({"points_per_period": 179}, "resolve harmonic 9"),
                                          ({"amplitudes": (2, 4)}, "m = 1 first"),
                                          ({"amplitudes": (1, 4, 2)}, "m = 1 first"),
                                          ({"measure_periods": 1}, "two measured periods")])
def test_deck_refuses_bad_settings(change, says):
    with pytest.raises(ValueError, match=says):
        benches.render_thd(**CELL, **change)


def test_deck_needs_the_sizing_values():
    values = dict(CELL)
    del values["iq"]
    with pytest.raises(ValueError, match="iq"):
        benches.render_thd(**values)


def test_build_writes_the_thd_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    folder = tmp_path / "build" / "f2k"
    folder.mkdir(parents=True)
    (folder / "splitter_f2k.json").write_text(json.dumps({"cell": "splitter_f2k", "ibias": IBIAS}))
    core = {"cell": "core_f2k", "f0_hz": 2000.0, "q": 5.0, "io": 1.9e-9, "iq": 3.8e-10, "q_predicted": 5.4, "state_gate_v": 0.95}
    (folder / "core_f2k.json").write_text(json.dumps(core))
    path = build.thd_bench_deck("f2k")
    assert path == tmp_path / "build" / "benches" / "core_f2k" / "thd.sp"
    assert "Iiq 0 iq dc 1.9e-09" in path.read_text()


# POST FILES

PARAMS = {"io": IO, "f0": F0, "trim_runs": 5, "f0_tolerance": 1e-3, "periods": 6, "measure_periods": 2,
          "harmonics": 9, "t_max": 2.5e-6, "drift_limit_pct": 0.2, "multiples": 4, "mismatch": 0}
IO_FOUND = 2.0e-9


def thd_files(folder, multiples=(1, 2, 4, 8), harmonics=None, search=None, params=None, gain=1.05, growth=0.0):
    harmonics = harmonics or {1: 1.0, 3: 0.004, 2: 0.001}
    params = params or PARAMS | {"multiples": len(multiples)}
    (folder / "thd.params").write_text("".join(f"{name} = {value!r}\n" for name, value in params.items()))
    search = search or [(IO, 1818.0), (1.998e-9, 1998.0), (IO_FOUND, 2000.5)]
    (folder / "thd_search.data").write_text("\n" + "".join(f"{io!r} {f0!r}\n" for io, f0 in search))
    (folder / "thd_runs.data").write_text("\n" + "".join(f"{m} {IO_FOUND!r} {m * IO_FOUND!r}\n" for m in multiples))
    time = jittered_time(6)
    time = np.append(time, 6 * PERIOD)
    for m in multiples:
        scale = {k: m * gain * IO_FOUND * a * (m if k > 1 else 1) for k, a in harmonics.items()}
        lowpass = waveform(time, scale, decay=0.3 * IO_FOUND) * (1 + growth * time / PERIOD)
        bandpass = 1.4 * waveform(time, {k: 2 * a for k, a in scale.items()})
        np.savetxt(folder / f"thd_m{m}.data", np.column_stack([time, lowpass, time, bandpass]))


def run_post(folder, capsys):
    code = post.main(["thd", "--dir", str(folder)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed post line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return code, figures, err


def test_post_figures_at_each_multiple(tmp_path, capsys):
    thd_files(tmp_path)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0, err
    single = hand_thd_pct({1: 1.0, 3: 0.004, 2: 0.001})
    assert figures["thd_pct"] == pytest.approx(single, rel=1e-4)
    assert figures["thd_bp_pct"] == pytest.approx(single, rel=1e-4)
    # the synthetic harmonics grow as m, so THD does too
    for m in (2, 4, 8):
        assert figures[f"thd_pct_m{m}"] == pytest.approx(m * single, rel=1e-4)
        assert figures[f"lp_gain_m{m}"] == pytest.approx(1.05, rel=1e-4)
    assert figures["io_ratio"] == pytest.approx(IO_FOUND / IO, rel=1e-5)
    assert figures["f0_hz"] == 2000.5
    assert figures["lp_gain"] == pytest.approx(1.05, rel=1e-4)
    assert figures["drift_pct"] < 1e-3


@pytest.mark.parametrize("growth, measured", [(0.00205, False), (0.00201, True)])
def test_post_drift_just_either_side_of_its_limit(tmp_path, capsys, growth, measured):
    thd_files(tmp_path, multiples=(1, 2), growth=growth)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["drift_pct_m2"] == pytest.approx(100 * growth / (1 + 5 * growth), rel=2e-2)
    assert ("thd_pct_m2" in figures) == measured and ("thd_pct" in figures) == measured
    assert ("not measured" in err) != measured


@pytest.mark.parametrize("gain, measured", [(0.49, False), (0.51, True), (3.99, True), (4.01, False)])
def test_post_lowpass_gain_just_either_side_of_its_band(tmp_path, capsys, gain, measured):
    thd_files(tmp_path, multiples=(1,), gain=gain)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["lp_gain"] == pytest.approx(gain, rel=1e-4)
    assert ("thd_pct" in figures) == measured and ("thd_bp_pct" in figures) == measured


@pytest.mark.parametrize("broken, says", [
    ("missing run", "missing file"),
    ("missing search", "missing file"),
    ("missing params", "missing file"),
    ("garbled", "not a number"),
    ("columns", "columns, expected 4"),
    ("short run", "run ends at"),
    ("search not converged", "f0 search ends"),
    ("six searches", "6 runs"),
    ("run at another Io", "not at the Io found"),
    ("amplitude", "not m*Io"),
    ("no m = 1", "not 1 and then rising"),
    ("missing param", "missing drift_limit_pct"),
    ("no m = 8", "3 sine runs, expected 4"),
    ("mismatch flag", "not 0 or 1"),
])
def test_post_fails_on_bad_files(tmp_path, capsys, broken, says):
    search = None
    if broken == "search not converged":
        search = [(IO, 1818.0), (IO_FOUND, 2002.1)]
    elif broken == "six searches":
        search = [(IO, 1818.0)] * 5 + [(IO_FOUND, 2000.5)]
    params = dict(PARAMS)
    if broken == "missing param":
        del params["drift_limit_pct"]
    elif broken == "mismatch flag":
        params["mismatch"] = 0.5
    thd_files(tmp_path, search=search, params=params)

    data = tmp_path / "thd_m4.data"
    runs = tmp_path / "thd_runs.data"
    if broken == "missing run":
        data.unlink()
    elif broken == "missing search":
        (tmp_path / "thd_search.data").unlink()
    elif broken == "missing params":
        (tmp_path / "thd.params").unlink()
    elif broken == "garbled":
        data.write_text(data.read_text().replace("e-", "e_", 1))
    elif broken == "columns":
        rows = data.read_text().splitlines()
        data.write_text("\n".join(rows[:7] + [" ".join(rows[7].split()[:3])] + rows[8:]) + "\n")
    elif broken == "short run":
        table = np.loadtxt(data)
        np.savetxt(data, table[table[:, 0] < 5.5 * PERIOD])
    elif broken == "run at another Io":
        runs.write_text(runs.read_text().replace(f"2 {IO_FOUND!r}", f"2 {1.01 * IO_FOUND!r}"))
    elif broken == "amplitude":
        runs.write_text(runs.read_text().replace(f" {4 * IO_FOUND!r}", f" {4.1 * IO_FOUND!r}"))
    elif broken == "no m = 1":
        runs.write_text("\n".join(line for line in runs.read_text().splitlines() if not line.startswith("1 ")) + "\n")
        runs.write_text(runs.read_text() + f"16 {IO_FOUND!r} {16 * IO_FOUND!r}\n")
    elif broken == "no m = 8":
        runs.write_text("\n".join(line for line in runs.read_text().splitlines() if not line.startswith("8 ")) + "\n")
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert err.startswith("thd: ") and says in err


def test_post_of_a_monte_carlo_sample_takes_m_1_alone(tmp_path, capsys):
    thd_files(tmp_path, multiples=(1,), params=PARAMS | {"mismatch": 1})
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0, err
    assert "thd_pct" in figures and not any(name.endswith("_m2") for name in figures)


# BEHAVIOURAL FILTER THROUGH THE DECK, NGSPICE AND THE POST

def hand_filter_thd_pct(copy_error, bias_ratio, q):
    """THD at LP of IIN + e*(IIN + sqrt(IIN^2 + 4*I_BIAS^2))/2 for IIN = sin, through the lowpass at f0."""
    points = 4096
    x = np.sin(2 * math.pi * np.arange(points) / points)
    spectrum = np.abs(np.fft.rfft(x + copy_error * (x + np.sqrt(x * x + 4 * bias_ratio**2)) / 2)) * 2 / points
    gains = [abs(1 / (1 - k * k + 1j * k / q)) for k in range(1, 10)]
    return measure.thd_pct(np.array([spectrum[k] * gains[k - 1] for k in range(1, 10)]))


def simulate(folder, f0_hz, q_scale, copy_error, multiples=(1, 2), mismatch=0):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    values = {"split_k": 1.0, "split_copy_error": copy_error, "split_law_scale": 1.0, "split_pole_hz": 1e9,
              "split_knee_vdd": 1.6, "split_droop": 0.5, "core_f0": f0_hz, "core_io": IO,
              "core_q_scale": q_scale, "core_base": 20.0}
    preamble = [f".param vdd={VDD} MC_MM_SWITCH={mismatch}",
                ".param " + " ".join(f"{name}={value!r}" for name, value in values.items()),
                f".include {SPLITTER}", f".include {CORE}"]
    deck = benches.write_thd(folder, preamble, **CELL, amplitudes=multiples)
    run_ngspice(deck.name, folder)

    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    result = subprocess.run([sys.executable, "-m", "kabis.post", "thd"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=SECONDS)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed post line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_hand_figures_of_the_copy_fault():
    # the figures beside the fault splitter_copy_3x_thd, and doc/splitter.md's at the Q = 5 trim's Io
    assert [round(hand_filter_thd_pct(2.0, ratio, 1.0), 1) for ratio in (0.32, 0.25, 0.39)] == [3.8, 4.2, 3.4]
    assert [round(hand_filter_thd_pct(2.0, ratio, 1.0), 1) for ratio in (0.35, 0.28, 0.43)] == [3.6, 4.0, 3.2]


@pytest.mark.ngspice
@pytest.mark.parametrize("copy_error, f0_hz", [(2.0, 1800.0), (0.1, 2300.0)])
def test_behavioural_filter_against_the_hand_thd(tmp_path, copy_error, f0_hz):
    # f0 is f0_hz * Io/IO, so the search ends at Io = IO * 2000/f0_hz
    figures = simulate(tmp_path, f0_hz, 1.0, copy_error)
    io_found = IO * F0 / f0_hz
    assert figures["io_ratio"] == pytest.approx(F0 / f0_hz, rel=1e-3)
    for m, suffix in ((1, ""), (2, "_m2")):
        hand = hand_filter_thd_pct(copy_error, IBIAS / (m * io_found), 1.0)
        assert figures[f"thd_pct{suffix}"] == pytest.approx(hand, rel=0.02)
        assert figures[f"lp_gain{suffix}"] == pytest.approx(1 + copy_error / 2, rel=0.01)
        assert figures[f"drift_pct{suffix}"] < 0.01


@pytest.mark.ngspice
def test_behavioural_monte_carlo_sample_runs_m_1_alone(tmp_path):
    figures = simulate(tmp_path, 1800.0, 1.0, 0.1, multiples=(1, 2, 4), mismatch=1)
    assert "thd_pct" in figures and "thd_pct_m2" not in figures
    assert not (tmp_path / "thd_m2.data").exists()
