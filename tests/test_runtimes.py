import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kabis import benches, runtimes

CASES = Path(__file__).resolve().parent / "cases" / "cpu"
TICKS = 100  # the ticks of every case record are read at 100 a second
CASE_SECONDS = 38.07  # ngspice.stat: 3765 user and 42 system ticks


def run_folder(spec, bench, run, record="ngspice.stat", start=1000.0, end=1002.5, post=True):
    folder = spec / bench / run
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    if record:
        shutil.copy(CASES / record, folder / runtimes.CPU_RECORD)
        os.utime(folder / runtimes.CPU_RECORD, (start, start))
    if post:
        (folder / "post.log").write_text("log\n")
        os.utime(folder / "post.log", (end, end))
    return folder


# CPU RECORD
def test_cpu_record_gives_user_and_system_time(tmp_path):
    folder = run_folder(tmp_path, "thd_f2k", "tt")
    assert runtimes.cpu_seconds(folder, TICKS) == pytest.approx(CASE_SECONDS, abs=1e-9)


def test_cpu_record_with_just_the_system_ticks_is_read(tmp_path):
    folder = run_folder(tmp_path, "thd_f2k", "tt", record="just_enough.stat")
    assert runtimes.cpu_seconds(folder, TICKS) == pytest.approx(CASE_SECONDS, abs=1e-9)


def test_a_run_without_its_cpu_record_fails(tmp_path):
    folder = run_folder(tmp_path, "core_f2k_ac", "tt", record=None)
    with pytest.raises(runtimes.TimesMissing, match="no cpu.stat"):
        runtimes.cpu_seconds(folder, TICKS)


@pytest.mark.parametrize("record, says", [
    ("other_process.stat", "not a /proc stat line of ngspice"),
    ("cut_short.stat", "not a /proc stat line of ngspice"),
    ("letters.stat", "user and system ticks '4x51' and '42'"),
    ("empty.stat", "not a /proc stat line of ngspice"),
])
def test_a_garbled_cpu_record_fails(tmp_path, record, says):
    folder = run_folder(tmp_path, "core_f2k_ac", "tt", record=record)
    with pytest.raises(runtimes.TimesMissing, match="garbled") as error:
        runtimes.cpu_seconds(folder, TICKS)
    assert says in str(error.value)


# POST TIME
def test_post_time_runs_from_the_cpu_record_to_the_post_log(tmp_path):
    assert runtimes.post_seconds(run_folder(tmp_path, "core_f2k_ac", "tt", start=1000.0, end=1002.5)) == 2.5


def test_a_run_without_a_post_log_or_with_an_older_one_fails(tmp_path):
    with pytest.raises(runtimes.TimesMissing, match="post script did not run"):
        runtimes.post_seconds(run_folder(tmp_path, "core_f2k_ac", "tt", post=False))
    with pytest.raises(runtimes.TimesMissing, match="older than"):
        runtimes.post_seconds(run_folder(tmp_path, "core_f2k_ac", "ss_hot", start=1000.0, end=999.0))


# SUMS
def test_every_run_is_listed_and_samples_are_their_own_group(tmp_path):
    run_folder(tmp_path, "splitter_f2k_dc", "tt", end=1001.0)
    run_folder(tmp_path, "splitter_f2k_dc", "tt_sample_1", record="just_enough.stat", end=1002.0)
    run_folder(tmp_path, "splitter_f2k_dc", "tt_sample_2", end=1004.0)
    rows = runtimes.bench_times(tmp_path, TICKS)
    assert [(bench, run, post) for bench, run, _, post in rows] == [
        ("splitter_f2k_dc", "tt", 1.0), ("splitter_f2k_dc", "tt_sample_1", 2.0), ("splitter_f2k_dc", "tt_sample_2", 4.0)]
    totals = runtimes.groups(rows)
    assert list(totals) == ["splitter_f2k_dc", "splitter_f2k_dc samples"]
    assert totals["splitter_f2k_dc samples"] == (2, pytest.approx(2 * CASE_SECONDS), 6.0)


def test_projection_halves_the_bench_time_and_adds_the_one_core_steps():
    rows = [("a", "tt", 100.0, 10.0), ("b", "tt", 300.0, 0.0)]
    assert runtimes.projection(rows, [("build", 120.0), ("tests", 80.0)]) == 205.0 + 200.0
    assert runtimes.projection(rows, []) == 205.0
    assert runtimes.share_pct(720.0) == 10.0


def test_main_prints_the_sum_and_the_projection(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(runtimes, "clock_ticks", lambda: TICKS)
    run_folder(tmp_path, "core_f2k_ac", "tt", end=1001.0)
    run_folder(tmp_path, "core_f2k_step", "ss_hot", end=1003.0)
    assert runtimes.main([str(tmp_path), "--one-core", "build=100", "--one-core", "faults=50.5"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2].split()[:6] == ["all", "bench", "runs", "2", "76.1", "4.0"]
    assert lines[-1] == ("2-core projection: (bench CPU 76 s + post 4 s) / 2 + one-core steps (build 100 s + faults 50 s) "
                         "= 191 s, 3.2 of 60 min")


@pytest.mark.parametrize("step", ["build", "build=", "=100", "build=-1", "build=nan", "build=fast"])
def test_main_refuses_a_garbled_step_time(tmp_path, step):
    run_folder(tmp_path, "core_f2k_ac", "tt")
    with pytest.raises(SystemExit) as stopped:
        runtimes.main([str(tmp_path), "--one-core", step])
    assert stopped.value.code == 2


def one_error_line(capsys):
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and error[0].startswith("runtimes: ")
    return error[0]


@pytest.mark.parametrize("record, says", [(None, "no cpu.stat"), ("letters.stat", "garbled")])
def test_main_fails_in_one_line_on_a_missing_or_garbled_record(tmp_path, capsys, record, says):
    run_folder(tmp_path, "core_f2k_ac", "tt")
    run_folder(tmp_path, "core_f2k_ac", "ss_hot", record=record)
    assert runtimes.main([str(tmp_path)]) == 2
    assert says in one_error_line(capsys)


def test_a_missing_or_empty_folder_fails(tmp_path, capsys):
    with pytest.raises(runtimes.TimesMissing):
        runtimes.bench_times(tmp_path / "nothing")
    with pytest.raises(runtimes.TimesMissing, match="no bench runs"):
        runtimes.bench_times(tmp_path)
    assert runtimes.main([str(tmp_path / "nothing")]) == 2
    one_error_line(capsys)
    assert runtimes.main([str(tmp_path)]) == 2
    assert "no bench runs" in one_error_line(capsys)


# THE DECK'S OWN LINE
@pytest.mark.parametrize("render", [
    lambda: benches.render("splitter_dc", cell="splitter_f2k", io=1e-9, ibias=2e-10, k=1.0, f0=2000.0),
    lambda: benches.render_core("core_trim", cell="core_f2k", splitter="splitter_f2k", ibias=2e-10, io=1e-9,
                                iq=1e-9, f0=2000.0, q=5.0, q_predicted=5.0, state_gate_v=0.95),
    lambda: benches.render_block_thd(cell="biquad_f2k", f0=2000.0, q=5.0, ibias=2e-10, irefo=7.6e-10, irefq=2.1e-10,
                                     io_fixed=27, iq_fixed=24, io_unit=4.8e-11, iq_unit=1.3e-11, nodeset=[]),
    lambda: benches.render_block_step(cell="biquad_f2k", f0=2000.0, q=5.0, ibias=2e-10, irefo=7.6e-10, irefq=2.1e-10,
                                      io_fixed=27, iq_fixed=24, io_unit=4.8e-11, nodeset=[]),
])
def test_every_bench_deck_writes_its_cpu_record_last(render):
    lines = render().splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    assert lines[end - 1] == benches.CPU_LINE
    assert lines.count(benches.CPU_LINE) == 1


def test_a_deck_without_a_control_block_fails():
    with pytest.raises(ValueError, match="no .endc"):
        benches.with_cpu_record("title\nR1 a 0 1k\n.end\n")


@pytest.mark.ngspice
def test_ngspice_writes_a_record_that_reads_back(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "run.sp"
    deck.write_text(benches.with_cpu_record("cpu record\nR1 a 0 1k\nV1 a 0 dc 1\n.dc V1 0 1 1e-4\n"
                                            ".control\nrun\n.endc\n.end\n"))
    run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=30)
    assert run.returncode == 0, run.stdout + run.stderr
    assert 0.0 <= runtimes.cpu_seconds(tmp_path) < 30.0


# CHECK TIMES FROM THE SIGN-OFF'S LOG
def test_check_times_take_every_check_but_spec():
    times = dict(runtimes.check_times(CASES / "signoff.log"))
    assert "spec" not in times
    assert {name: times[name] for name in runtimes.ONE_CORE_CHECKS} == {"drc": 16.0, "lvs": 2.0, "pex": 2.0, "faults": 442.0}


def test_check_times_fail_on_a_missing_check_or_log(tmp_path):
    lines = (CASES / "signoff.log").read_text().splitlines()
    log = tmp_path / "signoff.log"
    log.write_text("\n".join(line for line in lines if " faults " not in line) + "\n")
    with pytest.raises(runtimes.TimesMissing, match="no time of faults"):
        runtimes.check_times(log)
    with pytest.raises(runtimes.TimesMissing, match="no sign-off log"):
        runtimes.check_times(tmp_path / "nothing.log")


def test_main_adds_the_checks_to_the_projection(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(runtimes, "clock_ticks", lambda: TICKS)
    run_folder(tmp_path, "core_f2k_ac", "tt", end=1001.0)
    assert runtimes.main([str(tmp_path), "--signoff-log", str(CASES / "signoff.log"), "--one-core", "build=10"]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert "one-core steps (build 10 s + lock 0 s + pex 2 s + lvs 2 s + drc 16 s + faults 442 s)" in last
    assert last.endswith(f"= {(38.07 + 1.0) / 2 + 10 + 462:.0f} s, {((38.07 + 1.0) / 2 + 472) / 60:.1f} of 60 min")
    assert runtimes.main([str(tmp_path), "--signoff-log", str(tmp_path / "nothing.log")]) == 2
    assert "no sign-off log" in one_error_line(capsys)
