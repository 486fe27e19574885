import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kabis import benches, measure, post
from kabis.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
BLOCK = CASES / "biquad_behavioural.spice"
F0 = 2000.0
TARGET_DB = 20 * math.log10(5)
F0_WINDOW = 0.03
GAIN_WINDOW_DB = 0.5
MIDDLE_CODE = 16
SECONDS = 30
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
FIGURES = ["f0_error_pct", "bp_peak_db", "io_code", "iq_code", "untrimmed_f0_hz", "untrimmed_f0_error_pct",
           "trimmable", "trim_runs"]

# BEHAVIOURAL BLOCK
# the DAC units and offsets of the f2k sizing, f0 of 2 kHz at 1.8 nA and Q of 5 at Io/IQ = 5
DEFAULTS = {"bq_iu_o": 4.774e-11, "bq_b_o": 27, "bq_iu_q": 1.3034e-11, "bq_b_q": 24, "bq_io": 1.8e-9,
            "bq_f0": F0, "bq_f0_exponent": 1.0, "bq_ratio": 5.0, "bq_q": 5.0, "bq_q_exponent": 1.0}


def io_at(block, code):
    return block["bq_iu_o"] * (block["bq_b_o"] + code)


def iq_at(block, code):
    return block["bq_iu_q"] * (block["bq_b_q"] + code)


def analytic(block, io_code, iq_code):
    """f0 and the exact 2-pole 1-zero peak in dB of the behavioural block at one code pair."""
    io, iq = io_at(block, io_code), iq_at(block, iq_code)
    f0 = block["bq_f0"] * (io / block["bq_io"]) ** block["bq_f0_exponent"]
    q = block["bq_q"] * (io / iq / block["bq_ratio"]) ** block["bq_q_exponent"]
    return f0, 20 * math.log10(measure.peak_2p1z(q)[1])


def score(f0, peak_db):
    return max(abs(f0 / F0 - 1) / F0_WINDOW, abs(peak_db - TARGET_DB) / GAIN_WINDOW_DB)


def brute_force(block):
    """Best and second-best scores over all 32 x 32 code pairs, with the best pair."""
    scores = sorted((score(*analytic(block, io, iq)), (io, iq)) for io in range(32) for iq in range(32))
    return scores[0][1], scores[0][0], scores[1][0]


def q_for_peak(offset_db):
    return measure.q_from_peak(10 ** ((TARGET_DB + offset_db) / 20))


# BENCH

def render(block):
    values = " ".join(f"{name}={value!r}" for name, value in block.items())
    preamble = [f".include {BLOCK}", ".param vdd=1.8", f".param {values}"]
    neighbours = [(io, iq) for io in (-1, 0, 1) for iq in (-1, 0, 1) if (io, iq) != (0, 0)]
    deck = benches.environment().get_template("trim.sp.j2").render(
        bench="trim", preamble=preamble, cell="biquad_f2k", f0=F0, target_db=TARGET_DB,
        ibias=6.4e-10, irefo=7.6e-10, irefq=2.1e-10, vout=0.9, logic_v=1.8,
        fine_points=41, fine_start=0.85 * F0, fine_stop=1.15 * F0,
        wide_points_per_decade=benches.TRIM_SWEEPS["wide_points_per_decade"], wide_start=F0 / 100, wide_stop=F0 * 100,
        f0_window=F0_WINDOW, gain_window_db=GAIN_WINDOW_DB, middle_code=MIDDLE_CODE,
        f0_exponent=0.99, peak_exponent=1.03, io_fixed=block["bq_b_o"], iq_fixed=block["bq_b_q"],
        trim_steps=6, neighbours=neighbours, nodeset=[])
    return benches.with_cpu_record(deck)


def simulate(folder, changes, clean=True):
    """Runs the trim search on the behavioural block and then the post; the post's exit code, figures and stderr."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    block = DEFAULTS | changes
    (folder / "trim.sp").write_text(render(block))
    environment = {**os.environ, "OMP_NUM_THREADS": "1"}
    run = subprocess.run([ngspice, "-b", "trim.sp"], cwd=folder, env=environment,
                         capture_output=True, text=True, timeout=SECONDS)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    if clean:
        assert not re.search(r"error|failed", log, re.IGNORECASE), log

    environment["SIGNOFF_DIR"] = str(folder)
    environment["PYTHONPATH"] = os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])
    result = subprocess.run([sys.executable, "-m", "kabis.post", "trim"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=SECONDS)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed post line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, result.stderr


def search_lines(folder):
    return [line.split() for line in (folder / "trim.data").read_text().splitlines() if line.strip()]


def steps_taken(folder):
    return post.read_params(folder / "trim.params")["steps"]


# KNOWN F0 AND Q
# f0 of 1900 Hz at 1.8 nA and Q of 4.6 put the target between two IQ codes, 0.157 dB above one and 0.146 dB
# below the next
KNOWN = {"sized": {}, "between codes": {"bq_f0": 1900.0, "bq_q": 4.6}}


@pytest.mark.ngspice
@pytest.mark.parametrize("case", KNOWN)
def test_final_codes_against_the_analytic_response(tmp_path, case):
    code, figures, err = simulate(tmp_path, KNOWN[case])
    assert code == 0, err
    assert list(figures) == FIGURES

    f0, peak = analytic(DEFAULTS | KNOWN[case], int(figures["io_code"]), int(figures["iq_code"]))
    assert F0 * (1 + figures["f0_error_pct"] / 100) == pytest.approx(f0, rel=1e-3)
    assert figures["bp_peak_db"] == pytest.approx(peak, abs=0.02)
    assert figures["trimmable"] == 1

    lines = search_lines(tmp_path)
    assert figures["trim_runs"] == len(lines) - 1
    assert figures["untrimmed_f0_hz"] == pytest.approx(float(lines[0][3]), rel=1e-6)


@pytest.mark.ngspice
@pytest.mark.parametrize("case", [
    "sized",
    "between codes",
])
def test_search_ends_on_the_best_codes(tmp_path, case):
    best, _, _ = brute_force(DEFAULTS | KNOWN[case])
    code, figures, err = simulate(tmp_path, KNOWN[case])
    assert code == 0, err
    assert (int(figures["io_code"]), int(figures["iq_code"])) == best


@pytest.mark.ngspice
def test_untrimmed_f0_against_the_analytic_f0(tmp_path):
    code, figures, err = simulate(tmp_path, {})
    assert code == 0, err
    f0, _ = analytic(DEFAULTS, MIDDLE_CODE, MIDDLE_CODE)
    assert figures["untrimmed_f0_hz"] == pytest.approx(f0, rel=1e-3)


# WINDOW EDGES
# The f0 cases put the f0 of Io code 0 (or 31) just past the window, so no code reaches it, and hold the
# peak on its target at IQ code 16. The peak cases take Io steps of about 5 %, wider than the f0 window, so
# that the search cannot trade f0 for the peak, and put the peak of IQ code 31 (or 0) just past the window.

def f0_edge(ratio):
    io_code = 0 if ratio > 1 else 31
    return {"bq_io": io_at(DEFAULTS, io_code), "bq_f0": F0 * ratio,
            "bq_ratio": io_at(DEFAULTS, io_code) / iq_at(DEFAULTS, MIDDLE_CODE), "bq_q": q_for_peak(0)}


def peak_edge(offset_db):
    coarse = DEFAULTS | {"bq_b_o": 5, "bq_iu_o": DEFAULTS["bq_io"] / 21}
    iq_code = 31 if offset_db > 0 else 0
    return {"bq_b_o": 5, "bq_iu_o": coarse["bq_iu_o"], "bq_io": io_at(coarse, MIDDLE_CODE), "bq_f0": F0,
            "bq_ratio": io_at(coarse, MIDDLE_CODE) / iq_at(coarse, iq_code), "bq_q": q_for_peak(offset_db)}


@pytest.mark.ngspice
@pytest.mark.parametrize("error_pct", [3.05, 2.95, -2.95, -3.05])
def test_f0_either_side_of_its_window(tmp_path, error_pct):
    code, figures, err = simulate(tmp_path, f0_edge(1 + error_pct / 100))
    assert code == 0, err
    assert figures["io_code"] == (0 if error_pct > 0 else 31)
    assert figures["f0_error_pct"] == pytest.approx(error_pct, abs=0.01)
    assert abs(figures["bp_peak_db"] - TARGET_DB) <= GAIN_WINDOW_DB
    inside = abs(error_pct) < 100 * F0_WINDOW
    assert (abs(figures["f0_error_pct"]) < 100 * F0_WINDOW) == inside
    assert figures["trimmable"] == float(inside)


@pytest.mark.ngspice
@pytest.mark.parametrize("offset_db", [0.51, 0.49, -0.49, -0.51])
def test_peak_either_side_of_its_window(tmp_path, offset_db):
    code, figures, err = simulate(tmp_path, peak_edge(offset_db))
    assert code == 0, err
    assert (figures["io_code"], figures["iq_code"]) == (MIDDLE_CODE, 31 if offset_db > 0 else 0)
    assert figures["f0_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["bp_peak_db"] - TARGET_DB == pytest.approx(offset_db, abs=0.005)
    inside = abs(offset_db) < GAIN_WINDOW_DB
    assert (abs(figures["bp_peak_db"] - TARGET_DB) < GAIN_WINDOW_DB) == inside
    assert figures["trimmable"] == float(inside)


# SEARCH PAST THE FIRST NEIGHBOUR

@pytest.mark.ngspice
def test_search_steps_on_to_the_best_codes(tmp_path):
    # f0 goes as Io^1.5 and Q as (Io/IQ)^1.5 against the model's 0.99 and 1.03, with f0 at 2400 Hz at the
    # middle codes
    changes = {"bq_f0_exponent": 1.5, "bq_q_exponent": 1.5,
               "bq_f0": 2400.0 * (DEFAULTS["bq_io"] / io_at(DEFAULTS, MIDDLE_CODE)) ** 1.5}
    block = DEFAULTS | changes
    best, best_score, runner_up = brute_force(block)
    assert best_score < 0.5 < runner_up

    code, figures, err = simulate(tmp_path, changes)
    assert code == 0, err
    predicted = [int(value) for value in search_lines(tmp_path)[1][1:3]]
    assert max(abs(predicted[0] - best[0]), abs(predicted[1] - best[1])) >= 2
    assert (int(figures["io_code"]), int(figures["iq_code"])) == best
    assert steps_taken(tmp_path) >= 2
    assert figures["trimmable"] == 1


# PREDICTED CODES AT THE MIDDLE PAIR
# The untrimmed run uses the wide sweep and is not among the pairs that the search has simulated, so the
# predicted pair is simulated again with the fine sweep and keeps its line even when it is the middle pair.

@pytest.mark.ngspice
def test_predicted_codes_at_the_middle_pair(tmp_path):
    changes = {"bq_io": io_at(DEFAULTS, MIDDLE_CODE), "bq_q": q_for_peak(0),
               "bq_ratio": io_at(DEFAULTS, MIDDLE_CODE) / iq_at(DEFAULTS, MIDDLE_CODE)}
    assert brute_force(DEFAULTS | changes)[0] == (MIDDLE_CODE, MIDDLE_CODE)
    code, figures, err = simulate(tmp_path, changes)
    assert code == 0, err

    lines = search_lines(tmp_path)
    assert [line[:3] for line in lines] == [["0", "16", "16"], ["1", "16", "16"], ["3", "16", "16"]]
    assert float(lines[1][3]) == pytest.approx(float(lines[0][3]), rel=1e-3)
    assert (figures["io_code"], figures["iq_code"], figures["trim_runs"], figures["trimmable"]) == (16, 16, 2, 1)
    assert steps_taken(tmp_path) == 0
    assert figures["f0_error_pct"] == pytest.approx(0, abs=0.01)


# NO CROSSING

@pytest.mark.ngspice
def test_f0_above_every_sweep_fails(tmp_path):
    code, figures, err = simulate(tmp_path, {"bq_f0": 1e6, "bq_f0_exponent": 0.0}, clean=False)
    assert code == 1 and figures == {}
    assert err.count("\n") == 1 and "does not cross -90 deg" in err
    assert all(float(line[3]) == 0 for line in search_lines(tmp_path))


# POST ON WRITTEN FILES

def run_folder(tmp_path):
    for path in (CASES / "good").iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def run_post(folder, capsys):
    code = post.main(["trim", "--dir", str(folder)])
    out, err = capsys.readouterr()
    figures = {}
    for line in out.splitlines():
        match = FIGURE.match(line)
        assert match, f"unparsed post line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return code, figures, err


def test_post_prints_the_figures(tmp_path, capsys):
    code, figures, err = run_post(run_folder(tmp_path), capsys)
    assert code == 0, err
    assert figures == {"f0_error_pct": pytest.approx(-0.3075, abs=1e-6), "bp_peak_db": 14.0713, "io_code": 11,
                       "iq_code": 4, "untrimmed_f0_hz": 2405.33,
                       "untrimmed_f0_error_pct": pytest.approx(20.2665, abs=1e-6), "trimmable": 1, "trim_runs": 6}
    assert err.count("\n") == 1 and "after 4 steps" in err


def test_post_leaves_out_an_untrimmed_f0_not_found(tmp_path, capsys):
    folder = run_folder(tmp_path)
    data = folder / "trim.data"
    data.write_text(data.read_text().replace("0 16 16 2405.33", "0 16 16 0"))
    code, figures, err = run_post(folder, capsys)
    assert code == 0, err
    assert "untrimmed_f0_hz" not in figures and "untrimmed_f0_error_pct" not in figures
    assert figures["f0_error_pct"] == pytest.approx(-0.3075, abs=1e-6)
    assert "untrimmed_f0_hz and untrimmed_f0_error_pct not measured" in err


@pytest.mark.parametrize("f0_hz, peak_db, inside", [
    (2059.8, TARGET_DB, 1.0), (2060.2, TARGET_DB, 0.0), (1940.2, TARGET_DB, 1.0), (1939.8, TARGET_DB, 0.0),
    (F0, TARGET_DB + 0.499, 1.0), (F0, TARGET_DB + 0.501, 0.0), (F0, TARGET_DB - 0.499, 1.0),
    (F0, TARGET_DB - 0.501, 0.0), (2060.2, TARGET_DB - 0.501, 0.0),
])
def test_inside_both_windows(f0_hz, peak_db, inside):
    assert measure.trim_inside(f0_hz, peak_db, F0, TARGET_DB, F0_WINDOW, GAIN_WINDOW_DB) == inside


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def break_files(folder, broken):
    data, params = folder / "trim.data", folder / "trim.params"
    lines = data.read_text().splitlines()
    if broken == "missing data":
        data.unlink()
    elif broken == "missing params":
        params.unlink()
    elif broken == "empty data":
        data.write_text("\n")
    elif broken == "letters":
        rewrite(data, "1915.68", "1915,68")
    elif broken == "short line":
        rewrite(data, "2 10 2 1915.67 14.6686 1.40542", "2 10 2 1915.67 14.6686")
    elif broken == "nan":
        rewrite(data, "14.5272", "nan")
    elif broken == "garbled params":
        rewrite(params, "steps = 4", "steps 4")
    elif broken == "missing steps":
        rewrite(params, "steps = 4\n", "")
    elif broken == "infinite f0 window":
        rewrite(params, "f0_window = 0.03", "f0_window = inf")
    elif broken == "no tag 0":
        data.write_text("\n".join(lines[2:]) + "\n")
    elif broken == "no tag 1":
        data.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    elif broken == "no tag 3":
        data.write_text("\n".join(lines[:-1]) + "\n")
    elif broken == "two tag 3":
        data.write_text("\n".join(lines + lines[-1:]) + "\n")
    elif broken == "tag 4 before a tag 2":
        rewrite(data, "2 10 1", "4 10 1")
    elif broken == "tag 5":
        rewrite(data, "2 10 1", "5 10 1")
    elif broken == "tag off a whole number":
        rewrite(data, "2 10 1", "2.5 10 1")
    elif broken == "final repeats nothing":
        rewrite(data, "3 11 4 1993.85", "3 11 4 1993.86")
    elif broken == "final codes repeat nothing":
        rewrite(data, "3 11 4", "3 11 5")
    elif broken == "io code 32":
        rewrite(data, "1 9 0", "1 32 0")
    elif broken == "iq code -1":
        rewrite(data, "1 9 0", "1 9 -1")
    elif broken == "code off a whole number":
        rewrite(data, "1 9 0", "1 9.5 0")
    elif broken == "final f0 zero":
        rewrite(data, "11 4 1993.85", "11 4 0")
    elif broken == "negative f0":
        rewrite(data, "1838.54", "-1838.54")
    elif broken == "step runs more than trim steps":
        rewrite(params, "trim_steps = 6", "trim_steps = 3")


FAULTS = {
    "missing data": "missing file",
    "missing params": "missing file",
    "empty data": "no data",
    "letters": "not a number",
    "short line": "5 columns, expected 6",
    "nan": "not finite",
    "garbled params": "not 'name = value'",
    "missing steps": "missing steps",
    "infinite f0 window": "not finite",
    "no tag 0": "not 0, 1, any 2, any 4 and 3",
    "no tag 1": "tags 0 2 2 2 2 3 are not 0, 1, any 2, any 4 and 3",
    "no tag 3": "not 0, 1, any 2, any 4 and 3",
    "two tag 3": "not 0, 1, any 2, any 4 and 3",
    "tag 4 before a tag 2": "not 0, 1, any 2, any 4 and 3",
    "tag 5": "tag 5 is not",
    "tag off a whole number": "tag 2.5 is not",
    "final repeats nothing": "repeat no simulated run",
    "final codes repeat nothing": "repeat no simulated run",
    "io code 32": "Io code 32 is not a whole number in 0..31",
    "iq code -1": "IQ code -1 is not",
    "code off a whole number": "Io code 9.5 is not",
    "final f0 zero": "does not cross -90 deg",
    "negative f0": "negative",
    "step runs more than trim steps": "4 step runs and 0 check runs, of 3 and 12 at most",
}


@pytest.mark.parametrize("broken", FAULTS)
def test_post_fails_on_bad_files(tmp_path, capsys, broken):
    folder = run_folder(tmp_path)
    break_files(folder, broken)
    code, figures, err = run_post(folder, capsys)
    assert code == 1 and figures == {}
    assert err.count("\n") == 1 and err.startswith("trim: ")
    assert FAULTS[broken] in err


def test_command_fails_in_the_run_folder(tmp_path):
    folder = run_folder(tmp_path)
    break_files(folder, "no tag 3")
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    environment.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, "-m", "kabis.post", "trim"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=SECONDS)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.count("\n") == 1 and result.stderr.startswith("trim: ")
