import csv
import os
import shutil
from pathlib import Path

import pytest

from kabis import build, cli, trim

CASES = Path(__file__).parent / "cases" / "trim_cli"
HEADERS = Path(__file__).parent / "fixtures" / "signoff_headers"
NETLISTS = ("splitter_f2k.spice", "core_f2k.spice", "dac_f2k_io.spice", "dac_f2k_iq.spice", "biquad_f2k.spice")
GOOD = """
0 16 16 1873.2 12.91 2.1
1 19 14 1996.8 13.7 0.56
2 19 13 2001.5 14.05 0.25
2 20 13 2040.1 14.2 1.3
3 19 13 2001.5 14.05 0.25
"""


# BUILD AND KIT
def fake_kit(folder):
    """Empty files in place of the kit's model files, enough for the checks that come before any run."""
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("")
    for corner in trim.CORNERS.values():
        for path in trim.model_files(corner, str(folder)):
            Path(path).parent.mkdir(parents=True, exist_ok=True)
            Path(path).write_text("")
    return folder


def stand_in_build(folder, deck=None):
    """A build folder with the stand-in netlists and trim deck."""
    cells = folder / "f2k"
    cells.mkdir(parents=True)
    for name in NETLISTS:
        shutil.copy(CASES / name, cells / name)
    benches = folder / "benches" / "biquad_f2k"
    benches.mkdir(parents=True)
    (benches / "trim.sp").write_text(deck if deck is not None else (CASES / "trim.sp").read_text())
    return folder


@pytest.fixture
def built(tmp_path, monkeypatch):
    monkeypatch.setattr(build, "BUILD", stand_in_build(tmp_path / "build"))
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path / "kit")))
    return tmp_path / "build"


def trimmed(io_code=16, iq_code=16, f0_hz=2000.0, peak_db=13.98, score=0.2, untrimmed_f0_hz=1900.0):
    return trim.Trimmed(io_code, iq_code, f0_hz, peak_db, score, untrimmed_f0_hz)


@pytest.fixture
def fake_runs(monkeypatch):
    """Replaces the ngspice runner; a test fills outcomes with (corner, sample): Trimmed or an exception."""
    outcomes, called = {}, []

    def run_sample(run, bench, folder, processes):
        called.append(run)
        outcome = outcomes.get((run.corner.name, run.sample), trimmed())
        if isinstance(outcome, Exception):
            raise outcome
        return trim.Result(run, outcome, 1.25)

    monkeypatch.setattr(trim, "run_sample", run_sample)
    return outcomes, called


def table_rows(folder):
    with open(folder / "f2k" / "trim.csv", newline="") as stream:
        return list(csv.DictReader(stream))


# ARGUMENTS
@pytest.mark.parametrize("arguments, says", [
    (["--corners", "tt,nokit"], "--corners: unknown corner 'nokit'; the corners are tt, ss, ff"),
    (["--corners", "tt,tt"], "--corners: tt given twice"),
    (["--mc", "0"], "--mc: 0 must be 1 or more"),
    (["--mc", "-3"], "--mc: -3 must be 1 or more"),
    (["--mc", "2.5"], "--mc: '2.5' is not a whole number"),
    (["--seed", "1.5"], "--seed: '1.5' is not a whole number"),
    (["--seed", "eleven"], "--seed: 'eleven' is not a whole number"),
    (["--seed", "0"], "--seed: 0 must be 1 or more"),
    (["--workers", "0"], "--workers: 0 must be 1 or more"),
    (["--channel", "nokit"], "no channel file"),
])
def test_bad_arguments_fail_in_one_line_before_any_run(built, fake_runs, capsys, arguments, says):
    given = {"--mc": "2", "--seed": "1", "--corners": "tt,ss,ff"}
    given.update(zip(arguments[::2], arguments[1::2]))
    assert cli.main(["trim", *(word for pair in given.items() for word in pair)]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and error[0].startswith("kabis: ") and says in error[0]
    assert fake_runs[1] == []
    assert not (built / "f2k" / "trim.csv").exists()


def test_arguments_at_their_least_pass(built, fake_runs, capsys):
    assert cli.main(["trim", "--mc", "1", "--seed", "1", "--corners", "ff", "--workers", "1"]) == 0
    assert [(run.corner.name, run.sample, run.seed) for run in fake_runs[1]] == [("ff", 1, 1)]


def test_missing_deck_names_the_benches_step(built, fake_runs, capsys):
    (built / "benches" / "biquad_f2k" / "trim.sp").unlink()
    assert cli.main(["trim", "--mc", "2", "--seed", "1", "--corners", "tt"]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1
    assert error[0].startswith("kabis: ") and "trim.sp is missing; run kabis benches --channel f2k first" in error[0]
    assert fake_runs[1] == [] and not (built / "f2k" / "trim.csv").exists()


@pytest.mark.parametrize("name, step", [
    ("splitter_f2k.spice", "netlist"), ("core_f2k.spice", "core"), ("dac_f2k_io.spice", "dac"),
    ("dac_f2k_iq.spice", "dac"), ("biquad_f2k.spice", "dac"),
])
def test_missing_netlist_names_its_step(built, fake_runs, capsys, name, step):
    (built / "f2k" / name).unlink()
    assert cli.main(["trim", "--mc", "2", "--seed", "1", "--corners", "tt"]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1
    assert error[0].startswith("kabis: ") and f"{name} is missing; run kabis {step} --channel f2k first" in error[0]
    assert fake_runs[1] == [] and not (built / "f2k" / "trim.csv").exists()


def test_missing_kit_model_file_fails(built, fake_runs, capsys, tmp_path):
    Path(trim.model_files(trim.CORNERS["ss"], str(tmp_path / "kit"))[0]).unlink()
    assert cli.main(["trim", "--mc", "2", "--seed", "1", "--corners", "tt,ss"]) == 2
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and "parameters_fet_ss.spice for corner ss" in error[0]
    assert fake_runs[1] == []


@pytest.mark.parametrize("cpus, workers", [(8, 4), (3, 1), (2, 1), (1, 1), (None, 1)])
def test_workers_default_to_half_the_cpus(monkeypatch, cpus, workers):
    monkeypatch.setattr(trim.os, "cpu_count", lambda: cpus)
    assert trim.default_workers() == workers


def test_sample_i_uses_seed_plus_i_less_one():
    runs = trim.plan([trim.CORNERS["ss"], trim.CORNERS["tt"]], 3, 11)
    assert [(run.corner.name, run.sample, run.seed) for run in runs] == [
        ("ss", 1, 11), ("ss", 2, 12), ("ss", 3, 13), ("tt", 1, 11), ("tt", 2, 12), ("tt", 3, 13)]
    assert runs[1].folder == "ss_sample_2" and runs[1].name == "ss/2"


# HEADER
def signoff_lines(name):
    """The sign-off's header and closing lines from a fixture, below its line naming the source."""
    lines = (HEADERS / f"{name}.sp").read_text().splitlines()[1:]
    end = lines.index(".include cells.spice") + 1
    return "\n".join(lines[:end]) + "\n", "\n".join(lines[end:]) + "\n"


@pytest.mark.parametrize("corner, seed, fixture", [
    ("tt", 1, "tt_sample_1"), ("ss", 7, "ss_hot_sample_7"), ("ff", 3, "ff_cold_sample_3"),
])
def test_header_is_the_signoffs(corner, seed, fixture):
    head, closing = signoff_lines(fixture)
    assert trim.header(trim.CORNERS[corner], seed, "$PDK_ROOT") == head
    assert trim.trailer() == closing


def test_header_carries_its_own_seed_and_corner():
    text = trim.header(trim.CORNERS["ff"], 123, "/kit")
    assert ".option seed=123 reltol=1e-4" in text.splitlines()
    assert ".temp 0" in text.splitlines()
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[0] == "/kit/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice"
    assert includes[-1] == "cells.spice" and len(includes) == 14


def test_spiceinit_is_the_signoffs():
    lines = (HEADERS / "spiceinit").read_text().splitlines()[1:]
    assert trim.SPICEINIT == "\n".join(lines) + "\n"


def test_deck_body_drops_the_title_and_end():
    assert trim.deck_body("title line\nR1 a 0 1\n.control\n.endc\n\n.end\n\n") == "R1 a 0 1\n.control\n.endc\n"
    assert trim.deck_body("title line\nR1 a 0 1\n") == "R1 a 0 1\n"


# TRIM DATA
def test_parse_reads_the_last_line_and_the_untrimmed_f0():
    assert trim.parse_trim_data(GOOD) == trim.Trimmed(19, 13, 2001.5, 14.05, 0.25, 1873.2)


def test_parse_takes_codes_at_both_ends_of_the_range():
    assert trim.parse_trim_data("0 16 16 0 9.1 1000\n3 0 31 1999 13.9 0.1\n").io_code == 0
    assert trim.parse_trim_data("0 16 16 0 9.1 1000\n3 31 0 1999 13.9 0.1\n").iq_code == 0


@pytest.mark.parametrize("text, says", [
    ("", "no lines"),
    ("\n\n", "no lines"),
    (GOOD.replace("3 19 13 2001.5 14.05 0.25\n", ""), "the last line is not the trimmed codes (tag 3)"),
    (GOOD.replace("0 16 16 1873.2 12.91 2.1\n", ""), "the first line is not the untrimmed run (tag 0)"),
    (GOOD + "3 19 13 2001.5 14.05 0.25\n", "more than one line of trimmed codes"),
    (GOOD.replace("3 19 13 2001.5 14.05 0.25", "3 32 13 2001.5 14.05 0.25"), "Io code 32 is not a code from 0 to 31"),
    (GOOD.replace("3 19 13 2001.5 14.05 0.25", "3 19 -1 2001.5 14.05 0.25"), "IQ code -1 is not a code from 0 to 31"),
    (GOOD.replace("3 19 13 2001.5 14.05 0.25", "3 19.5 13 2001.5 14.05 0.25"), "Io code 19.5 is not a code"),
    (GOOD.replace("3 19 13 2001.5 14.05 0.25", "3 19 13 2001.5 14.05"), "has 5 fields, not 6"),
    (GOOD.replace("3 19 13 2001.5 14.05 0.25", "3 19 13 2001.5 14.05 0.25 7"), "has 7 fields, not 6"),
    (GOOD.replace("3 19 13 2001.5 14.05 0.25", "3 19 13 $&best_f0 14.05 0.25"), "is not six numbers"),
    (GOOD.replace("3 19 13 2001.5 14.05 0.25", "3 19 13 2001.5 nan 0.25"), "not finite"),
    (GOOD.replace("3 19 13 2001.5 14.05 0.25", "3 19 13 -2001.5 14.05 0.25"), "f0 -2001.5 Hz is negative"),
    (GOOD.replace("3 19 13 2001.5 14.05 0.25", "3 19 13 2001.5 14.05 -0.25"), "score -0.25 is negative"),
    (GOOD.replace("2 19 13 2001.5", "5 19 13 2001.5"), "tag 5 is not 0, 1, 2, 3 or 4"),
    (GOOD.replace("1 19 14", "1 40 14"), "line 3: Io code 40"),
])
def test_parse_of_a_garbled_or_short_file_fails(text, says):
    with pytest.raises(trim.TrimError) as error:
        trim.parse_trim_data(text, "trim.data")
    assert says in str(error.value)


def test_missing_trim_data_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="trim.data is missing"):
        trim.read_trim_data(tmp_path / "trim.data")


@pytest.mark.parametrize("f0_hz, score, trimmable", [
    (2000.0, 1.0, True), (2000.0, 1.0001, False), (2000.0, 0.0, True), (0.0, 0.5, False), (0.0, 1000.0, False),
])
def test_trimmable_means_a_crossing_and_a_score_of_at_most_one(f0_hz, score, trimmable):
    assert trimmed(f0_hz=f0_hz, score=score).trimmable is trimmable


def test_log_errors_pass_only_the_expected_failed_measure():
    log = ("Error: measure  f0_found  when(WHEN) : out of interval\n meas ac f0_found when lp_re=0 cross=1 failed!\n"
           "Error: measure  peak  when(WHEN) : out of interval\nError: RHS \"v(nosuch)\" invalid\nNote: done\n")
    assert trim.log_errors(log) == ["Error: measure  peak  when(WHEN) : out of interval", 'Error: RHS "v(nosuch)" invalid']


# TABLE AND SUMMARY
def test_table_and_summary_from_fake_runs(built, fake_runs, capsys):
    outcomes = fake_runs[0]
    outcomes[("tt", 1)] = trimmed(io_code=12, iq_code=20, f0_hz=2050.0, peak_db=14.3)
    outcomes[("tt", 2)] = trimmed(io_code=21, iq_code=9, f0_hz=1942.0, peak_db=13.6)
    outcomes[("ss", 1)] = trimmed(io_code=30, iq_code=28, f0_hz=1960.0, peak_db=13.5, untrimmed_f0_hz=1540.0)
    outcomes[("ss", 2)] = trimmed(io_code=29, iq_code=31, f0_hz=2044.0, peak_db=14.45, untrimmed_f0_hz=1530.0)
    assert cli.main(["trim", "--mc", "2", "--seed", "11", "--corners", "tt,ss", "--workers", "2"]) == 0

    assert table_rows(built) == [
        {"corner": "tt", "sample": "1", "seed": "11", "io_code": "12", "iq_code": "20", "f0_error_pct": "+2.500",
         "bp_peak_db": "14.3000", "untrimmed_f0_hz": "1900", "trimmable": "yes", "cpu_s": "1.2"},
        {"corner": "tt", "sample": "2", "seed": "12", "io_code": "21", "iq_code": "9", "f0_error_pct": "-2.900",
         "bp_peak_db": "13.6000", "untrimmed_f0_hz": "1900", "trimmable": "yes", "cpu_s": "1.2"},
        {"corner": "ss", "sample": "1", "seed": "11", "io_code": "30", "iq_code": "28", "f0_error_pct": "-2.000",
         "bp_peak_db": "13.5000", "untrimmed_f0_hz": "1540", "trimmable": "yes", "cpu_s": "1.2"},
        {"corner": "ss", "sample": "2", "seed": "12", "io_code": "29", "iq_code": "31", "f0_error_pct": "+2.200",
         "bp_peak_db": "14.4500", "untrimmed_f0_hz": "1530", "trimmable": "yes", "cpu_s": "1.2"},
    ]
    rows = (built / "f2k" / "trim_summary.md").read_text().splitlines()
    assert "| tt (tt, 27 C) | 2 | 12 to 21 | 9 to 20 | -2.900 (sample 2) | 13.600 (sample 2) | none |" in rows
    assert "| ss (ss_hot, 70 C) | 2 | 29 to 30 | 28 to 31 | +2.200 (sample 2) | 13.500 (sample 1) | none |" in rows

    streams = capsys.readouterr()
    assert streams.err.splitlines() == [f"trim: {count}/4 done, 0 untrimmable" for count in range(1, 5)]
    assert streams.out.splitlines()[-2:] == [f"wrote {built / 'f2k' / 'trim.csv'}", f"wrote {built / 'f2k' / 'trim_summary.md'}"]


@pytest.mark.parametrize("first, second, worst", [
    (2.4, -2.6, "-2.600 (sample 2)"), (-2.6, 2.4, "-2.600 (sample 1)"),
    (-2.4, 2.6, "+2.600 (sample 2)"), (2.6, -2.4, "+2.600 (sample 1)"),
])
def test_worst_f0_error_is_the_larger_in_either_order(first, second, worst):
    results = [trim.Result(trim.Run(trim.CORNERS["tt"], sample, sample), trimmed(f0_hz=2000.0 * (1 + error / 100)), 1.0)
               for sample, error in ((1, first), (2, second))]
    channel = cli.channels.load("f2k")
    assert f"| {worst} |" in trim.corner_line(trim.CORNERS["tt"], results, channel)


@pytest.mark.parametrize("first, second, worst", [
    (14.3, 13.6, "13.600 (sample 2)"), (13.6, 14.3, "13.600 (sample 1)"),
    (14.4, 13.7, "14.400 (sample 1)"), (13.7, 14.4, "14.400 (sample 2)"),
])
def test_worst_peak_gain_is_the_farther_from_20_log_q_in_either_order(first, second, worst):
    results = [trim.Result(trim.Run(trim.CORNERS["tt"], sample, sample), trimmed(peak_db=peak), 1.0)
               for sample, peak in ((1, first), (2, second))]
    channel = cli.channels.load("f2k")
    assert f"| {worst} |" in trim.corner_line(trim.CORNERS["tt"], results, channel)


def test_untrimmable_samples_are_listed_and_exit_3(built, fake_runs, capsys):
    fake_runs[0][("tt", 2)] = trimmed(score=1.7)
    fake_runs[0][("ss", 1)] = trimmed(f0_hz=0.0, score=1000.0)
    assert cli.main(["trim", "--mc", "2", "--seed", "1", "--corners", "tt,ss", "--workers", "2"]) == 3
    error = capsys.readouterr().err.splitlines()
    assert error[-1] == "kabis: 2 samples could not be trimmed: tt/2, ss/1"
    assert error[-2] == "trim: 4/4 done, 2 untrimmable"
    assert [(row["corner"], row["sample"], row["trimmable"], row["f0_error_pct"]) for row in table_rows(built)] == [
        ("tt", "1", "yes", "+0.000"), ("tt", "2", "no", "+0.000"), ("ss", "1", "no", ""), ("ss", "2", "yes", "+0.000")]
    summary = (built / "f2k" / "trim_summary.md").read_text()
    assert "| 2 (score 1.70) |" in summary and "| 1 (no crossing) |" in summary


def test_one_untrimmable_sample_is_named_in_the_singular(built, fake_runs, capsys):
    fake_runs[0][("ff", 1)] = trimmed(score=1.01)
    assert cli.main(["trim", "--mc", "1", "--seed", "1", "--corners", "tt,ff"]) == 3
    assert capsys.readouterr().err.splitlines()[-1] == "kabis: 1 sample could not be trimmed: ff/1"


def test_a_crash_fails_and_writes_no_table(built, fake_runs, capsys):
    fake_runs[0][("ss", 2)] = trim.TrimError("ss/2 (seed 2): ngspice exit 1; see run.log")
    assert cli.main(["trim", "--mc", "3", "--seed", "1", "--corners", "tt,ss", "--workers", "1"]) == 2
    assert capsys.readouterr().err.splitlines()[-1] == "kabis: ss/2 (seed 2): ngspice exit 1; see run.log"
    assert not (built / "f2k" / "trim.csv").exists() and not (built / "f2k" / "trim_summary.md").exists()


def test_no_run_starts_once_the_runs_are_stopped(tmp_path):
    processes = trim.Processes()
    processes.stop()
    with open(tmp_path / "run.log", "w") as log, pytest.raises(trim.TrimError, match="stopped"):
        processes.start(tmp_path, log)


# REAL RUNS
@pytest.fixture
def real_build(tmp_path, monkeypatch):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the stand-in runs include the kit's models")
    monkeypatch.setattr(build, "BUILD", stand_in_build(tmp_path / "build"))
    return tmp_path / "build"


@pytest.mark.ngspice
def test_stand_in_deck_runs_end_to_end(real_build, capsys):
    assert cli.main(["trim", "--mc", "2", "--seed", "5", "--corners", "tt,ss,ff", "--workers", "2"]) == 3
    error = capsys.readouterr().err.splitlines()
    assert error[-1] == "kabis: 2 samples could not be trimmed: ss/1, ss/2"
    assert error[-2] == "trim: 6/6 done, 2 untrimmable"

    rows = table_rows(real_build)
    assert [(row["corner"], row["sample"], row["seed"], row["io_code"], row["iq_code"], row["trimmable"]) for row in rows] == [
        ("tt", "1", "5", "17", "15", "yes"), ("tt", "2", "6", "17", "15", "yes"),
        ("ss", "1", "5", "17", "15", "no"), ("ss", "2", "6", "17", "15", "no"),
        ("ff", "1", "5", "17", "15", "yes"), ("ff", "2", "6", "17", "15", "yes")]

    # the stand-in's capacitor moves f0 by -3.1 % at 70 C, past its fine sweep, and by +2.1 % at 0 C
    errors = [row["f0_error_pct"] for row in rows]
    assert abs(float(errors[0])) < 0.05 and errors[2:4] == ["", ""] and 2.0 < float(errors[4]) < 2.2
    assert all(float(row["cpu_s"]) > 0 for row in rows)

    runs = real_build / "f2k" / "trim_runs"
    assert sorted(path.name for path in runs.iterdir()) == sorted(
        f"{corner}_sample_{sample}" for corner in ("tt", "ss", "ff") for sample in (1, 2))
    deck = (runs / "ff_sample_2" / "run.sp").read_text()
    assert deck.startswith(trim.header(trim.CORNERS["ff"], 6, os.environ["PDK_ROOT"]))
    assert "$PDK_ROOT" not in deck and deck.endswith(trim.trailer())
    assert (runs / "ff_sample_2" / ".spiceinit").read_text() == trim.SPICEINIT
    assert (runs / "ff_sample_2" / "cells.spice").read_text().count(".subckt") == 5


@pytest.mark.ngspice
@pytest.mark.parametrize("change, says", [
    (("let io_code = 17", "let io_code = v(nosuch)"), 'Error: RHS "v(nosuch)" invalid'),
    (('echo "3 $&io_code', 'echo "2 $&io_code'), "the last line is not the trimmed codes (tag 3)"),
])
def test_stand_in_deck_that_crashes_fails_without_a_table(tmp_path, monkeypatch, capsys, change, says):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the stand-in runs include the kit's models")
    deck = (CASES / "trim.sp").read_text()
    assert change[0] in deck
    monkeypatch.setattr(build, "BUILD", stand_in_build(tmp_path / "build", deck.replace(*change)))
    assert cli.main(["trim", "--mc", "1", "--seed", "1", "--corners", "tt", "--workers", "1"]) == 2
    error = capsys.readouterr().err.splitlines()[-1]
    assert error.startswith("kabis: tt/1 (seed 1): ") and says in error
    assert not (tmp_path / "build" / "f2k" / "trim.csv").exists()



# JUDGED FROM THE WINDOWS
PARAMS = "f0 = 2000\ntarget_db = 13.979400\nf0_window = 0.03\ngain_window_db = 0.5\ntrim_steps = 6\nsteps = 1\n"


@pytest.mark.parametrize("f0, peak, score, inside", [
    (2059.0, 14.47, 1.08, True),      # both rows inside, though the score with its tie-break is over 1
    (2060.2, 13.98, 1.01, False),     # f0 just past +3 %
    (1939.8, 13.98, 1.01, False),     # f0 just past -3 %
    (2000.0, 14.4804, 1.01, False),   # peak just past +0.5 dB
    (2000.0, 13.4784, 1.01, False),   # peak just past -0.5 dB
    (0.0, 13.98, 1000.0, False),      # no crossing
])
def test_trimmable_from_the_bench_windows(tmp_path, f0, peak, score, inside):
    data = f"\n0 16 16 2135.7 13.6 2.26\n1 13 12 {f0} {peak} {score}\n3 13 12 {f0} {peak} {score}\n"
    (tmp_path / "trim.data").write_text(data)
    (tmp_path / "trim.params").write_text(PARAMS)
    assert trim.read_trim_data(tmp_path / "trim.data").trimmable is inside


def test_trimmable_needs_the_bench_windows(tmp_path):
    (tmp_path / "trim.data").write_text("\n0 16 16 2135.7 13.6 2.26\n1 13 12 2013.8 14.06 0.24\n3 13 12 2013.8 14.06 0.24\n")
    with pytest.raises(trim.TrimError, match="missing"):
        trim.read_trim_data(tmp_path / "trim.data")
    (tmp_path / "trim.params").write_text(PARAMS.replace("f0_window = 0.03\n", ""))
    with pytest.raises(trim.TrimError, match="missing f0_window"):
        trim.read_trim_data(tmp_path / "trim.data")
