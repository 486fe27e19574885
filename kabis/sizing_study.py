import argparse
import math
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import benches, build, channels, core, post, rules, sizing, spice, trim, workers
from .measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FOLDER = build.BUILD / "sizing_study"
BEGIN = "<!-- sizing study table: begin -->"
END = "<!-- sizing study table: end -->"

# GRID
# The ends and middles of the range (f0 and Q at their geometric middles), f2k and f6k of the specification, and
# the faces' centres.
MIDDLE = (2800.0, 3.2, 4e-12)
GRID = (
    (1000.0, 1.0, 2e-12), (1000.0, 1.0, 8e-12), (1000.0, 10.0, 2e-12), (1000.0, 10.0, 8e-12),
    (8000.0, 1.0, 2e-12), (8000.0, 1.0, 8e-12), (8000.0, 10.0, 2e-12), (8000.0, 10.0, 8e-12),
    MIDDLE, (2000.0, 5.0, 4e-12), (6000.0, 5.0, 4e-12),
    (1000.0, 3.2, 4e-12), (8000.0, 3.2, 4e-12), (2800.0, 1.0, 4e-12), (2800.0, 10.0, 4e-12),
    (2800.0, 3.2, 2e-12), (2800.0, 3.2, 8e-12), (8000.0, 5.0, 2e-12),
)

# MONTE CARLO AT THE ENDS
# The smallest C at the highest f0, where the devices are smallest and the currents largest over C.
MONTE_CARLO = ((8000.0, 5.0, 2e-12),)
SAMPLES = 10
SEED = 1

# FIGURES THAT THE SIZING MUST LAND
F0_LIMIT_PCT = 5.0           # untrimmed f0 against the target
Q_LIMIT_PCT = 10.0           # Q from the BP peak against the predicted Q
SIGMA_BUDGET = {"io": core.SIGMA_IO_BUDGET, "iq": core.SIGMA_IQ_BUDGET}


@dataclass
class Target:
    name: str
    f0_hz: float
    q: float
    cap_f: float

    @property
    def channel(self):
        return channels.Channel(self.name, self.f0_hz, self.q, self.cap_f)

    def described(self):
        return f"{self.f0_hz / 1e3:g} kHz, Q {self.q:g}, {self.cap_f * 1e12:g} pF"


@dataclass
class Outcome:
    target: Target
    seconds: float = 0.0
    error: str = ""
    broken: list = field(default_factory=list)
    q_predicted: float = math.nan
    q_reach: tuple = (math.nan, math.nan)
    area_um2: float = math.nan
    f0_error_pct: float = math.nan
    q_measured: float = math.nan
    input_pole_khz: float = math.nan
    sigma_ln: dict = field(default_factory=dict)


def targets(grid=GRID):
    return [Target(f"study{index:02d}", *values) for index, values in enumerate(grid, 1)]


# MEASUREMENT
def ac_deck(target, splitter_values, core_result, folder):
    """The core's .ac deck at tt with its ideal Io and IQ sources, fed by the schematic splitter."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "splitter.spice").write_text(sizing.render_splitter(splitter_values))
    (folder / "core.spice").write_text(core.render(core_result))
    preamble = [f".lib {spice.model_library()} tt", ".param vdd=1.8", ".temp 27",
                f".include {(folder / 'splitter.spice').resolve()}", f".include {(folder / 'core.spice').resolve()}"]
    return benches.render_core("core_ac", preamble, cell=core_result.cell, splitter=splitter_values["cell"],
                               ibias=splitter_values["ibias"], io=core_result.io, iq=core_result.iq,
                               f0=core_result.f0_hz, q=core_result.q, q_predicted=core_result.q_predicted,
                               state_gate_v=core_result.state_gate_v)


def measure_ac(target, splitter_values, core_result, folder):
    spice.run(ac_deck(target, splitter_values, core_result, folder), folder, "core_ac")
    figures, _ = post.core_ac(folder, None)
    return figures


def trim_deck(splitter_values, core_result, folder):
    """The core's trim search, as its sign-off bench, whose header the Monte Carlo runs put in front."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = sizing.render_splitter(splitter_values) + core.render(core_result)
    deck = benches.render_core("core_trim", cell=core_result.cell, splitter=splitter_values["cell"],
                               ibias=splitter_values["ibias"], io=core_result.io, iq=core_result.iq,
                               f0=core_result.f0_hz, q=core_result.q, q_predicted=core_result.q_predicted,
                               state_gate_v=core_result.state_gate_v)
    return cells, trim.deck_body(deck)


def monte_carlo(splitter_values, core_result, folder, samples=SAMPLES, seed=SEED):
    """sigma of ln(io_ratio) and ln(iq_ratio) over Monte Carlo samples of the core's trim search at tt."""
    cells, body = trim_deck(splitter_values, core_result, folder)
    corner = trim.CORNERS["tt"]
    ratios = {"io": [], "iq": []}
    for sample in range(samples):
        run_folder = Path(folder) / f"sample_{sample + 1}"
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / ".spiceinit").write_text(trim.SPICEINIT)
        (run_folder / "cells.spice").write_text(cells)
        deck = trim.header(corner, seed + sample, spice.pdk_root()) + body + trim.trailer()
        spice.run(deck, run_folder, "core_trim")
        figures, _ = post.core_trim(run_folder, None)
        for current in ratios:
            ratios[current].append(figures[f"{current}_ratio"])
    return {current: sigma_ln(values) for current, values in ratios.items()}


def sigma_ln(values):
    """Sample standard deviation of ln(values); at least two positive values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"sigma of ln needs two or more positive values, not {values.tolist()}")
    return float(np.std(np.log(values), ddof=1))


# ONE TARGET
def study(target, folder, monte_carlo_targets=MONTE_CARLO):
    outcome = Outcome(target)
    start = time.monotonic()
    folder = Path(folder) / target.name
    try:
        channel = target.channel
        splitter = build.size(channel)
        splitter_values = asdict(splitter)
        core_result = build.size_core(channel, splitter_values)
        outcome.q_predicted = core_result.q_predicted
        outcome.area_um2 = core_result.area_um2
        try:
            dacs = build.size_dacs(target.name, asdict(core_result), splitter_values=splitter_values)
        except channels.InputError as error:
            dacs = None
            outcome.error = f"DACs not sized: {error}"
        checks = rules.check(splitter, core_result, dacs) if dacs else rules.check_core(splitter_values, core_result)
        outcome.broken = [check for check in rules.broken(checks)]
        if dacs:
            iq = next(dac for dac in dacs if dac.current == "iq")
            outcome.q_reach = (core_result.q_predicted / iq.range_high, core_result.q_predicted / iq.range_low)
        figures = measure_ac(target, splitter_values, core_result, folder / "ac")
        outcome.f0_error_pct = figures.get("f0_error_pct", math.nan)
        outcome.q_measured = figures.get("q_measured", math.nan)
        outcome.input_pole_khz = figures.get("input_pole_khz", math.nan)
        if (target.f0_hz, target.q, target.cap_f) in monte_carlo_targets:
            outcome.sigma_ln = monte_carlo(splitter_values, core_result, folder / "monte_carlo")
    except (channels.InputError, spice.SimulationError, MeasureError, FileNotFoundError, ValueError) as error:
        outcome.error = "; ".join(filter(None, [outcome.error, str(error)]))
    outcome.seconds = time.monotonic() - start
    return outcome


# VERDICTS
def misses(outcome):
    """The figures of one target that the sizing must land and did not, as short phrases; none when it landed."""
    found = []
    f0_error, q_measured, q_predicted = outcome.f0_error_pct, outcome.q_measured, outcome.q_predicted
    if not math.isfinite(f0_error):
        found.append("untrimmed f0 not measured")
    elif abs(f0_error) > F0_LIMIT_PCT:
        found.append(f"untrimmed f0 {f0_error:+.1f} %")
    if not (math.isfinite(q_predicted) and q_predicted > 0):
        found.append("no positive predicted Q")
    elif not math.isfinite(q_measured):
        found.append("Q not measured")
    elif abs(q_measured / q_predicted - 1) * 100 > Q_LIMIT_PCT:
        found.append(f"Q {100 * (q_measured / q_predicted - 1):+.1f} % of the predicted")
    low, high = outcome.q_reach
    if not (math.isfinite(low) and math.isfinite(high)):
        found.append("IQ DAC reach not known")
    elif not low <= outcome.target.q <= high:
        found.append(f"target Q outside the IQ DAC's reach {low:.2f} to {high:.2f}")
    for current, value in sorted(outcome.sigma_ln.items()):
        if not value <= SIGMA_BUDGET[current]:
            found.append(f"sigma ln {current}_ratio {value:.3f} over {SIGMA_BUDGET[current]:g}")
    return found


def cell(value, digits):
    if not math.isfinite(value):
        return "not measured"
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def table(outcomes):
    lines = ["| Target | f0 | Q | C | Sizing (s) | Untrimmed f0 (%) | Q measured | Q predicted | Q measured over predicted (%) "
             "| Input pole (kHz) | Area of the core (um^2) | Broken rules | Misses |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for outcome in outcomes:
        target = outcome.target
        ratio = 100 * (outcome.q_measured / outcome.q_predicted - 1) if outcome.q_predicted > 0 else math.nan
        broken = ", ".join(sorted({check.rule for check in outcome.broken})) or ("not checked" if outcome.error and not
                                                                                 math.isfinite(outcome.q_predicted) else "none")
        found = misses(outcome)
        if outcome.error:
            found.append(outcome.error.replace(f"{ROOT}/", ""))
        lines.append(f"| {target.name} | {target.f0_hz / 1e3:g} kHz | {target.q:g} | {target.cap_f * 1e12:g} pF | "
                     f"{outcome.seconds:.0f} | {cell(outcome.f0_error_pct, 1)} | {cell(outcome.q_measured, 2)} | "
                     f"{cell(outcome.q_predicted, 2)} | {cell(ratio, 1)} | {cell(outcome.input_pole_khz, 1)} | "
                     f"{cell(outcome.area_um2, 0)} | {broken} | {'; '.join(found) or 'none'} |")
    return lines


def monte_carlo_lines(outcomes):
    lines = []
    for outcome in outcomes:
        if outcome.sigma_ln:
            figures = ", ".join(f"sigma of ln({current}_ratio) {value:.3f} against {SIGMA_BUDGET[current]:g}"
                                for current, value in sorted(outcome.sigma_ln.items()))
            lines.append(f"- {outcome.target.name} ({outcome.target.described()}), {SAMPLES} samples at tt from "
                         f"seed {SEED}: {figures}")
    return lines


def section(outcomes, commit, date):
    """The Markdown that goes between the markers of the sizing note."""
    landed = sum(1 for outcome in outcomes if not misses(outcome) and not outcome.error)
    refused = sum(1 for outcome in outcomes if outcome.broken)
    return "\n".join([
        BEGIN,
        f"Written by `make sizing-study` (python3 -m kabis.sizing_study) on commit {commit}, {date}. Each target was "
        "sized by the steps of `kabis size` and measured by .ac at tt on the schematic of its core, fed by ideal Io and "
        "IQ at the sized values and by the schematic splitter.",
        "",
        *table(outcomes),
        "",
        f"{landed} of {len(outcomes)} targets landed every figure; {refused} broke one or more refusal rules, "
        "on which `kabis size` refuses them.",
        "",
        *(monte_carlo_lines(outcomes) or ["- no Monte Carlo run"]),
        END,
    ]) + "\n"


def replace_section(text, new):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise channels.InputError(f"the sizing note needs one line {BEGIN} and then one line {END}")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    return head + new.rstrip("\n") + tail


# COMMAND
def commit_of(root=ROOT):
    result = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode:
        raise channels.InputError(f"no git commit in {root}: {result.stderr.strip()}")
    return result.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kabis.sizing_study",
                                     description="size a grid of targets and measure each by .ac at tt")
    parser.add_argument("--targets", type=int, default=2, help="targets sized at once (2)")
    parser.add_argument("--note", default=str(ROOT / "doc" / "sizing.md"), help="sizing note whose table is replaced")
    parser.add_argument("--only", help="names of targets, comma separated (all)")
    args = parser.parse_args(argv)
    try:
        spice.pdk_root()
        count = workers.parse(str(args.targets), "--targets")
        chosen = targets()
        if args.only:
            names = set(args.only.split(","))
            chosen = [target for target in chosen if target.name in names]
            if not chosen:
                raise channels.InputError(f"--only {args.only}: no such target")
        note = Path(args.note)
        text = note.read_text()
        replace_section(text, f"{BEGIN}\n{END}\n")
        commit = commit_of()
    except (channels.InputError, spice.SimulationError, OSError) as error:
        print(f"sizing study: {error}", file=sys.stderr)
        return 2

    print(f"sizing study: {len(chosen)} targets, {count} at a time, in {FOLDER}", flush=True)
    with ThreadPoolExecutor(max_workers=count) as pool:
        outcomes = []
        for outcome in pool.map(lambda target: study(target, FOLDER), chosen):
            outcomes.append(outcome)
            print(f"{outcome.target.name} ({outcome.target.described()}): {outcome.seconds:.0f} s, "
                  f"{'; '.join(misses(outcome) + ([outcome.error] if outcome.error else [])) or 'landed'}", flush=True)
    note.write_text(replace_section(text, section(outcomes, commit, time.strftime("%Y-%m-%d"))))
    print(f"wrote {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
