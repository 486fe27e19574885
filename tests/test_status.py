import json
from pathlib import Path

import pytest

from kabis import status

ROOT = Path(__file__).resolve().parents[1]
REPORT = Path(__file__).parent / "fixtures" / "signoff_report.json"
RUN = ["--commit", "38c6ddf", "--date", "2026-12-21"]
SPEC_ROWS = ["f0_f2k", "gain_f2k", "f0_mc_f2k", "gain_mc_f2k", "thd_f2k", "supply_f2k", "area_f2k", "noise_f2k", "dr_f2k",
             "f0_f6k", "gain_f6k", "f0_mc_f6k", "gain_mc_f6k", "thd_f6k", "supply_f6k", "area_f6k", "noise_f6k", "dr_f6k"]


def report_with(tmp_path, change):
    report = json.loads(REPORT.read_text())
    change(report)
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def spec_items(report):
    return report["checks"]["spec"]["items"]


def run(capsys, *arguments):
    code = status.main([*map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def fails_in_one_line(capsys, arguments, says):
    code, out, err = run(capsys, *arguments)
    assert code == 2
    assert out == ""
    assert err.startswith("kabis.status: ") and err.count("\n") == 1
    assert says in err


# THE LAST SIGN-OFF
def test_table_of_the_last_sign_off(capsys):
    code, out, err = run(capsys, REPORT, *RUN)
    assert code == 0 and err == ""
    lines = out.splitlines()
    assert lines[0] == ("The specification's rows after the sign-off of commit 38c6ddf on 2026-12-21 "
                        "(signoff 1.6c, SIGNOFF OPEN):")
    assert lines[2:4] == ["| Row | Status | Result |", "|---|---|---|"]
    rows = [line.split(" | ") for line in lines[4:4 + len(SPEC_ROWS)]]
    assert [fields[0].lstrip("| ").removesuffix(" (stretch)") for fields in rows] == SPEC_ROWS
    assert lines[4] == "| f0_f2k | met on the schematic only | 0.829 % (at least -3, at most 3) at ff_cold |"
    assert lines[10] == "| area_f2k | not built | biquad_f2k has no layout yet |"
    assert lines[11] == "| noise_f2k (stretch) | not built | there is no [[bench]] named noise_f2k yet |"
    assert lines[-1] == ("Of the 18 rows of the specification: 6 met on the schematic only and 12 not built. "
                         "Of our own 39 rows: 4 met on the extracted netlist, 16 met on the schematic only, 12 unmet, "
                         "1 not measured and 6 measured without a limit.")


@pytest.mark.parametrize("name, stretch, expected, result", [
    ("splitter_f2k_law", False, status.MET, "18.1345 % (at most 20) at ff_cold"),
    ("splitter_f2k_bandwidth", False, status.UNMET, "42.809 kHz (at least 80) at ss_hot"),
    ("core_f2k_io_ratio", False, status.SCHEMATIC, "1.30712 (at least 0.76, at most 1.35) at ss_hot"),
    ("core_f2k_iq_spread", False, status.UNMET, "0.08252644 (at most 0.06) at tt, sigma/mean of 20 samples on the schematic"),
    ("splitter_f2k_peaking", True, status.UNMET, "6.59545 dB (at most 1) at ss_hot"),
    ("core_f2k_supply", True, status.SCHEMATIC, "0.0701751 uA (at most 1.5) at ss_hot"),
    ("input_pole_f2k", True, status.UNMET, "9.757 kHz (at least 40) at ss_hot on the schematic"),
    ("thd_bp_f2k", True, status.NO_LIMIT, "0.62566 % (no limit) at tt on the schematic"),
    ("thd_m8_f2k", True, status.NOT_MEASURED, "1 of 1 runs gave no value"),
    ("dr_f6k", True, status.NOT_BUILT, "there is no [[bench]] named dr_f6k yet"),
])
def test_rows_of_the_last_sign_off(name, stretch, expected, result):
    row = status.classify(name, stretch, status.load_report(REPORT))
    assert (row.status, row.result) == (expected, result)


def test_every_row_of_both_files_is_in_the_report():
    report = status.load_report(REPORT)
    for path in (status.LIMITS, status.OWN):
        names = [name for name, _ in status.spec_rows(path)]
        assert len(names) == len(set(names)) > 0
        for name, stretch in status.spec_rows(path):
            assert status.classify(name, stretch, report).status in status.STATUSES


# CLASSIFICATION
def item(name, state, text):
    return {"name": name, "status": state, "text": text}


def classified(*items, notes=()):
    report = {"items": {one["name"]: one for one in items}, "notes": list(notes), "version": "1.6c", "verdict": "OPEN"}
    return status.classify("row", False, report)


@pytest.mark.parametrize("items, expected", [
    ([item("row", "pass", "1 (at most 2) at tt")], status.MET),
    ([item("row", "fail", "3 (at most 2) at tt")], status.UNMET),
    ([item("row", "fail", "cell has no layout yet; met on the schematic"), item("row/schematic", "pass", "1 (at most 2)")],
     status.SCHEMATIC),
    ([item("row", "fail", "cell has no layout yet; missed on the schematic"), item("row/schematic", "fail", "3 (at most 2)")],
     status.UNMET),
    ([item("row", "fail", "cell has no layout yet")], status.NOT_BUILT),
    ([item("row", "fail", "there is no [[bench]] named bench_f6k yet")], status.NOT_BUILT),
])
def test_status_from_the_items(items, expected):
    assert classified(*items).status == expected


@pytest.mark.parametrize("note, expected, result", [
    ("stretch row row, met: 1 (at most 2) at tt; 3 values", status.MET, "1 (at most 2) at tt"),
    ("stretch row row, met on the schematic: 1 (at most 2) at tt", status.SCHEMATIC, "1 (at most 2) at tt"),
    ("stretch row row, missed: 3 (at most 2) at tt", status.UNMET, "3 (at most 2) at tt"),
    ("stretch row row, missed on the schematic: 3 (at most 2)", status.UNMET, "3 (at most 2) on the schematic"),
    ("stretch row row, measured on the schematic: 3 (no limit)", status.NO_LIMIT, "3 (no limit) on the schematic"),
    ("stretch row row, not measured: there is no [[bench]] named row yet", status.NOT_BUILT,
     "there is no [[bench]] named row yet"),
    ("stretch row row, not measured: 1 of 1 runs gave no value: at tt", status.NOT_MEASURED, "1 of 1 runs gave no value"),
])
def test_status_from_a_stretch_note(note, expected, result):
    row = classified(notes=["stretch row rowing, met: 1", note])
    assert (row.status, row.result) == (expected, result)


@pytest.mark.parametrize("items, notes, says", [
    ([item("row", "error", "crashed")], [], "row row: unknown status 'error'"),
    ([item("row", "fail", "x"), item("row/schematic", "skipped", "x")], [], "row row/schematic: unknown status 'skipped'"),
    ([item("row", "fail", "cell has no layout yet; met on the schematic")], [], "names a schematic result"),
    ([item("rowing", "pass", "1")], ["stretch row rowing, met: 1", "stretch row row, exceeded: 3"], "row row is not in the report"),
    ([], [], "row row is not in the report"),
])
def test_unreadable_row_fails(items, notes, says):
    with pytest.raises(status.StatusError, match=says):
        classified(*items, notes=notes)


# BAD INPUT
def test_missing_report_fails(capsys, tmp_path):
    fails_in_one_line(capsys, [tmp_path / "report.json", *RUN], "report.json: no such file")


@pytest.mark.parametrize("text, says", [
    ("{\"version\": \"1.6c\", ", "not JSON"),
    ("", "not JSON"),
    ("[1, 2]", "no spec check"),
    ("{\"version\": \"1.6c\", \"verdict\": \"OPEN\", \"checks\": {}}", "no spec check"),
])
def test_garbled_report_fails(capsys, tmp_path, text, says):
    path = tmp_path / "report.json"
    path.write_text(text)
    fails_in_one_line(capsys, [path, *RUN], says)


def test_binary_report_fails(capsys, tmp_path):
    path = tmp_path / "report.json"
    path.write_bytes(b"\xff\xfe\x00{")
    fails_in_one_line(capsys, [path, *RUN], "cannot read")


@pytest.mark.parametrize("change, says", [
    (lambda report: report.pop("verdict"), "no version and verdict"),
    (lambda report: report["checks"]["spec"].pop("notes"), "no spec check"),
    (lambda report: report["checks"]["spec"].update(items={}), "are not lists"),
    (lambda report: spec_items(report)[0].pop("status"), "a spec item without a name, status and text"),
    (lambda report: spec_items(report)[0].update(text=None), "a spec item without a name, status and text"),
    (lambda report: spec_items(report).append(dict(spec_items(report)[0])), "the spec item f0_f2k is given twice"),
])
def test_report_without_its_fields_fails(capsys, tmp_path, change, says):
    fails_in_one_line(capsys, [report_with(tmp_path, change), *RUN], says)


@pytest.mark.parametrize("row", ["f0_f6k", "area_f2k", "supply_f2k"])
def test_specification_row_missing_from_the_report_fails(capsys, tmp_path, row):
    def drop(report):
        report["checks"]["spec"]["items"] = [one for one in spec_items(report) if one["name"].split("/")[0] != row]
    fails_in_one_line(capsys, [report_with(tmp_path, drop), *RUN], f"row {row} is not in the report")


def test_stretch_row_missing_from_the_notes_fails(capsys, tmp_path):
    def drop(report):
        report["checks"]["spec"]["notes"] = [note for note in report["checks"]["spec"]["notes"] if "noise_f6k" not in note]
    fails_in_one_line(capsys, [report_with(tmp_path, drop), *RUN], "row noise_f6k is not in the report")


@pytest.mark.parametrize("text, says", [
    ("", "no [[spec]] rows"),
    ("[[spec]]\nfigure = \"a.b\"\n", "without a name"),
    ("[[spec]]\nname = \"f0_f2k\"\nstretch = \"yes\"\n", "stretch flag"),
    ("[[spec]]\nname = \"f0_f2k\"\n[[spec]]\nname = \"f0_f2k\"\n", "the row f0_f2k is given twice"),
    ("[[spec]\nname = \"f0_f2k\"\n", "limits.toml: "),
    ("spec = 3\n", "no [[spec]] rows"),
])
def test_garbled_limits_fail(capsys, tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    fails_in_one_line(capsys, [REPORT, *RUN, "--limits", path], says)


def test_missing_limits_fail(capsys, tmp_path):
    fails_in_one_line(capsys, [REPORT, *RUN, "--own", tmp_path / "biquad.toml"], "biquad.toml: no such file")


@pytest.mark.parametrize("commit, date, says", [
    ("", "2026-12-21", "--commit '' is not a commit"),
    ("38c6dd", "2026-12-21", "--commit '38c6dd' is not a commit"),
    ("38C6DDF", "2026-12-21", "is not a commit"),
    ("38c6ddg", "2026-12-21", "is not a commit"),
    ("38c6ddf", "", "--date '' is not a date"),
    ("38c6ddf", "20261221", "is not a date"),
    ("38c6ddf", "2026-02-30", "is not a date"),
    ("38c6ddf", "21 Dec 2026", "is not a date"),
])
def test_run_must_be_named(capsys, commit, date, says):
    fails_in_one_line(capsys, [REPORT, "--commit", commit, "--date", date], says)


def test_run_name_limits():
    assert status.run_name("38c6ddf", "2026-12-21") == "commit 38c6ddf on 2026-12-21"
    assert status.run_name("0" * 40, "2024-02-29") == f"commit {'0' * 40} on 2024-02-29"
    with pytest.raises(status.StatusError):
        status.run_name("0" * 41, "2026-12-21")


# README
def readme(folder, middle="old table\n"):
    path = folder / "README.md"
    path.write_text(f"# kabis\n\nText before.\n\n{status.BEGIN}\n{middle}{status.END}\n\nText after.\n")
    return path


def test_readme_gets_the_table_between_its_markers(capsys, tmp_path):
    path = readme(tmp_path)
    code, out, _ = run(capsys, REPORT, *RUN, "--readme", path)
    assert code == 0
    assert path.read_text() == f"# kabis\n\nText before.\n\n{status.BEGIN}\n{out}{status.END}\n\nText after.\n"

    # a second run changes nothing
    assert run(capsys, REPORT, *RUN, "--readme", path)[0] == 0
    assert path.read_text().count("| f0_f2k |") == 1


@pytest.mark.parametrize("text", [
    "# kabis\n",
    f"# kabis\n{status.BEGIN}\nold\n",
    f"# kabis\n{status.END}\nold\n{status.BEGIN}\n",
    f"# kabis\n{status.BEGIN}\n{status.BEGIN}\nold\n{status.END}\n",
    f"# kabis\n{status.BEGIN}\nold\n{status.END}\n{status.END}\n",
])
def test_readme_without_one_pair_of_markers_fails_and_is_left_alone(capsys, tmp_path, text):
    path = tmp_path / "README.md"
    path.write_text(text)
    fails_in_one_line(capsys, [REPORT, *RUN, "--readme", path], "needs one line")
    assert path.read_text() == text


def test_readme_of_a_failed_report_is_left_alone(capsys, tmp_path):
    path = readme(tmp_path)
    before = path.read_text()
    fails_in_one_line(capsys, [tmp_path / "none.json", *RUN, "--readme", path], "no such file")
    assert path.read_text() == before


def test_project_readme_has_one_pair_of_markers():
    lines = [line.strip() for line in (ROOT / "README.md").read_text().splitlines()]
    assert lines.count(status.BEGIN) == 1 and lines.count(status.END) == 1
    assert lines.index(status.BEGIN) < lines.index(status.END)
