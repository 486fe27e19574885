import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kabis import measure, post
from kabis.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dac"
IU = 47e-12
B = 27
HALF_STEP_LIMIT = 1.9


def staircase(unit=IU, fixed=B):
    codes = np.arange(32, dtype=float)
    return codes, unit * (fixed + codes)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, sign, value = line.partition(" = ")
        assert sign, line
        values[name] = float(value)
    return values


# IDEAL STAIRCASE

@pytest.mark.parametrize("fixed", [1, 27])
def test_ideal_staircase(fixed):
    codes, output = staircase(fixed=fixed)
    assert measure.dac_code_error_pct(codes, output, IU, fixed)[0] == pytest.approx(0, abs=1e-9)
    assert measure.dac_half_step_pct(codes, output, IU, fixed) == (pytest.approx(50 / fixed, rel=1e-12), 0)
    assert measure.dac_monotonic(codes, output, IU, fixed) == (1.0, None)


def test_hand_check_of_half_step():
    # 50/27 = 1.85185 %
    codes, output = staircase(47e-12, 27)
    half, code = measure.dac_half_step_pct(codes, output, 47e-12, 27)
    assert code == 0 and round(half, 2) == 1.85
    assert abs(half - 1.8518518518518519) < 1e-9


def test_codes_in_any_order():
    codes, output = staircase()
    order = np.arange(32)[::-1]
    assert measure.dac_monotonic(codes[order], output[order], IU, B) == (1.0, None)


# MONOTONIC

@pytest.mark.parametrize("code", [15, 30])
@pytest.mark.parametrize("pair", ["swapped", "equal", "in order"])
def test_monotonic_fails_at_a_falling_or_flat_step(code, pair):
    codes, output = staircase()
    low, high = output[code], output[code + 1]
    if pair == "swapped":
        output[code], output[code + 1] = high, low
    elif pair == "equal":
        output[code + 1] = low
    expected = (1.0, None) if pair == "in order" else (0.0, code)
    assert measure.dac_monotonic(codes, output, IU, B) == expected


def test_monotonic_names_the_first_failing_code():
    codes, output = staircase()
    output[16] = output[15]
    output[31] = output[29]
    assert measure.dac_monotonic(codes, output, IU, B) == (0.0, 15)


# HALF STEP

@pytest.mark.parametrize("target, over", [(1.95, True), (1.85, False)])
def test_half_step_either_side_of_a_limit(target, over):
    fixed = 30
    codes, output = staircase(fixed=fixed)
    output[21] = output[20] * (1 + 2 * target / 100)
    half, code = measure.dac_half_step_pct(codes, output, IU, fixed)
    assert half == pytest.approx(target, rel=1e-9) and code == 20
    assert (half > HALF_STEP_LIMIT) == over


# CODE ERROR

@pytest.mark.parametrize("first, second", [(0, 31), (15, 16), (31, 0)])
@pytest.mark.parametrize("errors", [(1.1, -0.9), (-0.9, 1.1), (-1.1, 0.9), (0.9, -1.1)])
def test_code_error_keeps_the_sign_of_the_larger(first, second, errors):
    codes, output = staircase()
    output[first] *= 1 + errors[0] / 100
    output[second] *= 1 + errors[1] / 100
    worst = max(errors, key=abs)
    error, code = measure.dac_code_error_pct(codes, output, IU, B)
    assert error == pytest.approx(worst, rel=1e-9)
    assert code == (first if worst == errors[0] else second)


def test_code_error_ignores_unchecked_codes():
    codes, output = staircase()
    output[7] *= 1.05
    assert measure.dac_code_error_pct(codes, output, IU, B)[0] == pytest.approx(0, abs=1e-9)


# SUPPLY

def test_idd_is_read_at_code_31():
    codes = np.arange(32, dtype=float)
    supply = 1e-7 + 1e-9 * codes
    assert measure.dac_idd_ua(codes[::-1], supply[::-1]) == pytest.approx(0.131, rel=1e-12)


# FAULTS

def faulty(broken):
    codes, output = staircase()
    unit, fixed = IU, B
    if broken == "missing code":
        codes, output = np.delete(codes, 9), np.delete(output, 9)
    elif broken == "repeated code":
        codes[10] = 9
    elif broken == "extra repeated code":
        codes, output = np.append(codes, 9.0), np.append(output, output[9])
    elif broken == "code off a whole number":
        codes[9] += 2e-6
    elif broken == "code outside":
        codes[31] = 32
    elif broken == "nan current":
        output[4] = np.nan
    elif broken == "zero current":
        output[4] = 0
    elif broken == "negative currents":
        output = -output
    elif broken == "length mismatch":
        output = output[:-1]
    elif broken == "empty":
        codes, output = np.array([]), np.array([])
    elif broken == "b zero":
        fixed = 0
    elif broken == "b fraction":
        fixed = 27.5
    elif broken == "b negative":
        fixed = -27
    elif broken == "iu zero":
        unit = 0
    elif broken == "iu nan":
        unit = np.nan
    return codes, output, unit, fixed


FAULTS = {
    "missing code": "missing 9",
    "repeated code": "repeated 9",
    "extra repeated code": "repeated 9",
    "code off a whole number": "not a whole number",
    "code outside": "outside",
    "nan current": "not a finite",
    "zero current": "not positive",
    "negative currents": "not positive",
    "length mismatch": "unequal length",
    "empty": "empty",
    "b zero": "b must be",
    "b fraction": "b must be",
    "b negative": "b must be",
    "iu zero": "iu must be",
    "iu nan": "iu must be",
}


@pytest.mark.parametrize("broken", FAULTS)
@pytest.mark.parametrize("function", [measure.dac_code_error_pct, measure.dac_half_step_pct, measure.dac_monotonic])
def test_faults_raise(function, broken):
    with pytest.raises(MeasureError, match=FAULTS[broken]):
        function(*faulty(broken))


def test_code_just_inside_tolerance_is_taken():
    codes, output = staircase()
    codes[9] += 5e-7
    assert measure.dac_monotonic(codes, output, IU, B) == (1.0, None)


@pytest.mark.parametrize("broken", ["missing code", "nan current", "negative currents", "length mismatch"])
def test_idd_faults_raise(broken):
    codes, supply, _, _ = faulty(broken)
    with pytest.raises(MeasureError):
        measure.dac_idd_ua(codes, supply)


# POST

def run_folder(tmp_path, case="good"):
    for path in (CASES / case).iterdir():
        shutil.copy(path, tmp_path)
    return tmp_path


def test_post_prints_the_figures(tmp_path, capsys):
    code = post.main(["dac", "--dir", str(run_folder(tmp_path))])
    out, err = capsys.readouterr()
    assert code == 0, err
    values = figures(out)
    assert list(values) == ["code_error_pct", "half_step_pct", "monotonic", "idd_ua"]
    assert values["code_error_pct"] == pytest.approx(0.130058, abs=1e-5)
    assert values["monotonic"] == 1.0
    assert err.count("\n") == 1 and "code 15" in err


def break_files(folder, broken):
    data, params = folder / "dac.data", folder / "dac.params"
    lines = data.read_text().splitlines()
    if broken == "repeated code":
        lines[10] = lines[10].replace("1.00000000e+01", "9.00000000e+00")
        data.write_text("\n".join(lines) + "\n")
    elif broken == "scale mismatch":
        fields = lines[10].split()
        fields[2] = "9"
        lines[10] = " ".join(fields)
        data.write_text("\n".join(lines) + "\n")
    elif broken == "short line":
        lines[10] = " ".join(lines[10].split()[:3])
        data.write_text("\n".join(lines) + "\n")
    elif broken == "empty data":
        data.write_text("")
    elif broken == "missing data":
        data.unlink()
    elif broken == "missing params":
        params.unlink()
    elif broken in ("missing iu", "missing b", "missing codes"):
        name = broken.split()[1]
        params.write_text("".join(line + "\n" for line in params.read_text().splitlines()
                                  if not line.startswith(name + " ")))
    elif broken == "codes not 32":
        params.write_text(params.read_text().replace("codes = 32", "codes = 31"))
    elif broken == "b fraction":
        params.write_text(params.read_text().replace("b = 27", "b = 27.5"))
    elif broken == "garbled params":
        params.write_text(params.read_text() + "iu 4.7e-11\n")


FILE_FAULTS = ["repeated code", "scale mismatch", "short line", "empty data", "missing data", "missing params",
               "missing iu", "missing b", "missing codes", "codes not 32", "b fraction", "garbled params"]


@pytest.mark.parametrize("broken", FILE_FAULTS)
def test_post_fails_on_bad_files(tmp_path, capsys, broken):
    folder = run_folder(tmp_path)
    break_files(folder, broken)
    code = post.main(["dac", "--dir", str(folder)])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert err.count("\n") == 1


def run_command(folder):
    environment = {**os.environ, "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")])}
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "kabis.post", "dac"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_command_passes_in_the_run_folder(tmp_path):
    result = run_command(run_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["half_step_pct"] == pytest.approx(1.93912, abs=1e-5)


@pytest.mark.parametrize("case, broken", [("garbled", None), ("missing_code", None), ("good", "repeated code"),
                                          ("good", "missing params"), ("good", "missing b")])
def test_command_fails_in_the_run_folder(tmp_path, case, broken):
    folder = run_folder(tmp_path, case)
    break_files(folder, broken)
    result = run_command(folder)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.count("\n") == 1 and result.stderr.startswith("dac: ")
