import os

import pytest

from kabis import runtimes


def run_folder(spec, bench, corner, start, end, files=("run.log", "post.log")):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n")
    os.utime(folder / "run.sp", (start, start))
    for name in files:
        (folder / name).write_text("log\n")
        os.utime(folder / name, (end, end))
    return folder


def test_times_run_from_deck_to_the_last_log(tmp_path):
    run_folder(tmp_path, "core_f2k_ac", "tt", 1000.0, 1008.5)
    run_folder(tmp_path, "core_f2k_step", "ss_hot", 2000.0, 2010.0, files=("run.log",))
    assert runtimes.bench_times(tmp_path) == [("core_f2k_ac", "tt", 8.5), ("core_f2k_step", "ss_hot", 10.0)]


def test_a_run_without_logs_fails(tmp_path):
    run_folder(tmp_path, "core_f2k_ac", "tt", 1000.0, 1008.5, files=())
    with pytest.raises(runtimes.TimesMissing, match="did not finish"):
        runtimes.bench_times(tmp_path)


def test_a_missing_or_empty_folder_fails(tmp_path, capsys):
    with pytest.raises(runtimes.TimesMissing):
        runtimes.bench_times(tmp_path / "nothing")
    with pytest.raises(runtimes.TimesMissing, match="no bench runs"):
        runtimes.bench_times(tmp_path)
    assert runtimes.main([str(tmp_path / "nothing")]) == 2
    assert "runtimes:" in capsys.readouterr().err
