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

from kabis import benches, build, measure, post, responses

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BEHAVIOURAL = CASES / "trim" / "biquad_behavioural.spice"
TRIM_LINES = CASES / "trim" / "good" / "trim.data"
F0 = 2000.0
PERIOD = 1 / F0
SECONDS = 30
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
TRIM_FIGURES = ["f0_error_pct", "bp_peak_db", "io_code", "iq_code", "untrimmed_f0_hz", "untrimmed_f0_error_pct",
                "trimmable", "trim_runs"]

# BLOCK VALUES
# the f2k DAC units and offsets, and the references that tests/test_trim.py renders
IO_UNIT = 4.774e-11
IQ_UNIT = 1.3034e-11
IO_FIXED = 27
IQ_FIXED = 24
IREFQ = 2.1e-10
XDUT = "xdut vdd 0 iin ibias irefo irefq do4 do3 do2 do1 do0 dq4 dq3 dq2 dq1 dq0 lpu lpl bpu bpl biquad_f2k"
BLOCK = {"cell": "biquad_f2k", "f0": F0, "q": 5.0, "ibias": 6.4e-10, "irefo": 7.6e-10, "irefq": IREFQ,
         "io_fixed": IO_FIXED, "iq_fixed": IQ_FIXED, "io_unit": IO_UNIT, "nodeset": []}
SIZED = {"iq_unit": IQ_UNIT, "q_predicted": 5.18, "io_sized": 1.822e-9, "iq_sized": 3.645e-10}

# BEHAVIOURAL BLOCK
# f0 of 2 kHz at 1.8 nA and Q of 5 at Io/IQ = 5, as in tests/test_trim.py
DEFAULTS = {"bq_io": 1.8e-9, "bq_f0": F0, "bq_f0_exponent": 1.0, "bq_ratio": 5.0, "bq_q": 5.0, "bq_q_exponent": 1.0}


def io_at(code):
    return IO_UNIT * (IO_FIXED + code)


def iq_at(code):
    return IQ_UNIT * (IQ_FIXED + code)


def block_f0(block, io_code):
    return block["bq_f0"] * (io_at(io_code) / block["bq_io"]) ** block["bq_f0_exponent"]


def block_q(block, io_code, iq_code):
    return block["bq_q"] * (io_at(io_code) / iq_at(iq_code) / block["bq_ratio"]) ** block["bq_q_exponent"]


def parse(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed post line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


def run_post(bench, folder, capsys):
    code = post.main([bench, "--dir", str(folder)])
    out, err = capsys.readouterr()
    return code, parse(out), err


def simulate(folder, bench, deck, post_bench):
    """Runs one deck through ngspice in folder and then its post; the figures and the post's stderr."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    (folder / f"{bench}.sp").write_text(deck)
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
    return parse(result.stdout), result.stderr


def preamble(changes=None):
    values = " ".join(f"{name}={value!r}" for name, value in (DEFAULTS | (changes or {})).items())
    return [f".include {BEHAVIOURAL}", ".param vdd=1.8", f".param {values}"]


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


def case_dacs():
    return {values["current"]: values for values in json.loads((CASES / "dac_sizing.json").read_text())}


# STEP DECK

def test_step_deck_steps_a_tenth_of_io_at_the_trimmed_codes():
    lines = benches.render_block_step(**BLOCK).splitlines()
    assert lines[0] == "biquad_f2k step response of LP at the trimmed codes: IIN steps by 0.1 Io at 0.001 s"
    assert XDUT in lines
    assert "let step_height = 0.1 * 4.774e-11 * (27 + best_io)" in lines
    assert lines.index("let io_code = best_io") < lines.index("tran 2.5e-06 0.012 0 2.5e-06")
    assert "wrdata step_lp.data lp" in lines
    assert 'echo "3 $&best_io $&best_iq $&best_f0 $&best_peak $&best_score" >> step.data' in lines
    assert 'echo "t_settle = 0.011" >> step.params' in lines
    written = {re.match(r'echo "(\w+) = ', line).group(1) for line in lines if line.endswith("step.params")}
    assert set(post.REQUIRED["block_step"]) <= written
    assert lines[-1] == ".end"


def search_lines(deck, bench):
    lines = deck.splitlines()
    start = lines.index("* SEARCH STATE")
    end = lines.index(f'echo "3 $&best_io $&best_iq $&best_f0 $&best_peak $&best_score" >> {bench}.data')
    return [line.replace(f"{bench}.data", "search.data") for line in lines[start:end + 1]]


def test_step_deck_searches_as_the_trim_deck_does():
    step = search_lines(benches.render_block_step(**BLOCK), "step")
    trim = search_lines(benches.render_trim(**{key: value for key, value in BLOCK.items() if key != "io_unit"}), "trim")
    assert len(step) > 200 and step == trim


@pytest.mark.parametrize("key", benches.BLOCK_KEYS)
def test_step_deck_needs_the_sizing_values(key):
    values = dict(BLOCK)
    del values[key]
    with pytest.raises(ValueError, match=rf"step: no {key} given"):
        benches.render_block_step(**values)


def test_build_writes_the_block_step_deck(built):
    path = build.block_step_deck("f2k")
    assert path == built / "benches" / "biquad_f2k" / "step.sp"
    dacs = case_dacs()
    text = path.read_text()
    assert f"let step_height = 0.1 * {dacs['io']['unit_a']:.6g} * ({dacs['io']['fixed']} + best_io)" in text
    assert f"Irefq 0 irefq dc {dacs['iq']['iref_a']:.6g}" in text.splitlines()


# STEP POST

STEP = 0.1 * io_at(11)
T_STEP = 1e-3
STEP_PARAMS = {"f0": F0, "target_db": 13.9794, "f0_window": 0.03, "gain_window_db": 0.5, "trim_steps": 6, "steps": 4,
               "step": STEP, "t_step": T_STEP, "t_settle": T_STEP + 20 * PERIOD, "period": PERIOD}


def second_order(q, periods=22, per_period=400):
    time = np.linspace(0, T_STEP + periods * PERIOD, int(round((T_STEP / PERIOD + periods) * per_period)) + 1)
    after = np.clip(time - T_STEP, 0, None)
    zeta = 1 / (2 * q)
    w0 = 2 * math.pi * F0
    wd = w0 * math.sqrt(1 - zeta**2)
    ringing = np.exp(-zeta * w0 * after) * (np.cos(wd * after) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * after))
    return time, np.where(time >= T_STEP, STEP * (1 - ringing), 0.0)


def hand_decay_ratio(q):
    # ringing peak k is r^k of the step; the last counted is the last of at least 1 %
    r = math.exp(-math.pi / math.sqrt(4 * q**2 - 1))
    last = math.floor(math.log(measure.RINGING_FLOOR) / math.log(r))
    return r ** (last - 1), last


def hand_settle_bound_pct(q, periods=20):
    zeta = 1 / (2 * q)
    return 100 * math.exp(-zeta * 2 * math.pi * periods) / math.sqrt(1 - zeta**2)


def step_files(folder, q=5.0, params=None):
    shutil.copy(TRIM_LINES, folder / "step.data")
    params = params or STEP_PARAMS
    (folder / "step.params").write_text("".join(f"{name} = {value!r}\n" for name, value in params.items()))
    np.savetxt(folder / "step_lp.data", np.column_stack(second_order(q)))


def test_step_post_figures(tmp_path, capsys):
    step_files(tmp_path)
    code, figures, err = run_post("block_step", tmp_path, capsys)
    assert code == 0, err
    assert list(figures) == TRIM_FIGURES + ["settle_pct", "decay_ratio"]
    assert (figures["io_code"], figures["iq_code"], figures["trim_runs"]) == (11, 4, 6)
    assert figures["f0_error_pct"] == pytest.approx(-0.3075, abs=1e-6)
    ratio, last = hand_decay_ratio(5.0)
    assert figures["decay_ratio"] == pytest.approx(ratio, rel=5e-3)
    assert figures["settle_pct"] < 2 * hand_settle_bound_pct(5.0)
    assert f"decay_ratio over {last} ringing peaks" in err
    assert "codes (11, 4) after 4 steps" in err


@pytest.mark.parametrize("q", [2.0, 10.0])
def test_step_post_decay_ratio_at_other_q(tmp_path, capsys, q):
    step_files(tmp_path, q=q)
    code, figures, err = run_post("block_step", tmp_path, capsys)
    assert code == 0, err
    assert figures["decay_ratio"] == pytest.approx(hand_decay_ratio(q)[0], rel=5e-3)


def break_step_files(folder, broken):
    data = folder / "step_lp.data"
    if broken == "missing waveform":
        data.unlink()
    elif broken == "garbled waveform":
        rows = data.read_text().splitlines()
        data.write_text("\n".join(rows[:500] + [rows[500].replace("e", "f", 1)] + rows[501:]) + "\n")
    elif broken == "waveform columns":
        rows = data.read_text().splitlines()
        data.write_text("\n".join(rows[:500] + [rows[500] + " 0"] + rows[501:]) + "\n")
    elif broken == "empty waveform":
        data.write_text("\n")
    elif broken == "step too small":
        table = np.loadtxt(data)
        table[:, 1] *= 0.49
        np.savetxt(data, table)
    elif broken == "missing trim lines":
        (folder / "step.data").unlink()
    elif broken == "trim lines without tag 3":
        lines = (folder / "step.data").read_text().splitlines()
        (folder / "step.data").write_text("\n".join(lines[:-1]) + "\n")
    elif broken == "missing params":
        (folder / "step.params").unlink()


STEP_FAULTS = {
    "missing waveform": "missing file",
    "garbled waveform": "step_lp.data line 501: not a number",
    "waveform columns": "step_lp.data line 501: 3 columns, expected 2",
    "empty waveform": "step_lp.data: no data",
    "step too small": "check the bench's polarity",
    "missing trim lines": "missing file",
    "trim lines without tag 3": "are not 0, 1, any 2, any 4 and 3",
    "missing params": "missing file",
}


@pytest.mark.parametrize("broken", STEP_FAULTS)
def test_step_post_fails_on_bad_files(tmp_path, capsys, broken):
    step_files(tmp_path)
    break_step_files(tmp_path, broken)
    code, figures, err = run_post("block_step", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert err.startswith("block_step: ") and err.count("\n") == 1
    assert STEP_FAULTS[broken] in err


@pytest.mark.parametrize("name", post.REQUIRED["block_step"])
def test_step_post_fails_on_a_missing_param(tmp_path, capsys, name):
    step_files(tmp_path, params={key: value for key, value in STEP_PARAMS.items() if key != name})
    code, figures, err = run_post("block_step", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert err == f"block_step: step.params: missing {name}\n"


@pytest.mark.ngspice
def test_behavioural_step_at_the_trim_search_codes(tmp_path):
    trim_folder = tmp_path / "trim"
    trim_folder.mkdir()
    trim_values = {key: value for key, value in BLOCK.items() if key != "io_unit"}
    trim, _ = simulate(trim_folder, "trim", benches.render_trim(preamble(), **trim_values), "trim")
    step, err = simulate(tmp_path, "step", benches.render_block_step(preamble(), **BLOCK), "block_step")

    assert (tmp_path / "step.data").read_text() == (trim_folder / "trim.data").read_text()
    assert {name: step[name] for name in TRIM_FIGURES} == trim
    io_code, iq_code = int(step["io_code"]), int(step["iq_code"])
    params = post.read_params(tmp_path / "step.params")
    assert params["step"] == pytest.approx(0.1 * io_at(io_code), rel=1e-5)

    q = block_q(DEFAULTS, io_code, iq_code)
    ratio, last = hand_decay_ratio(q)
    assert step["decay_ratio"] < 1
    assert step["decay_ratio"] == pytest.approx(ratio, rel=0.01)
    assert f"decay_ratio over {last} ringing peaks" in err
    assert step["settle_pct"] < 0.01


# AC CODES

@pytest.mark.parametrize("offset, code", [
    (10.5 - 1e-6, 10), (10.5 + 1e-6, 11), (0.5 - 1e-6, 0), (0.5 + 1e-6, 1), (30.5 - 1e-6, 30), (30.5 + 1e-6, 31),
    (-0.5 - 1e-6, 0), (-0.5 + 1e-6, 0), (31.5 - 1e-6, 31), (31.5 + 1e-6, 31), (-20.0, 0), (60.0, 31),
])
def test_sized_code_is_the_nearest_held_to_0_to_31(offset, code):
    assert benches.sized_code(IO_UNIT * (IO_FIXED + offset), IO_UNIT, IO_FIXED) == code


def ac_lines(**changes):
    return benches.render_block_ac(**(BLOCK | SIZED | changes)).splitlines()


def code_levels(lines, name):
    """The code that the deck's five bit sources of one DAC set."""
    levels = {}
    for line in lines:
        found = re.fullmatch(rf"V{name}(\d) {name}\d 0 dc (\S+)", line)
        if found:
            levels[int(found.group(1))] = float(found.group(2))
    assert sorted(levels) == list(range(5)) and set(levels.values()) <= {0.0, 1.8}
    return sum(2**bit for bit, level in levels.items() if level)


@pytest.mark.parametrize("io_sized, iq_sized, io_code, iq_code", [
    (1.822e-9, 3.645e-10, 11, 4),
    (io_at(20.5 - 1e-4), iq_at(7.5 + 1e-4), 20, 8),
    (io_at(-3), iq_at(40), 0, 31),
])
def test_ac_deck_sets_the_codes_nearest_the_sized_currents(io_sized, iq_sized, io_code, iq_code):
    lines = ac_lines(io_sized=io_sized, iq_sized=iq_sized)
    assert (code_levels(lines, "do"), code_levels(lines, "dq")) == (io_code, iq_code)
    assert f'echo "io_code = {io_code}" >> ac.params' in lines
    assert f'echo "iq_code = {iq_code}" >> ac.params' in lines
    assert lines[0].startswith(f"biquad_f2k untrimmed small-signal response from IIN to LP and BP at the sized "
                               f"codes ({io_code}, {iq_code}), at Q = 5 and at Q = 1")

    # Q = Io/IQ, so the predicted Q goes as the codes' Io over the sized Io and their IQ over the sized IQ
    (predicted,) = [line for line in lines if line.startswith('echo "q_predicted = ')]
    expected = 5.18 * (io_at(io_code) / io_sized) / (iq_at(iq_code) / iq_sized)
    assert float(predicted.split()[3].rstrip('"')) == pytest.approx(expected, rel=1e-5)
    (raised,) = [line for line in lines if line.startswith("alter irefq dc = ")]
    assert float(raised.split()[-1]) == pytest.approx(IREFQ * io_at(io_code) / iq_at(iq_code), rel=1e-5)


def test_ac_deck_runs_200_points_a_decade_over_four_decades():
    lines = ac_lines()
    assert ".ac dec 200 20 200000" in lines
    assert [line for line in lines if line.startswith("wrdata")] == ["wrdata ac.data lp bp", "wrdata ac_q1.data lp bp"]
    written = {re.match(r'echo "(\w+) = ', line).group(1) for line in lines if line.endswith("ac.params")}
    assert set(post.REQUIRED["core_ac"]) <= written


@pytest.mark.parametrize("density, passes", [(40, True), (39, False)])
def test_ac_deck_density_just_either_side_of_its_limit(density, passes):
    if passes:
        assert f".ac dec {density} 20 200000" in ac_lines(points_per_decade=density)
    else:
        with pytest.raises(ValueError, match="at least 40 points a decade"):
            ac_lines(points_per_decade=density)


@pytest.mark.parametrize("key", sorted(BLOCK.keys() | SIZED.keys()))
def test_ac_deck_needs_the_sizing_values(key):
    values = BLOCK | SIZED
    del values[key]
    with pytest.raises(ValueError, match=rf"ac: no {key} given"):
        benches.render_block_ac(**values)


def test_build_writes_the_block_ac_deck(built):
    path = build.block_ac_deck("f2k")
    assert path == built / "benches" / "biquad_f2k" / "ac.sp"
    dacs = case_dacs()
    sized = json.loads((CASES / "core_sizing.json").read_text())
    codes = [benches.sized_code(sized[name], dacs[name]["unit_a"], dacs[name]["fixed"]) for name in ("io", "iq")]
    assert codes == [11, 4]
    lines = path.read_text().splitlines()
    assert (code_levels(lines, "do"), code_levels(lines, "dq")) == tuple(codes)
    io, iq = (dacs[name]["unit_a"] * (dacs[name]["fixed"] + code) for name, code in zip(("io", "iq"), codes))
    expected = sized["q_predicted"] * (io / sized["io"]) / (iq / sized["iq"])
    assert f'echo "q_predicted = {expected:.6g}" >> ac.params' in lines


# AC POST

def ac_files(folder, q=4.9, q_one=1.0, f0=2015.0, q_predicted=5.15):
    frequency = np.geomspace(F0 / 100, F0 * 100, 4 * 200 + 1)
    for suffix, value in (("", q), ("_q1", q_one)):
        x = 1j * frequency / f0
        lowpass = responses.transfer("lowpass", 1, value, x, 1.0)
        bandpass = responses.transfer("2p1z", 1, value, x, 1.0)
        columns = [frequency, lowpass.real, lowpass.imag, frequency, bandpass.real, bandpass.imag]
        np.savetxt(folder / f"ac{suffix}.data", np.column_stack(columns))
    (folder / "ac.params").write_text(f"f0 = 2000\nq = 5\nq_predicted = {q_predicted!r}\nfstart = 20\nfstop = 200000\n"
                                      "points_per_decade = 200\nio_code = 11\niq_code = 4\n")


def test_ac_post_figures(tmp_path, capsys):
    ac_files(tmp_path)
    code, figures, err = run_post("block_ac", tmp_path, capsys)
    assert code == 0, err
    assert figures["f0_hz"] == pytest.approx(2015.0, rel=2e-4)
    assert figures["f0_error_pct"] == pytest.approx(0.75, abs=0.02)
    assert figures["q_measured"] == pytest.approx(4.9, rel=1e-3)
    assert figures["q_error_pct"] == pytest.approx(100 * (4.9 / 5.15 - 1), abs=0.1)
    assert figures["q_measured_q1"] == pytest.approx(1.0, rel=1e-3)
    assert figures["f0_hz_q1"] == pytest.approx(2015.0, rel=2e-4)


@pytest.mark.parametrize("broken, says", [("missing q1", "missing file"), ("missing data", "missing file"),
                                          ("missing param", "ac.params: missing q_predicted"),
                                          ("q_predicted", "q_predicted = 0 must be positive")])
def test_ac_post_fails_on_bad_files(tmp_path, capsys, broken, says):
    ac_files(tmp_path)
    params = tmp_path / "ac.params"
    if broken == "missing q1":
        (tmp_path / "ac_q1.data").unlink()
    elif broken == "missing data":
        (tmp_path / "ac.data").unlink()
    elif broken == "missing param":
        params.write_text(params.read_text().replace("q_predicted = 5.15\n", ""))
    else:
        params.write_text(params.read_text().replace("q_predicted = 5.15", "q_predicted = 0"))
    code, figures, err = run_post("block_ac", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert err.startswith("block_ac: ") and says in err


@pytest.mark.ngspice
def test_behavioural_ac_against_the_hand_errors(tmp_path):
    figures, _ = simulate(tmp_path, "ac", benches.render_block_ac(preamble(), **BLOCK, **SIZED), "block_ac")

    # codes 11 and 4 give 0.995675 of the sized Io and 1.00124 of the sized IQ
    f0 = block_f0(DEFAULTS, 11)
    q = block_q(DEFAULTS, 11, 4)
    q_predicted = 5.18 * (io_at(11) / 1.822e-9) / (iq_at(4) / 3.645e-10)
    assert figures["f0_hz"] == pytest.approx(f0, rel=2e-4)
    assert figures["f0_error_pct"] == pytest.approx(100 * (f0 / F0 - 1), abs=0.02)
    assert figures["f0_error_pct"] == pytest.approx(0.7844, abs=0.02)
    assert figures["q_measured"] == pytest.approx(q, rel=1e-3)
    assert figures["q_error_pct"] == pytest.approx(100 * (q / q_predicted - 1), abs=0.1)
    assert figures["q_error_pct"] == pytest.approx(-3.503, abs=0.1)
    # IREFQ raised so that IQ = Io
    assert figures["f0_hz_q1"] == pytest.approx(f0, rel=2e-4)
    assert figures["q_measured_q1"] == pytest.approx(1.0, rel=1e-3)
