import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from kabis import benches, build, channels, cli, files, sizing
from kabis.layout import assembly, check, splitter

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CHANNEL = {"f0_hz": "2000.0", "q": "5.0", "cap_f": "4e-12"}


def channel_file(folder, name, **changed):
    lines = [f"{key} = {value}" for key, value in (CHANNEL | changed).items()]
    (folder / f"{name}.toml").write_text("\n".join(lines) + "\n")


# CHANNEL VALUES
@pytest.mark.parametrize("key, value, says", [
    ("f0_hz", '"abc"', 'f0_hz = "abc" is not a number'),
    ("f0_hz", '"2k"', 'f0_hz = "2k" is not a number'),
    ("cap_f", "{ value = 4e-12 }", "cap_f = {'value': 4e-12} is not a number"),
    ("cap_f", "[4e-12]", "cap_f = [4e-12] is not a number"),
    ("f0_hz", "nan", "f0_hz = nan is not finite"),
    ("f0_hz", "inf", "f0_hz = inf is not finite"),
    ("cap_f", "-inf", "cap_f = -inf is not finite"),
    ("q", "true", "q = true is not a number"),
    ("q", "false", "q = false is not a number"),
    ("q", "0", "q = 0 must be positive"),
    ("q", "-0.0", "q = -0.0 must be positive"),
    ("f0_hz", "-2000.0", "f0_hz = -2000.0 must be positive"),
    ("q", "1979-05-27", "q = datetime.date(1979, 5, 27) is not a number"),
    ("f0_hz", '"2\\n000"', 'f0_hz = "2\\n000" is not a number'),
])
def test_channel_value_of_wrong_type_fails_in_one_line(tmp_path, key, value, says):
    channel_file(tmp_path, "typed", **{key: value})
    with pytest.raises(channels.ChannelError) as error:
        channels.load("typed", tmp_path)
    assert str(error.value) == f"{tmp_path / 'typed.toml'}: {says}"
    assert "\n" not in str(error.value)


def test_channel_values_are_floats(tmp_path):
    channel_file(tmp_path, "whole", f0_hz="2000", q="5", cap_f="4e-12")
    channel = channels.load("whole", tmp_path)
    assert (channel.f0_hz, channel.q, channel.cap_f) == (2000.0, 5.0, 4e-12)
    assert all(type(value) is float for value in (channel.f0_hz, channel.q, channel.cap_f))


def test_unreadable_channel_file_fails(tmp_path):
    (tmp_path / "binary.toml").write_bytes(b"\xff\xfe\x00q = 5")
    with pytest.raises(channels.ChannelError, match="cannot read"):
        channels.load("binary", tmp_path)


def test_missing_channel_names_the_channels():
    with pytest.raises(channels.ChannelError, match="the channels are f2k, f6k"):
        channels.load("nokit")


# NUMBERS
@pytest.mark.parametrize("text, value", [
    ("2k", 2e3), ("2000", 2e3), ("2e3", 2e3), ("2E3", 2e3), ("2.5k", 2.5e3), (" 6k ", 6e3),
    ("4p", 4e-12), ("1.5M", 1.5e6), ("3m", 3e-3), (".5", 0.5), ("+1", 1.0), ("5e-324", 5e-324),
])
def test_parse_number_accepts(text, value):
    assert channels.parse_number(text, "--f0") == value


@pytest.mark.parametrize("text, says", [
    ("0", "must be greater than zero"), ("-0", "must be greater than zero"), ("-2k", "must be greater than zero"),
    ("0.0e5", "must be greater than zero"), ("1e-400", "must be greater than zero"),
    ("nan", "is not a number"), ("inf", "is not a number"), ("1e400", "is not finite"), ("2e308", "is not finite"),
    ("", "is not a number"), ("k", "is not a number"), ("2kHz", "is not a number"), ("2 k", "is not a number"),
    ("2kk", "is not a number"), ("0x10", "is not a number"), ("1_000", "is not a number"), ("1e", "is not a number"),
    ("2K", "is not a number"), (None, "is not a number"),
])
def test_parse_number_rejects(text, says):
    with pytest.raises(channels.InputError, match=says) as error:
        channels.parse_number(text, "--f0")
    assert str(error.value).startswith("--f0: ")
    assert "\n" not in str(error.value)


# FILE MODES
@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o027, 0o640), (0o077, 0o600), (0o002, 0o664)])
def test_written_files_get_the_usual_mode(tmp_path, mask, mode):
    old = os.umask(mask)
    try:
        path = files.write_atomic(tmp_path / "deck.sp", "* deck\n")
    finally:
        os.umask(old)
    assert path.stat().st_mode & 0o777 == mode
    assert [one.name for one in tmp_path.iterdir()] == ["deck.sp"]


# STEPS NAME THEIR FILES
@pytest.fixture
def built(tmp_path, monkeypatch):
    """A build folder in tmp_path holding the sizing of f2k, from the layout tests' case file."""
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli.spice, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    sizing = {"cell": "splitter_f2k", "io_top": 2.556e-9, "ibias": 0.639e-9, "k": 0.25, "f0_hz": 2000.0,
              **json.loads((CASES / "splitter_sizing.json").read_text())}
    path = build.sizing_path("f2k")
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(sizing))
    build.core_sizing_path("f2k").write_text((CASES / "core_sizing.json").read_text())
    build.dac_sizing_path("f2k").write_text((CASES / "dac_sizing.json").read_text())
    build.block_op_path("f2k").write_text((CASES / "block_op.json").read_text())
    return tmp_path / "build"


def test_benches_and_gds_name_every_file(built, capsys):
    old = os.umask(0o022)
    try:
        assert cli.main(["benches", "--channel", "f2k"]) == 0
        assert cli.main(["gds", "--channel", "f2k"]) == 0
    finally:
        os.umask(old)
    lines = capsys.readouterr().out.splitlines()
    decks = [f"wrote build/benches/splitter_f2k/{bench}.sp" for bench in benches.SPLITTER_BENCHES]
    decks += [f"wrote build/benches/core_f2k/{bench}.sp" for bench in benches.CORE_BENCHES]
    decks += [f"wrote build/benches/dac_f2k_{current}/{benches.DAC_BENCH}.sp" for current in ("io", "iq")]
    decks += [f"wrote build/benches/biquad_f2k/{bench}.sp" for bench in benches.BLOCK_BENCHES]
    assert lines == decks + ["drawing the layout of f2k from its sizing", "wrote build/gds/splitter_f2k.gds"]
    for line in decks + ["wrote build/gds/splitter_f2k.gds"]:
        assert (built.parent / line.split()[1]).stat().st_mode & 0o777 == 0o644


def test_benches_without_the_core_sizing_fail_with_one_line(built, capsys):
    build.core_sizing_path("f2k").unlink()
    assert cli.main(["benches", "--channel", "f2k"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "core_f2k.json is missing" in error[0]


def test_benches_without_the_dac_sizing_fail_with_one_line(built, capsys):
    build.dac_sizing_path("f2k").unlink()
    assert cli.main(["benches", "--channel", "f2k"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert len(error) == 1 and "dac_f2k.json is missing" in error[0]


def test_netlist_says_what_it_does_and_names_every_file(built, capsys, monkeypatch):
    values = json.loads((CASES / "rules" / "splitter_f2k.json").read_text())
    devices = {key: sizing.Device(**value) for key, value in values.items() if isinstance(value, dict)}

    def size(channel, progress):
        assert channel == channels.load("f2k")
        progress("splitter: sweeps")
        return sizing.SplitterSizing(**(values | devices))

    monkeypatch.setattr(build, "size", size)
    assert cli.main(["netlist", "--channel", "f2k"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines.pop(1).startswith("  splitter: sweeps (")
    assert lines == [
        "sizing the splitter of f2k from ngspice sweeps of the kit's models, about a minute",
        "splitter_f2k: Io 1.825 nA, I_BIAS 0.639 nA, loop PMOS 42/0.5",
        "wrote build/f2k/splitter_f2k.spice",
        "wrote build/f2k/splitter_f2k_sizing.md",
        "wrote build/f2k/splitter_f2k.json",
    ]


def test_layout_names_the_files_that_make_kept(built, capsys, monkeypatch):
    outputs = cli.layout_outputs("f2k")
    for path in outputs:
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.exists():
            path.write_text("x\n")

    def make(channel_name):
        print("wrote build/gds/splitter_f2k.gds")
        gds = build.BUILD / "gds" / "splitter_f2k.gds"
        os.utime(gds, ns=(gds.stat().st_mtime_ns + 10 ** 9,) * 2)
        return 0

    monkeypatch.setattr(cli, "run_make", make)
    assert cli.main(["layout", "--channel", "f2k"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "kabis layout: building channel f2k with make: sizing, netlist, bench decks and GDS"
    assert lines[1] == "wrote build/gds/splitter_f2k.gds"
    assert lines[2:] == [f"up to date {path.relative_to(built.parent)}" for path in outputs[:-1]]


def test_layout_fails_when_make_leaves_a_file_out(built, capsys, monkeypatch):
    monkeypatch.setattr(cli, "run_make", lambda channel_name: 0)
    assert cli.main(["layout", "--channel", "f2k"]) == 2
    err = capsys.readouterr().err
    assert err == "kabis: make finished but build/f2k/splitter_f2k.spice is missing\n"


# HELP
def test_help_says_what_each_command_writes(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    out = " ".join(capsys.readouterr().out.split())
    for name, writes in [("layout", "build/gds/"), ("netlist", "build/CHANNEL/"), ("benches", "build/benches/"),
                         ("gds", "build/gds/"), ("signoff", "build/signoff/"), ("curves", "build/curves/")]:
        assert f" {name} " in out and writes in out.split(f" {name} ", 1)[1]


def test_channel_help_lists_the_channel_files(capsys):
    with pytest.raises(SystemExit):
        cli.main(["layout", "--help"])
    assert "channel file in channels/: f2k, f6k" in capsys.readouterr().out


def test_usage_error_takes_one_line(capsys):
    with pytest.raises(SystemExit) as exit:
        cli.main(["layout"])
    assert exit.value.code == 2
    assert capsys.readouterr().err == "kabis layout: the following arguments are required: --channel\n"


# CTRL-C
# A stand-in Makefile whose layout step prints a traceback when it is interrupted
MAKEFILE = """layout:
\t{python} -c 'import os, time; print("step running", os.getpid(), flush=True); time.sleep(60)'
"""
LAYOUT = """import sys
from pathlib import Path
from kabis import build, cli
cli.ROOT = Path(sys.argv[1])
build.BUILD = cli.ROOT / "build"
cli.STOP_SECONDS = float(sys.argv[2])
sys.exit(cli.main(["layout", "--channel", "f2k", *sys.argv[3:]]))
"""
FAKE_MAKE = CASES / "fake_make"


def terminal_signals():
    # A job that a non-interactive shell starts in the background inherits SIGINT ignored, and Python then
    # installs no Ctrl-C handler; kabis runs here as a terminal's foreground job would.
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def layout_with_makefile(folder, makefile, *arguments, environment=None, stop_seconds=60):
    (folder / "Makefile").write_text(makefile)
    return subprocess.Popen([sys.executable, "-c", LAYOUT, str(folder), str(stop_seconds), *arguments], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
                            env=environment, preexec_fn=terminal_signals)


def with_fake_make(**variables):
    return dict(os.environ, PATH=f"{FAKE_MAKE}{os.pathsep}{os.environ['PATH']}", **variables)


def gone(pid, seconds=10):
    """True once the process has ended; a zombie counts as ended, since only its parent can reap it."""
    deadline = time.monotonic() + seconds
    while time.monotonic() < deadline:
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except (FileNotFoundError, ProcessLookupError):
            return True
        if state in ("Z", "X"):
            return True
        time.sleep(0.05)
    return False


def test_ctrl_c_during_layout_stops_in_one_line(tmp_path):
    process = layout_with_makefile(tmp_path, MAKEFILE.format(python=sys.executable))
    try:
        assert process.stdout.readline().startswith("kabis layout: building channel f2k")
        running = process.stdout.readline().split()
        assert running[:2] == ["step", "running"]

        # the terminal sends SIGINT to its foreground process group, which holds kabis but not make
        os.killpg(process.pid, signal.SIGINT)
        out, err = process.communicate(timeout=30)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
    assert process.returncode == 130
    assert err == "kabis: interrupted\n"
    assert out == ""
    assert gone(int(running[2])), "the step was still running after kabis stopped"


# SIGTERM AND SIGHUP
@pytest.mark.parametrize("number, status", [(signal.SIGTERM, 143), (signal.SIGHUP, 129)])
@pytest.mark.parametrize("ignores, stop_seconds", [("", 60), ("step", 60), ("make step", 1)])
def test_signal_to_kabis_ends_make_and_its_runs(tmp_path, number, status, ignores, stop_seconds):
    process = layout_with_makefile(tmp_path, "", environment=with_fake_make(FAKE_MAKE_IGNORES=ignores),
                                   stop_seconds=stop_seconds)
    try:
        assert process.stdout.readline().startswith("kabis layout: building channel f2k")
        started = dict((fields[0], int(fields[1])) for fields in (process.stdout.readline().split() for _ in range(2)))
        assert sorted(started) == ["make", "step"]

        # a scheduler signals kabis alone, which is not in make's session
        os.kill(process.pid, number)
        out, err = process.communicate(timeout=30)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
    assert process.returncode == status
    assert err == f"kabis: stopped by {signal.Signals(number).name}\n"
    assert out == ""
    for name, pid in started.items():
        assert gone(pid), f"{name} was still running after kabis stopped"


def test_sigterm_ends_the_steps_of_a_real_make(tmp_path):
    process = layout_with_makefile(tmp_path, MAKEFILE.format(python=sys.executable))
    try:
        assert process.stdout.readline().startswith("kabis layout: building channel f2k")
        running = process.stdout.readline().split()
        assert running[:2] == ["step", "running"]
        os.kill(process.pid, signal.SIGTERM)
        out, err = process.communicate(timeout=30)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
    assert process.returncode == 143
    assert err == "kabis: stopped by SIGTERM\n"
    assert gone(int(running[2])), "the step was still running after kabis stopped"


def test_layout_passes_the_worker_count_to_make(tmp_path):
    process = layout_with_makefile(tmp_path, "", "--workers", "2", environment=with_fake_make(FAKE_MAKE_EXIT="5"))
    out, err = process.communicate(timeout=30)
    assert process.returncode == 5
    assert out.splitlines()[1].split()[::2] == ["make", "2"]


def test_layout_without_a_worker_count_leaves_it_unset(tmp_path):
    environment = {key: value for key, value in with_fake_make(FAKE_MAKE_EXIT="5").items() if key != "KABIS_WORKERS"}
    process = layout_with_makefile(tmp_path, "", environment=environment)
    out, err = process.communicate(timeout=30)
    assert process.returncode == 5
    assert out.splitlines()[1].split()[::2] == ["make", "unset"]


def test_layout_passes_make_errors_through(tmp_path):
    process = layout_with_makefile(tmp_path, "layout:\n\t@echo 'step failed' >&2; exit 3\n")
    out, err = process.communicate(timeout=30)
    assert process.returncode == 2
    assert err.splitlines() == ["step failed", "make: *** [Makefile:2: layout] Error 3"]


# WORKERS
@pytest.mark.parametrize("command, step", [("core", "size_core"), ("dac", "size_dacs")])
@pytest.mark.parametrize("given", ["1", "3", "16", "+2"])
def test_steps_take_a_worker_count(monkeypatch, tmp_path, command, step, given):
    monkeypatch.setattr(cli.spice, "pdk_root", lambda: tmp_path)
    report = tmp_path / "sizing.md"
    report.write_text("report\n")
    monkeypatch.setattr(build, "load_sizing", lambda name: {})
    monkeypatch.setattr(build, "load_core_sizing", lambda name: {})
    monkeypatch.setattr(build, "core_report_path", lambda name: report)
    seen = []

    def first_step(*arguments):
        seen.append(os.environ.get("KABIS_WORKERS"))
        raise channels.InputError("stopped after the worker count was read")

    monkeypatch.setattr(build, step, first_step)
    assert cli.main([command, "--channel", "f2k", "--workers", given]) == 2
    assert seen == [str(int(given))]


@pytest.mark.parametrize("command", [["core", "--channel", "f2k"], ["dac", "--channel", "f2k"], ["layout", "--channel", "f2k"],
                                     ["size", "--f0", "2k", "--q", "5", "--cap", "4p"]])
@pytest.mark.parametrize("given, says", [("0", "--workers: 0 must be 1 or more"), ("-1", "--workers: -1 must be 1 or more"),
                                         ("abc", "--workers: 'abc' is not a whole number"),
                                         ("1.5", "--workers: '1.5' is not a whole number"),
                                         ("", "--workers: '' is not a whole number")])
def test_bad_worker_count_fails_in_one_line_before_any_step(monkeypatch, tmp_path, capsys, command, given, says):
    monkeypatch.setattr(cli.spice, "pdk_root", lambda: tmp_path)
    for name in ("size", "size_core", "size_dacs"):
        monkeypatch.setattr(build, name, lambda *arguments: pytest.fail("a step ran"))
    monkeypatch.setattr(cli, "run_make", lambda *arguments: pytest.fail("a step ran"))
    assert cli.main([*command, "--workers", given]) == 2
    err = capsys.readouterr().err
    assert err.startswith(f"kabis: {says}") and err.count("\n") == 1
    assert "KABIS_WORKERS" not in os.environ


@pytest.mark.parametrize("variable", ["0", "abc", ""])
def test_garbled_kabis_workers_fails_before_any_step(monkeypatch, tmp_path, capsys, variable):
    monkeypatch.setattr(cli.spice, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(build, "size_core", lambda *arguments: pytest.fail("a step ran"))
    monkeypatch.setenv("KABIS_WORKERS", variable)
    assert cli.main(["core", "--channel", "f2k"]) == 2
    assert capsys.readouterr().err.startswith("kabis: KABIS_WORKERS: ")


def test_given_count_overrides_kabis_workers(monkeypatch, tmp_path):
    monkeypatch.setattr(cli.spice, "pdk_root", lambda: tmp_path)
    seen = []
    monkeypatch.setattr(build, "load_sizing", lambda name: {})

    def first_step(*arguments):
        seen.append(os.environ["KABIS_WORKERS"])
        raise channels.InputError("stopped after the worker count was read")

    monkeypatch.setattr(build, "size_core", first_step)
    monkeypatch.setenv("KABIS_WORKERS", "abc")
    assert cli.main(["core", "--channel", "f2k", "--workers", "1"]) == 2
    assert seen == ["1"]


def test_worker_count_is_offered_where_ngspice_runs(capsys):
    for command in ("layout", "core", "dac", "size"):
        with pytest.raises(SystemExit):
            cli.main([command, "--help"])
        assert "--workers" in capsys.readouterr().out
    for command in ("netlist", "benches", "gds"):
        with pytest.raises(SystemExit):
            cli.main([command, "--help"])
        assert "--workers" not in capsys.readouterr().out


# NEGATIVE AND GARBLED NUMBERS
@pytest.mark.parametrize("arguments, says", [
    (["--f0", "-2k", "--q", "5", "--cap", "4p"], "--f0: '-2k' must be greater than zero"),
    (["--f0", "2k", "--q", "5", "--cap", "-4p"], "--cap: '-4p' must be greater than zero"),
    (["--f0", "2k", "--q", "-5", "--cap", "4p"], "--q: '-5' must be greater than zero"),
    (["--f0", "-2000", "--q", "-5", "--cap", "4p"], "--f0: '-2000' must be greater than zero"),
    (["--f0", "2k", "--q", "5", "--cap", "-.5p"], "--cap: '-.5p' must be greater than zero"),
    (["--f0", "2k", "--q", "5", "--cap", "-0"], "--cap: '-0' must be greater than zero"),
    (["--f0", "2k", "--q", "5", "--cap", "abc"], "--cap: 'abc' is not a number such as 4p or 4e-12"),
    (["--f0", "2k", "--q", "5", "--cap", "-inf"], "--cap: '-inf' is not a number such as 4p or 4e-12"),
    (["--f0", "2k", "--q", "five", "--cap", "4p"], "--q: 'five' is not a number such as 5, 0.7 or 1e1"),
    (["--f0", "2kHz", "--q", "5", "--cap", "4p"], "--f0: '2kHz' is not a number such as 2k, 2000 or 2e3"),
])
def test_size_numbers_get_their_own_errors(monkeypatch, tmp_path, capsys, arguments, says):
    monkeypatch.setattr(cli.spice, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(build, "size", lambda *arguments: pytest.fail("a step ran"))
    assert cli.main(["size", *arguments]) == 2
    assert capsys.readouterr().err == f"kabis: {says}\n"


def test_an_option_in_place_of_a_number_is_still_a_usage_error(capsys):
    with pytest.raises(SystemExit) as exit:
        cli.main(["size", "--f0", "--q", "5", "--cap", "4p"])
    assert exit.value.code == 2
    assert capsys.readouterr().err == "kabis size: argument --f0: expected one argument\n"


@pytest.mark.parametrize("arguments, says", [
    (["curves", "--kind", "dapgf", "--order", "4", "--q", "5", "--f0", "-2k"], "--f0: '-2k' must be greater than zero"),
    (["curves", "--kind", "dapgf", "--order", "4", "--q", "-1"], "--q: '-1' must be greater than zero"),
    (["curves", "--kind", "dapgf", "--order", "-4", "--q", "5"], "--order -4: the order must be 1 or more"),
    (["trim", "--mc", "-3", "--seed", "1", "--corners", "tt"], "--mc: -3 must be 1 or more"),
])
def test_other_numbers_take_a_minus_sign_too(capsys, arguments, says):
    assert cli.main(arguments) == 2
    assert capsys.readouterr().err == f"kabis: {says}\n"


@pytest.mark.parametrize("argv, joined", [
    (["--f0", "-2k"], ["--f0=-2k"]),
    (["size", "--cap", "-4p", "--q", "5"], ["size", "--cap=-4p", "--q", "5"]),
    (["--f0", "--q", "5"], ["--f0", "--q", "5"]),
    (["--f0", "-h"], ["--f0", "-h"]),
    (["--f0", "-"], ["--f0", "-"]),
    (["--f0"], ["--f0"]),
    (["--channel", "-2k"], ["--channel", "-2k"]),
    (["--f0=-2k"], ["--f0=-2k"]),
])
def test_attach_values(argv, joined):
    assert cli.attach_values(argv) == joined


# LAYOUT CHECK EXIT STATUS
def run_check(*paths):
    return subprocess.run([sys.executable, "-m", "kabis.layout.check", *map(str, paths)], capture_output=True, text=True)


def test_check_of_a_missing_file_has_its_own_status(tmp_path):
    missing = tmp_path / "none.gds"
    done = run_check(missing)
    assert done.returncode == 2
    assert done.stdout.splitlines() == [
        f"{missing}: not checked: cannot open: No such file or directory",
        "layout check could not run: 1 of 1 file unreadable",
    ]


def test_check_of_an_unreadable_file_has_its_own_status(tmp_path, capsys):
    locked = tmp_path / "locked.gds"
    locked.write_bytes(b"\x00\x06\x00\x02")
    locked.chmod(0)
    if os.access(locked, os.R_OK):
        # root reads any file, so a garbled stream stands in for an unreadable one
        locked.write_bytes(b"GDS\n")
    assert check.main([str(locked)]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "layout check could not run: 1 of 1 file unreadable"


def test_check_of_a_faulty_and_an_unreadable_file(tmp_path, capsys):
    sizing = {"cell": "splitter_check", **json.loads((CASES / "splitter_sizing.json").read_text())}
    drawn = splitter.build_splitter(sizing)
    faulty = assembly.write_gds(drawn.top, tmp_path / "faulty.gds")
    layout = db.Layout()
    layout.read(str(faulty))
    top = layout.top_cell()
    ring = layout.cell("loop_ring")
    for instance in [one for one in top.each_inst() if one.cell_index == ring.cell_index()]:
        instance.delete()
    assembly.write_gds(top, faulty)

    assert check.main([str(faulty)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "layout check failed: 1 fault in 1 file"

    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"GDS\n")
    assert check.main([str(faulty), str(garbled)]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{faulty}: guard ring missing around row 4 of 4")
    assert lines[1] == f"{garbled}: not checked: not a GDS stream: it does not start with a HEADER record"
    assert lines[2] == "layout check could not run: 1 of 2 files unreadable; 1 fault in the others"


@pytest.mark.parametrize("voltage", [None, "0.8", 0.2, 1.6])
def test_splitter_benches_need_a_sane_core_input_voltage(built, capsys, voltage):
    path = build.core_sizing_path("f2k")
    values = json.loads(path.read_text())
    values["input_voltage"] = {} if voltage is None else {"tt 27 C": voltage}
    path.write_text(json.dumps(values))
    assert cli.main(["benches", "--channel", "f2k"]) == 2
    assert "input voltage" in capsys.readouterr().err


def test_splitter_benches_hold_the_copies_at_the_core_input_voltage(built):
    assert cli.main(["benches", "--channel", "f2k"]) == 0
    deck = (built / "benches" / "splitter_f2k" / "splitter_dc.sp").read_text()
    assert "Vuo iuo 0 dc 0.7998" in deck and "Vlo ilo 0 dc 0.7998" in deck
