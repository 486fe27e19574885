import copy
import json
import math
from dataclasses import fields
from pathlib import Path

import numpy as np
import pytest

from kabis import build, channels, cli, core, rules, sizing, spice
from kabis.core import Cap, CoreSizing
from kabis.dac import DacSizing
from kabis.sizing import Device, SplitterSizing

CASES = Path(__file__).parent / "cases" / "rules"
ROOT = Path(__file__).resolve().parents[1]


def case(name):
    return json.loads((CASES / f"{name}_f2k.json").read_text())


def sized(kind, values):
    """A sizing dataclass of the case's values, as the sizing returns it."""
    converted = {}
    for one in fields(kind):
        value = values[one.name]
        if isinstance(value, dict) and set(value) == {"w", "l", "fingers"}:
            value = Device(**value)
        elif isinstance(value, dict) and set(value) == {"side", "units"}:
            value = Cap(**value)
        converted[one.name] = value
    return kind(**converted)


def renamed(values, name):
    values = copy.deepcopy(values)
    values["cell"] = values["cell"].replace("f2k", name)
    return values


def held_core():
    """The f2k core with the headroom and the IQ matching that it misses put inside their limits."""
    values = case("core")
    for row in values["headroom"]:
        row["slack_v"] = max(row["slack_v"], 0.2)
    values["sigma_iq_ln"] = 0.055
    return values


# RANGE ON THE COMMAND LINE
INSIDE = [("--f0", "1k"), ("--f0", "8k"), ("--q", "1"), ("--q", "10"), ("--cap", "2p"), ("--cap", "8p"), ("--cap", "8000f")]
OUTSIDE = [("--f0", "999.99"), ("--f0", "8.00001k"), ("--q", "0.9999"), ("--q", "10.001"),
           ("--cap", "1.9999p"), ("--cap", "8.0001p")]
RANGES = {"--f0": "1 kHz to 8 kHz", "--q": "1 to 10", "--cap": "2 pF to 8 pF"}
NOMINAL = {"--f0": "2k", "--q": "5", "--cap": "4p"}


def arguments(**changed):
    values = NOMINAL | {f"--{key}": value for key, value in changed.items()}
    return [item for pair in values.items() for item in pair]


@pytest.mark.parametrize("option, text", INSIDE)
def test_target_just_inside_each_end_is_taken(option, text):
    values = NOMINAL | {option: text}
    target = channels.target(values["--f0"], values["--q"], values["--cap"], "edge")
    key = {"--f0": "f0_hz", "--q": "q", "--cap": "cap_f"}[option]
    assert getattr(target, key) == pytest.approx(channels.parse_number(text, option))


@pytest.mark.parametrize("option, text", OUTSIDE)
def test_target_just_outside_each_end_gives_the_range(option, text):
    values = NOMINAL | {option: text}
    with pytest.raises(channels.InputError) as error:
        channels.target(values["--f0"], values["--q"], values["--cap"], "edge")
    assert str(error.value) == f"{option}: {text} is outside the range of kabis size, {RANGES[option]}"


# RANGE IN A CHANNEL FILE
def channel_file(folder, name, **changed):
    values = {"f0_hz": "2000.0", "q": "5.0", "cap_f": "4e-12"} | changed
    (folder / f"{name}.toml").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


@pytest.mark.parametrize("key, value", [("f0_hz", "1000.0"), ("f0_hz", "8000"), ("q", "1"), ("q", "10.0"),
                                        ("cap_f", "2e-12"), ("cap_f", "8e-12")])
def test_channel_file_just_inside_each_end_loads(tmp_path, key, value):
    channel_file(tmp_path, "edge", **{key: value})
    assert getattr(channels.load("edge", tmp_path), key) == float(value)


@pytest.mark.parametrize("key, value, says", [
    ("f0_hz", "999.99", "f0_hz = 999.99 is outside the range of kabis size, 1 kHz to 8 kHz"),
    ("f0_hz", "8000.01", "f0_hz = 8000.01 is outside the range of kabis size, 1 kHz to 8 kHz"),
    ("q", "0.9999", "q = 0.9999 is outside the range of kabis size, 1 to 10"),
    ("q", "10.001", "q = 10.001 is outside the range of kabis size, 1 to 10"),
    ("cap_f", "1.9999e-12", "cap_f = 1.9999e-12 is outside the range of kabis size, 2 pF to 8 pF"),
    ("cap_f", "8.0001e-12", "cap_f = 8.0001e-12 is outside the range of kabis size, 2 pF to 8 pF"),
    ("cap_f", "4", "cap_f = 4 is outside the range of kabis size, 2 pF to 8 pF"),
    ("q", "5000", "q = 5000 is outside the range of kabis size, 1 to 10"),
    ("f0_hz", "2e12", "f0_hz = 2000000000000.0 is outside the range of kabis size, 1 kHz to 8 kHz"),
])
def test_channel_file_outside_the_range_fails_in_one_line(tmp_path, key, value, says):
    channel_file(tmp_path, "edge", **{key: value})
    with pytest.raises(channels.ChannelError) as error:
        channels.load("edge", tmp_path)
    assert str(error.value) == f"{tmp_path / 'edge.toml'}: {says}"


# CHANNEL NAMES
def test_channel_name_of_a_frequency():
    assert channels.name_for(2000.0) == "f2k"
    assert channels.name_for(6000.0) == "f6k"
    assert channels.name_for(3500.0) == "f3500"
    with pytest.raises(channels.InputError, match="give one with --name"):
        channels.name_for(2000.5)


def test_given_name_takes_the_place_of_the_frequency_name():
    assert channels.target("2000.5", "5", "4p", "mid").name == "mid"
    assert channels.target("2k", "5", "4p").name == "f2k"


@pytest.mark.parametrize("name", ["", "f2k;rm", "f 2k", "../f2k", "f2k.toml", "fé"])
def test_bad_given_name_fails(name):
    with pytest.raises(channels.ChannelError, match="bad channel name"):
        channels.target("2k", "5", "4p", name)


def test_claim_takes_the_file_that_holds_the_target(tmp_path):
    channel_file(tmp_path, "f2k")
    channel, new = channels.claim(channels.Channel("f2k", 2000.0, 5.0, 4e-12), tmp_path)
    assert (channel, new) == (channels.Channel("f2k", 2000.0, 5.0, 4e-12), False)


@pytest.mark.parametrize("changed", [{"q": 4.0}, {"cap_f": 5e-12}, {"f0_hz": 2000.01}])
def test_claim_refuses_another_target_under_the_name(tmp_path, changed):
    channel_file(tmp_path, "f2k")
    target = channels.Channel("f2k", **({"f0_hz": 2000.0, "q": 5.0, "cap_f": 4e-12} | changed))
    with pytest.raises(channels.InputError, match="give this one .* another name with --name") as error:
        channels.claim(target, tmp_path)
    assert "\n" not in str(error.value)


def test_claim_of_a_new_name_leaves_the_file_to_be_written(tmp_path):
    target = channels.Channel("fnew", 3500.0, 3.0, 2e-12)
    assert channels.claim(target, tmp_path) == (target, True)
    assert list(tmp_path.iterdir()) == []


def test_written_channel_reads_back_exactly(tmp_path):
    target = channels.Channel("mid", 3500.0, 3.3, 2.2e-12)
    path = channels.write(target, tmp_path)
    assert channels.load("mid", tmp_path) == target
    assert path.read_text().splitlines()[0] == 'name = "mid"'
    with pytest.raises(channels.InputError, match="appeared"):
        channels.write(target, tmp_path)


# RULES, ONE AT A TIME
def checks_of(rule, splitter=None, core_values=None, dacs=None):
    return rule(splitter or case("splitter"), core_values or case("core"), dacs or case("dac"))


def test_f2k_breaks_the_headroom_and_the_iq_matching():
    broken = rules.broken(rules.check(case("splitter"), case("core"), case("dac")))
    assert [one.line() for one in broken] == [
        "rule headroom broken: least VDS - VDSAT -41 mV, limit 150 mV, at core_f2k ff 70 C 1.62 V, IIN -5.09 nA, "
        "cascode XAC2, 14 of 48 rows under",
        "rule matching broken: sigma of ln(iq_ratio) 0.0645, limit 0.06, at core_f2k, Pelgrom over every device through the trim",
    ]


def test_every_rule_holds_on_the_mended_f2k():
    checks = rules.check(case("splitter"), held_core(), case("dac"))
    assert rules.broken(checks) == []
    assert [one.rule for one in checks] == ["weak inversion", "weak inversion", "loop pole", "input pole", "headroom",
                                            "matching", "matching", "area", "predicted Q", "DAC half step", "DAC half step"]


def test_rules_take_the_dataclasses_as_well():
    results = (sized(SplitterSizing, case("splitter")), sized(CoreSizing, case("core")),
               [sized(DacSizing, values) for values in case("dac")])
    assert rules.check(*results) == rules.check(case("splitter"), case("core"), case("dac"))


@pytest.mark.parametrize("factor, held", [(1.0, True), (1.001, False)])
def test_weak_inversion_of_the_core(factor, held):
    values = case("core")
    values["state_peak"] = values["density_limit"] * 160 * factor
    check = checks_of(rules.weak_inversion, core_values=values)[0]
    assert check.held is held and "core_f2k translinear PMOS 80/0.5" in check.where


@pytest.mark.parametrize("factor, held", [(1.0, True), (1.001, False)])
def test_weak_inversion_of_the_splitter(factor, held):
    values = case("splitter")
    values["loop_density"] = values["loop_density_limit"] * factor
    check = checks_of(rules.weak_inversion, splitter=values)[1]
    assert check.held is held and check.where.startswith("splitter_f2k loop PMOS")


def poles_with(changes):
    values = case("core")
    for row in values["poles"]:
        if row["node"] in changes:
            row["pole_hz"] = changes[row["node"]] * values["f0_hz"]
    return values


@pytest.mark.parametrize("ratio, held", [(40.0, True), (39.99, False)])
def test_loop_pole_just_at_and_past_40_w0(ratio, held):
    check = checks_of(rules.loop_poles, core_values=poles_with({"rb1": ratio}))[0]
    assert check.held is held and "node rb1" in check.where and check.figure == f"{ratio:.1f}"


@pytest.mark.parametrize("order", [("sb", "r2"), ("r2", "sb")])
def test_loop_pole_picks_the_least_in_both_orders(order):
    check = checks_of(rules.loop_poles, core_values=poles_with({order[0]: 30.0, order[1]: 35.0}))[0]
    assert not check.held and f"node {order[0]} " in check.where and "2 of 9 rows under" in check.where


@pytest.mark.parametrize("ratio, held", [(20.0, True), (19.99, False)])
def test_input_pole_just_at_and_past_20_f0(ratio, held):
    check = checks_of(rules.input_poles, core_values=poles_with({"iub": ratio}))[0]
    assert check.held is held and "node iub" in check.where


def test_input_rows_are_held_to_their_own_rule():
    values = poles_with({"iub": 30.0, "za": 25.0})
    assert checks_of(rules.loop_poles, core_values=values)[0].held
    check = checks_of(rules.input_poles, core_values=values)[0]
    assert check.held and "node za" in check.where


def headroom_with(slacks):
    values = held_core()
    for index, slack in slacks.items():
        values["headroom"][index]["slack_v"] = slack
    return values


@pytest.mark.parametrize("slack, held", [(0.150, True), (0.1499, False)])
def test_headroom_just_at_and_past_150_mv(slack, held):
    check = checks_of(rules.headroom, core_values=headroom_with({7: slack}))[0]
    assert check.held is held and "ff 0 C 1.8 V, IIN -5.09 nA, translinear XB2" in check.where


@pytest.mark.parametrize("order", [(3, 40), (40, 3)])
def test_headroom_picks_the_least_in_both_orders(order):
    check = checks_of(rules.headroom, core_values=headroom_with({order[0]: 0.100, order[1]: 0.120}))[0]
    worst = held_core()["headroom"][order[0]]
    assert check.figure == "100 mV" and f"{worst['group']} {worst['worst'].upper()}, 2 of 48" in check.where


def test_area_just_at_and_past_the_limit():
    splitter_area = rules.splitter_area_um2(case("splitter"))
    assert splitter_area == pytest.approx(4115.02, abs=0.01)
    values = case("core")
    rest = 60000.0 - splitter_area - sum(one["area_um2"] for one in case("dac"))
    for margin, held in ((-0.01, True), (0.01, False)):
        values["area_um2"] = rest + margin
        check = checks_of(rules.area, core_values=values)[0]
        assert check.held is held and "dac_f2k_iq 4,933" in check.where


def test_area_of_f2k_against_hand_sum():
    check = checks_of(rules.area)[0]
    assert check.figure == f"{4115.02 + 23159.04 + 5040.92 + 4932.92:,.0f} um^2" and check.held


@pytest.mark.parametrize("predicted", [0.0, -0.816])
def test_predicted_q_that_is_not_positive_breaks(predicted):
    values = case("core")
    values["q_predicted"] = predicted
    check = checks_of(rules.predicted_q, core_values=values)[0]
    assert not check.held and check.limit == "above 0"


@pytest.mark.parametrize("end, factor, held", [("range_high", 1 - 1e-9, True), ("range_high", 1.001, False),
                                               ("range_low", 1.001, True), ("range_low", 0.999, False)])
def test_target_q_at_each_end_of_the_iq_dac_reach(end, factor, held):
    values = case("core")
    values["q_predicted"] = 5.0 * case("dac")[1][end] * factor
    check = checks_of(rules.predicted_q, core_values=values)[0]
    assert check.held is held and check.figure == "5"


def test_reach_of_f2k_against_hand_values():
    check = checks_of(rules.predicted_q)[0]
    assert check.limit == f"{6.450529 / 1.972374:.2f} to {6.450529 / 0.860673:.2f}" and check.held


@pytest.mark.parametrize("current, sigma, held", [("io", 0.05, True), ("io", 0.0501, False),
                                                  ("iq", 0.06, True), ("iq", 0.0601, False)])
def test_sigma_just_at_and_past_the_budget(current, sigma, held):
    values = held_core()
    values[f"sigma_{current}_ln"] = sigma
    checks = {one.quantity: one for one in checks_of(rules.matching, core_values=values)}
    assert checks[f"sigma of ln({current}_ratio)"].held is held


@pytest.mark.parametrize("index, step, held", [(0, 1.9, True), (0, 1.901, False), (1, 2.1, True), (1, 2.101, False)])
def test_half_step_just_at_and_past_the_plan_limit(index, step, held):
    dacs = case("dac")
    dacs[index]["half_step_pct"] = step
    checks = checks_of(rules.half_step, dacs=dacs)
    assert [one.held for one in checks] == [held if k == index else True for k in range(2)]


def test_half_step_limit_other_than_the_plan_fails():
    dacs = case("dac")
    dacs[0]["half_step_limit_pct"] = 2.0
    with pytest.raises(rules.RuleError, match="not the plan's 1.9"):
        checks_of(rules.half_step, dacs=dacs)


# MISSING AND GARBLED FIELDS
DELETE = object()


@pytest.mark.parametrize("part, path, value", [
    ("core", ["headroom"], DELETE), ("core", ["headroom"], []), ("core", ["headroom", 5, "slack_v"], "0.2"),
    ("core", ["headroom", 5, "slack_v"], math.nan), ("core", ["headroom", 0, "slack_v"], DELETE),
    ("core", ["poles"], DELETE), ("core", ["poles", 2, "pole_hz"], 0.0), ("core", ["poles", 2, "path"], None),
    ("core", ["poles"], {"node": "sa"}), ("core", ["q_predicted"], None), ("core", ["q_predicted"], DELETE),
    ("core", ["sigma_iq_ln"], True), ("core", ["sigma_io_ln"], -0.01), ("core", ["area_um2"], 0.0),
    ("core", ["translinear"], "80/0.5"), ("core", ["state_peak"], DELETE), ("core", ["density_limit"], math.inf),
    ("core", ["cell"], DELETE), ("splitter", ["loop_density"], DELETE), ("splitter", ["loop"], DELETE),
    ("dac", [1], DELETE), ("dac", [1, "current"], "io"), ("dac", [1, "range_low"], 2.5),
    ("dac", [0, "half_step_pct"], "1.85"), ("dac", [0, "area_um2"], DELETE),
])
def test_missing_or_garbled_field_fails(part, path, value):
    values = {"splitter": case("splitter"), "core": case("core"), "dac": case("dac")}
    holder = values[part]
    for key in path[:-1]:
        holder = holder[key]
    if value is DELETE:
        del holder[path[-1]]
    else:
        holder[path[-1]] = value
    with pytest.raises(rules.RuleError):
        rules.check(values["splitter"], values["core"], values["dac"])


def test_garbled_sizings_fail():
    with pytest.raises(rules.RuleError):
        rules.check(case("splitter"), "core_f2k", case("dac"))
    with pytest.raises(rules.RuleError):
        rules.check(case("splitter"), case("core"), {"io": case("dac")[0]})


def test_rules_table_replaces_its_own_section():
    checks = rules.check_core(case("splitter"), case("core"))
    first = rules.with_table("# Sizing\n\n| a | b |\n", checks, rules.PENDING)
    assert first.count("## Rules") == 1 and first.count("not checked until the DAC step") == 3
    second = rules.with_table(first, rules.check(case("splitter"), case("core"), case("dac")))
    assert second.count("## Rules") == 1 and "not checked" not in second
    assert second.startswith("# Sizing\n\n| a | b |\n\n## Rules\n")
    assert "| headroom | least VDS - VDSAT | -41 mV | 150 mV |" in second


# PROGRESS
def test_progress_gives_each_step_its_own_time():
    lines, times = [], iter([10.0, 12.5, 12.5, 100.25])
    progress = build.Progress(lines.append, clock=lambda: next(times))
    progress("splitter: sweeps")
    progress("core: pole table")
    progress("core: headroom")
    assert lines == ["  splitter: sweeps (2.5 s)", "  core: pole table (0.0 s)", "  core: headroom (87.8 s)"]


def test_core_sizing_reports_every_step(tmp_path, monkeypatch):
    class Sweep:
        current = np.logspace(-12, -7, 50)
        vsg = np.linspace(0.2, 0.6, 50)

    w0 = 2 * math.pi * 2000.0
    matrix = np.diag([1j * w0 * 4.2e-12] * 4)
    monkeypatch.setattr(core, "sweep_pfet", lambda *args, **kwargs: Sweep())
    monkeypatch.setattr(core, "io_for", lambda f0_hz, sweep, capacitance: (1.8e-9, 1.33))
    monkeypatch.setattr(core, "admittance", lambda *args: (matrix, {"v(g1u)": 0.9}))
    monkeypatch.setattr(core, "kit_sigma_pct", lambda *args: 2.0)
    monkeypatch.setattr(core, "pole_table", lambda *args: [{"node": node, "path": "a", "pole_hz": 1e6, "ratio": 80.0}
                                                           for node in core.TRANSLINEAR_NODES + core.RESULT_NODES])
    monkeypatch.setattr(core, "clamp_leak", lambda *args: (1e-12, 1e-12))
    monkeypatch.setattr(core, "admittance_q", lambda *args: (2000.0, 6.0))
    monkeypatch.setattr(core, "render_splitter", lambda values: "")
    monkeypatch.setattr(core.mismatch, "sensitivity_table",
                        lambda *args: ([{"count": 2, "io_part": 0.01, "iq_part": 0.02}], None))
    monkeypatch.setattr(core, "headroom", lambda *args: [])
    monkeypatch.setattr(core, "run_op", lambda *args, **kwargs: {"v(iu)": 0.8, "v(io)": 0.86, "v(iq)": 0.3})
    steps = []
    result = core.size_core(channels.Channel("f2k", 2000.0, 5.0, 4e-12), case("splitter"), tmp_path, progress=steps.append)
    assert result.io_steps == 1
    assert [step.split(",")[0] for step in steps] == [
        "core: translinear sweep and admittance run 1 at L = 0.5 um", "core: translinear sweep 2", "core: pole table", "core: kit mismatch of the state device", "core: clamp leak",
        "core: mismatch table", "core: headroom", "core: input and reference voltages at 3 corners",
    ]


# KABIS SIZE, WITH THE SIZING FAKED
@pytest.fixture
def project(tmp_path, monkeypatch):
    """Channel files and a build folder in tmp_path, and a sizing that returns the f2k case for any channel."""
    folder = tmp_path / "channels"
    folder.mkdir()
    for name in ("f2k", "f6k"):
        (folder / f"{name}.toml").write_text((ROOT / "channels" / f"{name}.toml").read_text())
    monkeypatch.setattr(channels, "CHANNELS", folder)
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(spice, "pdk_root", lambda: tmp_path)
    state = {"core": case("core"), "calls": []}

    def size(channel, progress):
        state["calls"].append(channel)
        progress("splitter: faked")
        return sized(SplitterSizing, renamed(case("splitter"), channel.name))

    def size_core(channel, splitter_values, progress):
        progress("core: faked")
        return sized(CoreSizing, renamed(state["core"], channel.name))

    def size_dacs(channel_name, core_values, progress, splitter_values=None):
        return [sized(DacSizing, renamed(values, channel_name)) for values in case("dac")]

    def finish_block(channel_name, results, progress=build.quiet):
        path = build.BUILD / channel_name / f"biquad_{channel_name}.spice"
        path.write_text("* block\n")
        return [path]

    monkeypatch.setattr(build, "size", size)
    monkeypatch.setattr(build, "size_core", size_core)
    monkeypatch.setattr(build, "size_dacs", size_dacs)
    monkeypatch.setattr(build, "finish_block", finish_block)
    state["root"] = tmp_path
    return state


def written(root):
    build_folder = root / "build"
    return sorted(path.relative_to(root) for path in build_folder.rglob("*") if path.is_file()) if build_folder.exists() else []


def test_size_of_f2k_refuses_with_a_line_a_broken_rule(project, capsys):
    assert cli.main(["size", *arguments()]) == 4
    out, err = capsys.readouterr()
    assert err.splitlines() == [
        "kabis: rule headroom broken: least VDS - VDSAT -41 mV, limit 150 mV, at core_f2k ff 70 C 1.62 V, IIN -5.09 nA, "
        "cascode XAC2, 14 of 48 rows under",
        "kabis: rule matching broken: sigma of ln(iq_ratio) 0.0645, limit 0.06, at core_f2k, Pelgrom over every device through the trim",
    ]
    assert "  rules: 9 of 11 checks held" in " ".join(out.splitlines())
    assert written(project["root"]) == []


def test_refused_new_target_leaves_no_channel_file(project, capsys):
    assert cli.main(["size", *arguments(), "--name", "two"]) == 4
    assert not (project["root"] / "channels" / "two.toml").exists()
    assert written(project["root"]) == []


def test_new_target_writes_its_channel_file_first_and_then_its_sizing(project, capsys):
    project["core"] = held_core()
    assert cli.main(["size", *arguments(f0="3.5k", q="3", cap="2p")]) == 0
    out = capsys.readouterr().out.splitlines()
    path = project["root"] / "channels" / "f3500.toml"
    assert channels.load("f3500", path.parent) == channels.Channel("f3500", 3500.0, 3.0, 2e-12)
    assert project["calls"] == [channels.Channel("f3500", 3500.0, 3.0, 2e-12)]
    assert out[0].startswith("kabis size: channel f3500 (f0 3500 Hz, Q 3, C 2 pF)")
    assert out[1].startswith("  splitter: faked (") and out[2].startswith("  core: faked (")
    assert out[3].startswith("  rules: 11 of 11 checks held (")
    assert "wrote channels/f3500.toml" in out

    folder = project["root"] / "build" / "f3500"
    order = [path, folder / "splitter_f3500.json", folder / "core_f3500.json", folder / "dac_f3500.json"]
    times = [one.stat().st_mtime_ns for one in order]
    assert times == sorted(times)
    report = (folder / "sizing.md").read_text()
    assert report.count("## Rules") == 1 and "| broken |" not in report and "not checked" not in report
    assert {"core_f3500.spice", "splitter_f3500.spice", "dac_f3500_io.spice", "dac_f3500_iq.spice",
            "biquad_f3500.spice"} <= {one.name for one in folder.iterdir()}


def test_same_target_under_its_own_name_sizes_as_before(project, capsys):
    project["core"] = held_core()
    before = (project["root"] / "channels" / "f2k.toml").read_text()
    assert cli.main(["size", *arguments(), "--name", "f2k"]) == 0
    assert (project["root"] / "channels" / "f2k.toml").read_text() == before
    assert "wrote channels/f2k.toml" not in capsys.readouterr().out
    assert (project["root"] / "build" / "f2k" / "core_f2k.json").is_file()


def test_another_target_under_an_existing_name_asks_for_another_name(project, capsys):
    assert cli.main(["size", *arguments(q="3")]) == 2
    err = capsys.readouterr().err
    assert err == ("kabis: channels/f2k.toml holds another target (f0 2000 Hz, Q 5, C 4 pF); "
                   "give this one (f0 2000 Hz, Q 3, C 4 pF) another name with --name\n")
    assert project["calls"] == [] and written(project["root"]) == []


def test_a_failed_write_takes_the_new_channel_file_back(project, capsys, monkeypatch):
    project["core"] = held_core()

    def finish_block(channel_name, results, progress=build.quiet):
        raise spice.SimulationError("biquad_two: the operating point did not converge")

    monkeypatch.setattr(build, "finish_block", finish_block)
    assert cli.main(["size", *arguments(), "--name", "two"]) == 2
    assert capsys.readouterr().err == "kabis: biquad_two: the operating point did not converge\n"
    assert not (project["root"] / "channels" / "two.toml").exists()


@pytest.mark.parametrize("option, text", OUTSIDE)
def test_size_outside_the_range_fails_before_the_sizing(project, capsys, option, text):
    assert cli.main(["size", *arguments(**{option[2:]: text}), "--name", "edge"]) == 2
    assert capsys.readouterr().err == f"kabis: {option}: {text} is outside the range of kabis size, {RANGES[option]}\n"
    assert project["calls"] == []


@pytest.mark.parametrize("option, text", INSIDE)
def test_size_inside_the_range_reaches_the_sizing(project, capsys, option, text):
    project["core"] = held_core()
    assert cli.main(["size", *arguments(**{option[2:]: text}), "--name", "edge"]) == 0
    assert len(project["calls"]) == 1


@pytest.mark.parametrize("key, value", [("cap_f", "4"), ("q", "5000"), ("f0_hz", "2e12")])
def test_step_commands_refuse_a_channel_file_outside_the_range(project, capsys, key, value):
    channel_file(project["root"] / "channels", "slip", **{key: value})
    for command in ("netlist", "core", "dac", "layout"):
        assert cli.main([command, "--channel", "slip"]) == 2
        err = capsys.readouterr().err
        assert len(err.splitlines()) == 1 and "is outside the range of kabis size" in err
    assert project["calls"] == [] and written(project["root"]) == []


# STEP COMMANDS WRITE THE VERDICTS WITHOUT REFUSING
def test_core_and_dac_steps_write_the_rules_table(project, capsys):
    folder = project["root"] / "build" / "f2k"
    folder.mkdir(parents=True)
    build.sizing_path("f2k").write_text(json.dumps(case("splitter")))
    assert cli.main(["core", "--channel", "f2k"]) == 0
    report = (folder / "sizing.md").read_text()
    assert "| headroom | least VDS - VDSAT | -41 mV | 150 mV |" in report and report.count("not checked until the DAC step") == 3

    assert cli.main(["dac", "--channel", "f2k"]) == 0
    report = (folder / "sizing.md").read_text()
    assert report.count("## Rules") == 1 and "not checked" not in report
    assert report.count("| broken |") == 2 and "| area | block estimate | 37,248 um^2 |" in report
    assert "wrote build/f2k/sizing.md" in capsys.readouterr().out


def test_dac_step_without_the_core_report_fails(project, capsys):
    folder = project["root"] / "build" / "f2k"
    folder.mkdir(parents=True)
    build.sizing_path("f2k").write_text(json.dumps(case("splitter")))
    build.core_sizing_path("f2k").write_text(json.dumps(case("core")))
    assert cli.main(["dac", "--channel", "f2k"]) == 2
    assert "sizing.md is missing" in capsys.readouterr().err
