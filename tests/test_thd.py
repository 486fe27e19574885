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
FOURIER = CASES / "thd_fourier.sp"
BEHAVIOURAL = CASES / "trim" / "biquad_behavioural.spice"
F0 = 2000.0
PERIOD = 1 / F0
VDD = 1.8
SECONDS = 30
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

# BLOCK VALUES
# the f2k DAC units and offsets, and the references that tests/test_trim.py renders
IO_UNIT = 4.774e-11
IQ_UNIT = 1.3034e-11
IO_FIXED = 27
IQ_FIXED = 24
IBIAS = 6.4e-10
IREFO = 7.6e-10
IREFQ = 2.1e-10
XDUT = "xdut vdd 0 iin ibias irefo irefq do4 do3 do2 do1 do0 dq4 dq3 dq2 dq1 dq0 lpu lpl bpu bpl biquad_f2k"
BLOCK = {"cell": "biquad_f2k", "f0": F0, "q": 5.0, "ibias": IBIAS, "irefo": IREFO, "irefq": IREFQ,
         "io_fixed": IO_FIXED, "iq_fixed": IQ_FIXED, "io_unit": IO_UNIT, "iq_unit": IQ_UNIT, "nodeset": []}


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

def deck_lines(**changes):
    return benches.render_block_thd(**(BLOCK | changes)).splitlines()


def irefq_per_io():
    return IREFQ * IO_UNIT / (IQ_UNIT * (IQ_FIXED + benches.THD_IQ_CODE))


def test_deck_title_block_and_options():
    lines = deck_lines()
    assert lines[0] == ("biquad_f2k THD of LP and BP at 2000 Hz, Q = 1, Io code found at Q = 1, "
                        "sine of m*Io at IIN for m = 1, 2, 4, 8")
    assert XDUT in lines
    assert "Iin 0 iin dc 0 ac 1 sin(0 0 2000)" in lines
    assert "option gmin=1e-15 abstol=1e-16" in lines and "set num_threads=1" in lines
    assert "optran 1 1 1 10u 20m 0" in lines
    assert not any(line.strip().lower().startswith((".param", ".include", ".lib", ".subckt", ".temp"))
                   for line in lines)
    assert lines[-1] == ".end"


def test_deck_holds_iq_at_code_31_and_irefq_at_io():
    lines = deck_lines()
    assert "let iq_code = 31" in lines and "let io_code = 16" in lines
    # IREFQ starts at the middle code's Io and follows each Io code, so that Iu_q*(24 + 31) = Iu_o*(27 + code)
    (start,) = [line for line in lines if line.startswith("Irefq ")]
    assert float(start.split()[-1]) == pytest.approx(irefq_per_io() * (IO_FIXED + 16), rel=1e-5)
    follows = [line.strip() for line in lines if line.strip().startswith("let irefq_now = ") and "*" in line]
    assert len(follows) == 4
    for line, code in zip(follows, ["io_code"] * 3 + ["best_io"]):
        scale, offset = re.fullmatch(rf"let irefq_now = (\S+) \* \((\d+) \+ {code}\)", line).groups()
        assert float(scale) == pytest.approx(irefq_per_io(), rel=1e-5) and int(offset) == IO_FIXED
    altered = [line.strip() for line in lines if line.strip().startswith("alter irefq")]
    assert altered == ["alter irefq dc = irefq_now"] * 4


def test_deck_searches_f0_a_decade_either_side():
    lines = [line.strip() for line in deck_lines()]
    assert lines.count("ac dec 100 200 20000") == 3
    assert lines.count("meas ac f0_found when lp_re=0 cross=1") == 3
    assert lines.count("repeat 6") == 1
    assert [line for line in lines if line.endswith(">> thd_search.data")] == [
        'echo "0 $&io_code $&f0_value" >> thd_search.data', 'echo "1 $&io_code $&f0_value" >> thd_search.data',
        'echo "2 $&io_code $&f0_value" >> thd_search.data', 'echo "3 $&best_io $&f0_kept" >> thd_search.data']


def test_deck_runs_four_sines_of_six_periods():
    lines = [line.strip() for line in deck_lines()]
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == [f"thd_m{m}.data" for m in (1, 2, 4, 8)]
    # 6 periods of 500 us, 200 points a period
    assert [line for line in lines if line.startswith("tran ")] == ["tran 2.5e-06 0.003 0 2.5e-06"] * 4
    assert [line for line in lines if line.startswith("let amplitude = ") and "*" in line] == [
        f"let amplitude = {m} * io_now" for m in (1, 2, 4, 8)]
    assert "let io_now = 4.774e-11 * (27 + best_io)" in lines


def test_deck_runs_the_larger_inputs_only_without_mismatch():
    lines = deck_lines()
    assert "Vmismatch mismatch 0 dc {MC_MM_SWITCH}" in lines
    start = lines.index("if mismatch_switch < 0.5")
    assert lines[start - 1] == "let mismatch_switch = v(mismatch)[0]"
    assert lines[start - 2] == 'echo "1 $&io_now $&amplitude" >> thd_runs.data'
    end = lines.index("end", start)
    assert lines[end - 1] == '  echo "8 $&io_now $&amplitude" >> thd_runs.data'
    assert [line.split()[1] for line in lines[start:end] if line.strip().startswith("wrdata")] == [
        "thd_m2.data", "thd_m4.data", "thd_m8.data"]
    assert 'echo "mismatch = $&mismatch_switch" >> thd.params' in lines


def test_deck_of_m_1_alone_has_no_gate():
    lines = deck_lines(amplitudes=(1,))
    assert lines[0].endswith("for m = 1")
    assert "if mismatch_switch < 0.5" not in lines
    assert [line for line in lines if line.startswith("tran ")] == ["tran 2.5e-06 0.003 0 2.5e-06"]
    assert 'echo "multiples = 1" >> thd.params' in lines


def test_deck_writes_every_param_that_the_post_needs():
    written = {re.match(r'echo "(\w+) = ', line).group(1) for line in deck_lines() if line.endswith(">> thd.params")
               or line.endswith("> thd.params")}
    assert set(post.REQUIRED["block_thd"]) <= written


@pytest.mark.parametrize("change, passes", [
    ({"points_per_period": 180}, True), ({"points_per_period": 179}, False),
    ({"measure_periods": 2}, True), ({"measure_periods": 1}, False),
    ({"points_per_decade": 40}, True), ({"points_per_decade": 39}, False),
])
def test_deck_settings_just_either_side_of_their_limits(change, passes):
    if passes:
        deck_lines(**change)
    else:
        with pytest.raises(ValueError):
            deck_lines(**change)


@pytest.mark.parametrize("change, says", [({"points_per_period": 179}, "resolve harmonic 9"),
                                          ({"amplitudes": (2, 4)}, "m = 1 first"),
                                          ({"amplitudes": (1, 4, 2)}, "m = 1 first"),
                                          ({"amplitudes": (1, 2, 2)}, "m = 1 first"),
                                          ({"measure_periods": 1}, "two measured periods"),
                                          ({"points_per_decade": 39}, "at least 40 points a decade"),
                                          ({"fine_span": 1.0}, "fine_span")])
def test_deck_refuses_bad_settings(change, says):
    with pytest.raises(ValueError, match=says):
        deck_lines(**change)


@pytest.mark.parametrize("change", [{"amplitudes": ()}, {"amplitudes": (1, 2.5)}, {"harmonics": 1}])
def test_deck_refuses_settings_that_the_post_refuses(change):
    with pytest.raises(ValueError):
        deck_lines(**change)


@pytest.mark.parametrize("key", benches.BLOCK_KEYS + ("iq_unit",))
def test_deck_needs_the_sizing_values(key):
    values = dict(BLOCK)
    del values[key]
    with pytest.raises(ValueError, match=rf"thd: no {key} given"):
        benches.render_block_thd(**values)


@pytest.fixture
def built(tmp_path, monkeypatch):
    """A build folder in tmp_path holding the sizings of f2k, from the case files."""
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    path = build.sizing_path("f2k")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"cell": "splitter_f2k", "ibias": 0.639e-9}))
    build.core_sizing_path("f2k").write_text((CASES / "core_sizing.json").read_text())
    build.dac_sizing_path("f2k").write_text((CASES / "dac_sizing.json").read_text())
    build.block_op_path("f2k").write_text((CASES / "block_op.json").read_text())
    return tmp_path / "build"


def test_build_writes_the_block_thd_deck(built):
    path = build.block_thd_deck("f2k")
    assert path == built / "benches" / "biquad_f2k" / "thd.sp"
    lines = path.read_text().splitlines()
    dacs = {values["current"]: values for values in json.loads((CASES / "dac_sizing.json").read_text())}
    assert lines[0].startswith("biquad_f2k THD ")
    assert "Ibias 0 ibias dc 6.39e-10" in lines
    assert f"Irefo 0 irefo dc {dacs['io']['iref_a']:.6g}" in lines
    per_io = dacs["iq"]["iref_a"] * dacs["io"]["unit_a"] / (dacs["iq"]["unit_a"] * (dacs["iq"]["fixed"] + 31))
    assert f"let irefq_now = {per_io:.6g} * ({dacs['io']['fixed']} + best_io)" in lines
    assert f"let io_now = {dacs['io']['unit_a']:.6g} * ({dacs['io']['fixed']} + best_io)" in lines
    nodes = json.loads((CASES / "block_op.json").read_text())
    assert len([line for line in lines if line.startswith(".nodeset ")]) == len(nodes)


def test_build_needs_the_block_operating_point(built):
    build.block_op_path("f2k").unlink()
    with pytest.raises(FileNotFoundError, match="biquad_f2k_op.json is missing"):
        build.block_thd_deck("f2k")


# IO CODE SEARCH AT Q = 1
# Lines of the search as the deck writes them: tag, Io code, f0. The search below is predicted at code 12,
# steps on to 11, tries 10 and keeps 11.
SEARCH = [(0, 16, 2266.7), (1, 12, 2055.8), (2, 11, 2003.1), (2, 10, 1950.4), (3, 11, 2003.1)]
SIX_STEPS = [(0, 16, 3000.0), (1, 4, 1700.0), (2, 5, 1750.0), (2, 6, 1800.0), (2, 7, 1850.0), (2, 8, 1900.0),
             (2, 9, 1950.0), (2, 10, 1999.0), (3, 10, 1999.0)]

# kept code and the count of simulated runs
GOOD_SEARCHES = {
    "stepped": (SEARCH, 11, 4),
    "predicted code kept": ([(0, 16, 2266.7), (1, 11, 2003.1), (2, 10, 1950.4), (3, 11, 2003.1)], 11, 3),
    "predicted code is the middle code": ([(0, 16, 2003.1), (2, 15, 1950.4), (3, 16, 2003.1)], 16, 2),
    "six steps": (SIX_STEPS, 10, 8),
    "nearer of two unequal errors first": (
        [(0, 16, 2266.7), (1, 10, 1990.0), (2, 11, 2010.2), (3, 10, 1990.0)], 10, 3),
    "nearer of two unequal errors second": (
        [(0, 16, 2266.7), (1, 11, 2010.2), (2, 10, 1990.0), (2, 9, 1940.0), (3, 10, 1990.0)], 10, 4),
    "f0 just inside the window above": ([(0, 16, 2600.0), (1, 0, 2059.8), (3, 0, 2059.8)], 0, 2),
    "f0 just inside the window below": ([(0, 16, 1500.0), (1, 31, 1940.2), (3, 31, 1940.2)], 31, 2),
}


def replaced(rows, index, row):
    return rows[:index] + [row] + rows[index + 1:]


BAD_SEARCHES = {
    "farther code kept, nearer first": (
        [(0, 16, 2266.7), (1, 10, 1990.0), (2, 11, 2010.2), (3, 11, 2010.2)], "but code 10 put f0 nearer"),
    "farther code kept, nearer second": (
        [(0, 16, 2266.7), (1, 11, 2010.2), (2, 10, 1990.0), (3, 11, 2010.2)], "but code 10 put f0 nearer"),
    "f0 just outside the window above": (
        [(0, 16, 2600.0), (1, 0, 2060.2), (3, 0, 2060.2)], "f0 is 2060.2 Hz, not within 3 % of 2000 Hz"),
    "f0 just outside the window below": (
        [(0, 16, 1500.0), (1, 31, 1939.8), (3, 31, 1939.8)], "f0 is 1939.8 Hz, not within 3 % of 2000 Hz"),
    "kept f0 repeats no run": (replaced(SEARCH, 4, (3, 11, 2003.2)), "repeats no simulated run"),
    "kept code repeats no run": (replaced(SEARCH, 4, (3, 12, 2003.1)), "repeats no simulated run"),
    "no crossing at the kept code": ([(0, 16, 0.0), (2, 17, 0.0), (3, 16, 0.0)], "does not cross -90 deg"),
    "tag 1 after a step": (replaced(replaced(SEARCH, 1, (2, 12, 2055.8)), 2, (1, 11, 2003.1)),
                           "tags 0 2 1 2 3 are not 0, 1, any 2 and 3"),
    "no tag 0": (SEARCH[1:], "tags 1 2 2 3 are not"),
    "no tag 3": (SEARCH[:-1], "tags 0 1 2 2 are not"),
    "two tag 3": (SEARCH + SEARCH[-1:], "tags 0 1 2 2 3 3 are not"),
    "tag 4": (replaced(SEARCH, 3, (4, 10, 1950.4)), "tag 4 is not 0, 1, 2 or 3"),
    "seven steps": (SIX_STEPS[:-1] + [(2, 11, 2048.0), (3, 10, 1999.0)], "7 step runs, of 6 at most"),
    "code off a whole number": (replaced(SEARCH, 3, (2, 10.5, 1950.4)), "Io code 10.5 is not a whole number"),
    "code 32": (replaced(SEARCH, 3, (2, 32, 1950.4)), "Io code 32 is not a whole number in 0..31"),
    "negative f0": (replaced(SEARCH, 3, (2, 10, -1950.4)), "f0 = -1950.4 Hz is negative"),
}


@pytest.mark.parametrize("case", GOOD_SEARCHES)
def test_search_keeps_the_nearest_code(case):
    rows, code, runs = GOOD_SEARCHES[case]
    kept, count = measure.q1_code_search(np.array(rows, dtype=float), F0, 0.03, 6)
    assert (kept.tag, kept.io_code, kept.f0_hz, count) == (3, code, rows[-1][2], runs)


@pytest.mark.parametrize("case", BAD_SEARCHES)
def test_search_fails_on_a_bad_run(case):
    rows, says = BAD_SEARCHES[case]
    with pytest.raises(MeasureError, match=re.escape(says)):
        measure.q1_code_search(np.array(rows, dtype=float), F0, 0.03, 6)


@pytest.mark.parametrize("rows, target_hz, window, trim_steps, says", [
    (SEARCH, F0, 0.03, 6.5, "trim_steps must be a whole number"),
    (SEARCH, F0, 0.03, -1, "trim_steps must be a whole number"),
    (SEARCH, F0, 0.0, 6, "f0 window must be a positive number"),
    (SEARCH, 0.0, 0.03, 6, "target f0 must be a positive number"),
    ([row[:2] for row in SEARCH], F0, 0.03, 6, "expected 3 columns"),
    (np.zeros((0, 3)), F0, 0.03, 6, "expected 3 columns"),
    (replaced(SEARCH, 2, (2, 11, math.nan)), F0, 0.03, 6, "run 3: not finite"),
    ([(3, 11, 2003.1)], F0, 0.03, 6, "tags 3 are not"),
])
def test_search_fails_on_bad_arguments(rows, target_hz, window, trim_steps, says):
    with pytest.raises(MeasureError, match=says):
        measure.q1_code_search(np.array(rows, dtype=float), target_hz, window, trim_steps)


def test_search_fails_when_it_never_tried_the_next_code():
    # code 12 is 2.8 % high, within the window, and the search stopped there with steps left and code 11 untried
    rows = [(0, 16, 2266.7), (1, 12, 2055.8), (3, 12, 2055.8)]
    with pytest.raises(MeasureError):
        measure.q1_code_search(np.array(rows), F0, 0.03, 6)


def test_search_window_is_a_fraction_of_the_target():
    rows = [(0, 16, 2600.0), (1, 0, 2090.0), (3, 0, 2090.0)]
    kept, _ = measure.q1_code_search(np.array(rows), F0, 0.05, 6)
    assert kept.io_code == 0
    with pytest.raises(MeasureError, match="not within 4 %"):
        measure.q1_code_search(np.array(rows), F0, 0.04, 6)


# POST FILES

PARAMS = {"f0": F0, "io_unit": IO_UNIT, "io_fixed": IO_FIXED, "f0_window": 0.03, "trim_steps": 6, "steps": 1,
          "periods": 6, "measure_periods": 2, "harmonics": 9, "t_max": 2.5e-6, "drift_limit_pct": 0.2,
          "multiples": 4, "mismatch": 0}
IO_FOUND = IO_UNIT * (IO_FIXED + 11)
HARMONICS = {1: 1.0, 3: 0.004, 2: 0.001}


def thd_files(folder, multiples=(1, 2, 4, 8), search=SEARCH, params=None, gain=1.05, growth=0.0):
    """Files of the block's THD bench; the LP and BP harmonics past the first grow as m."""
    params = params or PARAMS | {"multiples": len(multiples)}
    (folder / "thd.params").write_text("".join(f"{name} = {value!r}\n" for name, value in params.items()))
    (folder / "thd_search.data").write_text("\n" + "".join(f"{tag} {code} {f0!r}\n" for tag, code, f0 in search))
    io = IO_UNIT * (IO_FIXED + search[-1][1])
    (folder / "thd_runs.data").write_text("\n" + "".join(f"{m} {io!r} {m * io!r}\n" for m in multiples))
    time = np.append(jittered_time(6), 6 * PERIOD)
    for m in multiples:
        scale = {k: m * gain * io * a * (m if k > 1 else 1) for k, a in HARMONICS.items()}
        lowpass = waveform(time, scale, decay=0.3 * io) * (1 + growth * time / PERIOD)
        bandpass = 1.4 * waveform(time, {k: 2 * a for k, a in scale.items()})
        np.savetxt(folder / f"thd_m{m}.data", np.column_stack([time, lowpass, time, bandpass]))


def run_post(folder, capsys):
    code = post.main(["block_thd", "--dir", str(folder)])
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
    single = hand_thd_pct(HARMONICS)
    assert figures["io_code"] == 11 and figures["f0_hz"] == 2003.1
    assert figures["f0_error_pct"] == pytest.approx(0.155, abs=1e-9)
    assert figures["thd_pct"] == pytest.approx(single, rel=1e-4)
    assert figures["thd_bp_pct"] == pytest.approx(single, rel=1e-4)
    assert figures["lp_gain"] == pytest.approx(1.05, rel=1e-4)
    assert figures["drift_pct"] < 1e-3
    for m in (2, 4, 8):
        assert figures[f"thd_pct_m{m}"] == pytest.approx(m * single, rel=1e-4)
        assert figures[f"thd_bp_pct_m{m}"] == pytest.approx(m * single, rel=1e-4)
        assert figures[f"lp_gain_m{m}"] == pytest.approx(1.05, rel=1e-4)
        assert figures[f"drift_pct_m{m}"] < 1e-3
    assert len(figures) == 3 + 4 * 4
    assert f"Io code 11 (nominal Io {IO_FOUND:.6g} A) with IQ = Io after 4 ac runs" in err


@pytest.mark.parametrize("case", GOOD_SEARCHES)
def test_post_takes_the_io_code_that_the_search_kept(tmp_path, capsys, case):
    rows, kept, runs = GOOD_SEARCHES[case]
    thd_files(tmp_path, multiples=(1,), search=rows)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0, err
    assert figures["io_code"] == kept and figures["f0_hz"] == rows[-1][2]
    assert f"after {runs} ac runs" in err


@pytest.mark.parametrize("growth, measured", [(0.00205, False), (0.00201, True)])
def test_post_drift_just_either_side_of_its_limit(tmp_path, capsys, growth, measured):
    thd_files(tmp_path, multiples=(1, 2), growth=growth)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["drift_pct_m2"] == pytest.approx(100 * growth / (1 + 5 * growth), rel=2e-2)
    assert ("thd_pct_m2" in figures) == measured and ("thd_pct" in figures) == measured
    assert ("not measured" in err) != measured


@pytest.mark.parametrize("gain, measured", [(0.499, False), (0.501, True), (3.996, True), (4.004, False)])
def test_post_lowpass_gain_just_either_side_of_its_band(tmp_path, capsys, gain, measured):
    thd_files(tmp_path, multiples=(1,), gain=gain)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["lp_gain"] == pytest.approx(gain, rel=1e-4)
    assert ("thd_pct" in figures) == measured and ("thd_bp_pct" in figures) == measured
    assert ("LP gain at f0" in err) != measured


def test_post_of_a_monte_carlo_sample_takes_m_1_alone(tmp_path, capsys):
    thd_files(tmp_path, multiples=(1,), params=PARAMS | {"mismatch": 1})
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0, err
    assert "thd_pct" in figures and not any(name.endswith("_m2") for name in figures)


def break_files(folder, broken):
    data, runs = folder / "thd_m4.data", folder / "thd_runs.data"
    if broken == "missing run":
        data.unlink()
    elif broken == "missing search":
        (folder / "thd_search.data").unlink()
    elif broken == "missing runs":
        runs.unlink()
    elif broken == "missing params":
        (folder / "thd.params").unlink()
    elif broken == "garbled run":
        data.write_text(data.read_text().replace("e-", "e_", 1))
    elif broken == "garbled search":
        search = folder / "thd_search.data"
        search.write_text(search.read_text().replace("2003.1", "2003,1", 1))
    elif broken == "garbled param":
        params = folder / "thd.params"
        params.write_text(params.read_text().replace("harmonics = 9", "harmonics = 9 of them"))
    elif broken == "run columns":
        rows = data.read_text().splitlines()
        data.write_text("\n".join(rows[:7] + [" ".join(rows[7].split()[:3])] + rows[8:]) + "\n")
    elif broken == "search columns":
        search = folder / "thd_search.data"
        search.write_text(search.read_text().replace("2 11 2003.1", "2 11"))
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
    elif broken == "m off a whole number":
        runs.write_text(runs.read_text().replace(f"2 {IO_FOUND!r} {2 * IO_FOUND!r}",
                                                 f"2.5 {IO_FOUND!r} {2.5 * IO_FOUND!r}"))


FAULTS = {
    "missing run": "missing file",
    "missing search": "missing file",
    "missing runs": "missing file",
    "missing params": "missing file",
    "garbled run": "thd_m4.data line 1: not a number",
    "garbled search": "thd_search.data line 4: not a number",
    "garbled param": "thd.params line 9: not a number",
    "run columns": "thd_m4.data line 8: 3 columns, expected 4",
    "search columns": "thd_search.data line 4: 2 columns, expected 3",
    "short run": "run ends at",
    "run at another Io": "not at the Io found",
    "amplitude": "not m*Io",
    "no m = 1": "not 1 and then rising",
    "no m = 8": "3 sine runs, expected 4",
    "m off a whole number": "not 1 and then rising whole numbers",
}


@pytest.mark.parametrize("broken", FAULTS)
def test_post_fails_on_bad_files(tmp_path, capsys, broken):
    thd_files(tmp_path)
    break_files(tmp_path, broken)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert err.startswith("block_thd: ") and err.count("\n") == 1
    assert FAULTS[broken] in err


@pytest.mark.parametrize("name", post.REQUIRED["block_thd"])
def test_post_fails_on_a_missing_param(tmp_path, capsys, name):
    thd_files(tmp_path, params={key: value for key, value in PARAMS.items() if key != name})
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert err == f"block_thd: thd.params: missing {name}\n"


@pytest.mark.parametrize("flag", [0.5, 2, -1])
def test_post_fails_on_a_mismatch_flag_not_0_or_1(tmp_path, capsys, flag):
    thd_files(tmp_path, params=PARAMS | {"mismatch": flag})
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert f"mismatch = {flag:g}, not 0 or 1" in err


def test_post_fails_on_a_monte_carlo_sample_that_ran_every_multiple(tmp_path, capsys):
    thd_files(tmp_path, params=PARAMS | {"mismatch": 1})
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "4 sine runs, expected 1" in err


@pytest.mark.parametrize("case", BAD_SEARCHES)
def test_post_fails_on_a_bad_search(tmp_path, capsys, case):
    rows, says = BAD_SEARCHES[case]
    thd_files(tmp_path, search=rows)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1 and figures == {}
    assert err.startswith("block_thd: ") and err.count("\n") == 1
    assert says in err


# BEHAVIOURAL BLOCK THROUGH THE DECK, NGSPICE AND THE POST

def hand_filter_thd_pct(copy_error, bias_ratio, q, frequency_ratio=1.0, output="lp"):
    """THD at LP (or BP) of IIN + e*(IIN + sqrt(IIN^2 + 4*I_BIAS^2))/2 for IIN = sin, at frequency_ratio*f0."""
    points = 4096
    x = np.sin(2 * math.pi * np.arange(points) / points)
    spectrum = np.abs(np.fft.rfft(x + copy_error * (x + np.sqrt(x * x + 4 * bias_ratio**2)) / 2)) * 2 / points
    gains = [abs(filter_gain(k * frequency_ratio, q, output)) for k in range(1, 10)]
    return measure.thd_pct(np.array([spectrum[k] * gains[k - 1] for k in range(1, 10)]))


def filter_gain(x, q, output="lp"):
    """LP = 1/D and BP = (jx + 1/Q)/D at x = f/f0, with D = 1 - x^2 + jx/Q."""
    denominator = 1 - x * x + 1j * x / q
    return 1 / denominator if output == "lp" else (1j * x + 1 / q) / denominator


def block_f0(block, code):
    """f0 of the behavioural block at an Io code and the deck's IREFO."""
    io = IO_UNIT * (IO_FIXED + code) * IREFO / block.get("bq_irefo", IREFO)
    return block["bq_f0"] * (io / block["bq_io"]) ** block["bq_f0_exponent"]


def block_q(block):
    """Q of the behavioural block in the deck, where the nominal IQ equals the nominal Io."""
    return (IREFO / block.get("bq_irefo", IREFO)) / (IREFQ / block.get("bq_irefq", IREFQ))


def hand_code(block):
    return min(range(32), key=lambda code: abs(block_f0(block, code) / F0 - 1))


BEHAVIOURAL_DEFAULTS = {"bq_io": 1.8e-9, "bq_f0": F0, "bq_f0_exponent": 1.0, "bq_copy_error": 0.0}


def run_ngspice_post(folder, bench, post_bench):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    run = subprocess.run([ngspice, "-b", f"{bench}.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=SECONDS)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    assert not re.search(r"error|failed", log, re.IGNORECASE), log

    environment["SIGNOFF_DIR"] = str(folder)
    environment["PYTHONPATH"] = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])
    result = subprocess.run([sys.executable, "-m", "kabis.post", post_bench], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=SECONDS)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed post line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures, result.stderr


def simulate(folder, changes, multiples=(1, 2), mismatch=0):
    block = BEHAVIOURAL_DEFAULTS | changes
    values = " ".join(f"{name}={value!r}" for name, value in block.items())
    preamble = [f".include {BEHAVIOURAL}", f".param vdd={VDD} MC_MM_SWITCH={mismatch}", f".param {values}"]
    (folder / "thd.sp").write_text(benches.render_block_thd(preamble, **BLOCK, amplitudes=multiples))
    return run_ngspice_post(folder, "thd", "block_thd")


def search_lines(folder):
    return [[float(value) for value in line.split()] for line in (folder / "thd_search.data").read_text().splitlines()
            if line.strip()]


def test_hand_figures_of_the_copy_fault():
    # the figures beside the fault splitter_copy_3x_thd, and doc/splitter.md's at the Q = 5 trim's Io
    assert [round(hand_filter_thd_pct(2.0, ratio, 1.0), 1) for ratio in (0.32, 0.25, 0.39)] == [3.8, 4.2, 3.4]
    assert [round(hand_filter_thd_pct(2.0, ratio, 1.0), 1) for ratio in (0.35, 0.28, 0.43)] == [3.6, 4.0, 3.2]


def test_hand_gains_at_f0_and_q_1():
    assert abs(filter_gain(1.0, 1.0)) == pytest.approx(1.0)
    assert abs(filter_gain(1.0, 1.0, "bp")) == pytest.approx(math.sqrt(2))
    assert abs(filter_gain(2.0, 1.0)) == pytest.approx(1 / math.sqrt(13))


# copy error, f0 at 1.8 nA and its exponent
CASES_AT_Q1 = {"3x copy": (2.0, 1800.0, 1.0), "small copy error": (0.1, 2300.0, 1.0),
               # f0 as Io^1.5 against the deck's 0.99 puts the predicted code two below the nearest
               "search past the first neighbour": (0.1, 2400.0 * (1.8e-9 / (IO_UNIT * (IO_FIXED + 16))) ** 1.5, 1.5)}


@pytest.mark.ngspice
@pytest.mark.parametrize("case", CASES_AT_Q1)
def test_behavioural_block_against_the_hand_thd(tmp_path, case):
    copy_error, f0_hz, exponent = CASES_AT_Q1[case]
    block = BEHAVIOURAL_DEFAULTS | {"bq_copy_error": copy_error, "bq_f0": f0_hz, "bq_f0_exponent": exponent}
    figures, _ = simulate(tmp_path, block)

    code = hand_code(block)
    assert figures["io_code"] == code
    assert figures["f0_hz"] == pytest.approx(block_f0(block, code), rel=2e-4)
    assert abs(figures["f0_error_pct"]) < 100 * 0.03
    io_found = IO_UNIT * (IO_FIXED + code)
    ratio = F0 / block_f0(block, code)
    for m, suffix in ((1, ""), (2, "_m2")):
        bias_ratio = IBIAS / (m * io_found)
        assert figures[f"thd_pct{suffix}"] == pytest.approx(hand_filter_thd_pct(copy_error, bias_ratio, 1.0), rel=0.02)
        assert figures[f"thd_pct{suffix}"] == pytest.approx(
            hand_filter_thd_pct(copy_error, bias_ratio, 1.0, ratio), rel=3e-3)
        assert figures[f"thd_bp_pct{suffix}"] == pytest.approx(
            hand_filter_thd_pct(copy_error, bias_ratio, 1.0, ratio, "bp"), rel=3e-3)
        assert figures[f"lp_gain{suffix}"] == pytest.approx(1 + copy_error / 2, rel=0.01)
        gain = (1 + copy_error / 2) * abs(filter_gain(ratio, 1.0))
        assert figures[f"lp_gain{suffix}"] == pytest.approx(gain, rel=1e-3)
        assert figures[f"drift_pct{suffix}"] < 0.01


@pytest.mark.ngspice
def test_behavioural_search_steps_past_the_first_neighbour(tmp_path):
    _, f0_hz, exponent = CASES_AT_Q1["search past the first neighbour"]
    block = BEHAVIOURAL_DEFAULTS | {"bq_f0": f0_hz, "bq_f0_exponent": exponent}
    figures, _ = simulate(tmp_path, block, multiples=(1,))

    lines = search_lines(tmp_path)
    predicted = [line[1] for line in lines if line[0] == 1]
    assert predicted == [hand_code(block) - 2]
    assert abs(block_f0(block, predicted[0]) / F0 - 1) > 0.03
    assert figures["io_code"] == hand_code(block) == 11
    assert post.read_params(tmp_path / "thd.params")["steps"] == 2
    # the first simulated code of each step is the one past the kept code, which the search tried and left
    assert [line[1] for line in lines if line[0] == 2] == [10, 11, 12]
    for tag, code, f0 in lines[:-1]:
        assert f0 == pytest.approx(block_f0(block, code), rel=2e-4)


@pytest.mark.ngspice
def test_behavioural_block_with_the_middle_code_on_target(tmp_path):
    # f0 of 2005 Hz at the middle code: no line for the predicted code, and the search tries code 15
    block = BEHAVIOURAL_DEFAULTS | {"bq_io": IO_UNIT * (IO_FIXED + 16), "bq_f0": 2005.0}
    figures, _ = simulate(tmp_path, block, multiples=(1,))
    assert [line[:2] for line in search_lines(tmp_path)] == [[0, 16], [2, 15], [3, 16]]
    assert figures["io_code"] == 16 == hand_code(block)
    assert figures["f0_error_pct"] == pytest.approx(0.25, abs=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("reference", [{}, {"bq_irefq": IREFQ / 1.1}, {"bq_irefo": IREFO / 1.05}])
def test_behavioural_block_follows_its_references(tmp_path, reference):
    # a block whose IQ runs 10 % high at the deck's IREFQ has Q = 1/1.1, and one whose Io runs 5 % high at the
    # deck's IREFO has Q = 1.05 and f0 5 % up at each code
    block = BEHAVIOURAL_DEFAULTS | {"bq_f0": 1900.0} | reference
    figures, _ = simulate(tmp_path, block, multiples=(1,))
    code = hand_code(block)
    assert figures["io_code"] == code
    assert figures["f0_hz"] == pytest.approx(block_f0(block, code), rel=2e-4)
    assert figures["lp_gain"] == pytest.approx(abs(filter_gain(F0 / block_f0(block, code), block_q(block))), rel=1e-3)
    assert figures["thd_pct"] < 1e-3


@pytest.mark.ngspice
def test_behavioural_monte_carlo_sample_runs_m_1_alone(tmp_path):
    figures, _ = simulate(tmp_path, {"bq_copy_error": 0.1, "bq_f0": 1800.0}, multiples=(1, 2, 4, 8), mismatch=1)
    assert "thd_pct" in figures and not any(name.endswith(("_m2", "_m4", "_m8")) for name in figures)
    assert not any((tmp_path / f"thd_m{m}.data").exists() for m in (2, 4, 8))
    assert post.read_params(tmp_path / "thd.params")["mismatch"] == 1
    runs = [line.split() for line in (tmp_path / "thd_runs.data").read_text().splitlines() if line.strip()]
    assert [run[0] for run in runs] == ["1"]


def test_search_that_ran_out_of_steps_may_stop_short():
    # two steps of two, code 14 still 1.2 % low and code 15 untried
    rows = [(0, 16, 2100.0), (1, 12, 1900.0), (2, 13, 1940.0), (2, 14, 1976.0), (3, 14, 1976.0)]
    kept, runs = measure.q1_code_search(np.array(rows), F0, 0.03, 2)
    assert (kept.io_code, runs) == (14, 4)
    with pytest.raises(MeasureError, match="without trying code 15"):
        measure.q1_code_search(np.array(rows), F0, 0.03, 3)


@pytest.mark.parametrize("key, value", [("f0", -2000.0), ("io_unit", 0.0), ("iq_unit", -1e-11), ("irefq", 0.0)])
def test_deck_refuses_values_that_are_not_positive(key, value):
    with pytest.raises(ValueError, match=f"{key} = .* must be positive"):
        benches.render_block_thd(**{**BLOCK, key: value})
