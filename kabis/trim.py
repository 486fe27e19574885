import csv
import io
import math
import os
import re
import shutil
import signal
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

from . import build, channels, post, spice
from .files import write_atomic

BENCH = "trim"
CODES = 32
VDD = 1.8
RELTOL = "1e-4"

# A code pair whose f0 lies outside the fine sweep fails this measure, and the search scores it instead
MAY_FAIL = ("f0_found",)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

COLUMNS = ("corner", "sample", "seed", "io_code", "iq_code", "f0_error_pct", "bp_peak_db", "untrimmed_f0_hz",
           "trimmable", "cpu_s")


class TrimError(spice.SimulationError):
    pass


# CORNERS
@dataclass(frozen=True)
class Corner:
    name: str
    signoff: str
    process: str
    temp: int
    res: str | None = None
    cap: str | None = None


CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", "tt", 27),
    Corner("ss", "ss_hot", "ss", 70, "high", "high"),
    Corner("ff", "ff_cold", "ff", 0, "low", "low"),
)}


def parse_corners(text):
    names = [name.strip() for name in text.split(",")]
    known = ", ".join(CORNERS)
    for name in names:
        if name not in CORNERS:
            raise channels.InputError(f"--corners: unknown corner {name!r}; the corners are {known}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise channels.InputError(f"--corners: {', '.join(repeated)} given twice")
    return [CORNERS[name] for name in names]


def parse_whole(text, name, least):
    if not re.fullmatch(r"[-+]?\d+", text.strip()):
        raise channels.InputError(f"{name}: {text!r} is not a whole number")
    value = int(text)
    if value < least:
        raise channels.InputError(f"{name}: {value} must be {least} or more")
    return value


def default_workers():
    return max(1, (os.cpu_count() or 1) // 2)


# HEADER
# The sign-off's header and closing lines of a Monte Carlo run, with its corner's models, seed and supply.
PARAMETERS = (".param MC_MM_SWITCH=1", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1")
MODELS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def model_files(corner, pdk_root):
    folder = f"{pdk_root}/sky130A/libs.tech/combined"
    rescap = f"res_{corner.res or 'typical'}__cap_{corner.cap or 'typical'}"
    return [
        f"{folder}/continuous/parameters_fet_{corner.process}.spice",
        f"{folder}/continuous/parameters_res_{corner.res or 'nom'}.spice",
        f"{folder}/continuous/parameters_cap_{corner.cap or 'nom'}.spice",
        *(f"{folder}/continuous/{name}.spice" for name in MODELS),
        f"{folder}/corners/{corner.process}.spice",
        f"{folder}/corners/{corner.process}/specialized_cells.spice",
        f"{folder}/rescap/{rescap}.spice",
        f"{folder}/rescap/{rescap}__lin.spice",
    ]


def title(corner):
    words = [corner.process, f"{VDD:g} V", f"{corner.temp} C"]
    if corner.res:
        words += [f"res {corner.res}", f"cap {corner.cap}"]
    return "* run at " + ", ".join(words)


def header(corner, seed, pdk_root):
    lines = [title(corner), *PARAMETERS, *(f".include {path}" for path in model_files(corner, pdk_root)),
             f".option seed={seed} reltol={RELTOL}", f".temp {corner.temp}", f".param vdd={VDD:g}", ".include cells.spice"]
    return "\n".join(lines) + "\n"


def trailer():
    # The sign-off repeats its parameters after the deck and adds 100 spare ones; both are copied as it writes them
    spares = " ".join(f"signoff_spare{index}=0" for index in range(100))
    return "\n".join([f".param vdd={VDD:g}", *PARAMETERS, f".param {spares}", ".end"]) + "\n"


def deck_body(text):
    """The deck without its title line and its .end, which the header and the closing lines replace."""
    lines = text.splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    while lines and not lines[-1].strip():
        lines.pop()
    return "\n".join(lines) + "\n"


# TRIM DATA
@dataclass(frozen=True)
class Trimmed:
    io_code: int
    iq_code: int
    f0_hz: float
    peak_db: float
    score: float
    untrimmed_f0_hz: float
    inside: bool = None      # both rows inside the bench's windows, when its params were read

    @property
    def trimmable(self):
        if self.inside is not None:
            return self.inside
        return self.f0_hz > 0 and self.score <= 1


def parse_line(line, where):
    """One line of trim.data: tag, Io code, IQ code, f0 in Hz (0 for no crossing), peak in dB and score."""
    fields = line.split()
    if len(fields) != 6:
        raise TrimError(f"{where}: {line.strip()!r} has {len(fields)} fields, not 6 (tag, codes, f0, peak, score)")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise TrimError(f"{where}: {line.strip()!r} is not six numbers") from None
    if not all(math.isfinite(value) for value in values):
        raise TrimError(f"{where}: {line.strip()!r} holds a value that is not finite")
    tag, io_code, iq_code, f0_hz, peak_db, score = values
    if tag not in (0, 1, 2, 3, 4):
        raise TrimError(f"{where}: tag {fields[0]} is not 0, 1, 2, 3 or 4")
    for name, code, text in (("Io", io_code, fields[1]), ("IQ", iq_code, fields[2])):
        if not code.is_integer() or not 0 <= code < CODES:
            raise TrimError(f"{where}: {name} code {text} is not a code from 0 to {CODES - 1}")
    if f0_hz < 0:
        raise TrimError(f"{where}: f0 {fields[3]} Hz is negative")
    if score < 0:
        raise TrimError(f"{where}: score {fields[5]} is negative")
    return int(tag), int(io_code), int(iq_code), f0_hz, peak_db, score


def parse_trim_data(text, source="trim.data"):
    """The trimmed codes from the last line (tag 3) and the untrimmed f0 from the first (tag 0)."""
    rows = [parse_line(line, f"{source}, line {number}")
            for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise TrimError(f"{source}: no lines")
    if rows[0][0] != 0:
        raise TrimError(f"{source}: the first line is not the untrimmed run (tag 0)")
    if rows[-1][0] != 3:
        raise TrimError(f"{source}: the last line is not the trimmed codes (tag 3), so the search did not finish")
    if [row[0] for row in rows].count(3) != 1:
        raise TrimError(f"{source}: more than one line of trimmed codes (tag 3)")
    _, io_code, iq_code, f0_hz, peak_db, score = rows[-1]
    return Trimmed(io_code, iq_code, f0_hz, peak_db, score, rows[0][3])


WINDOW_PARAMS = ("f0", "target_db", "f0_window", "gain_window_db")


def read_windows(path):
    """Target f0, target peak and the two windows that the deck wrote to trim.params."""
    if not path.is_file():
        raise TrimError(f"{shown(path)} is missing")
    try:
        values = post.read_params(path)
        post.require(values, WINDOW_PARAMS, path)
    except post.MeasureError as error:
        raise TrimError(f"{shown(path)}: {error}") from None
    return values


def read_trim_data(path):
    """The search's result, judged inside or outside from its f0 and peak against the bench's own windows.

    The deck's score adds a tenth of the better row to the worse one, so a score of 1 is not the windows' edge.
    """
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{shown(path)} is missing")
    trimmed = parse_trim_data(path.read_text(errors="replace"), shown(path))
    windows = read_windows(path.with_suffix(".params"))
    inside = (trimmed.f0_hz > 0 and abs(trimmed.f0_hz / windows["f0"] - 1) <= windows["f0_window"]
              and abs(trimmed.peak_db - windows["target_db"]) <= windows["gain_window_db"])
    return replace(trimmed, inside=inside)


# RUNS
@dataclass(frozen=True)
class Run:
    corner: Corner
    sample: int
    seed: int

    @property
    def name(self):
        return f"{self.corner.name}/{self.sample}"

    @property
    def folder(self):
        return f"{self.corner.name}_sample_{self.sample}"


@dataclass(frozen=True)
class Result:
    run: Run
    trimmed: Trimmed
    cpu_s: float


@dataclass(frozen=True)
class Bench:
    body: str
    cells: str
    pdk_root: str


def shown(path):
    try:
        return str(Path(path).relative_to(build.ROOT))
    except ValueError:
        return str(path)


def plan(corners, samples, seed):
    return [Run(corner, sample, seed + sample - 1) for corner in corners for sample in range(1, samples + 1)]


def log_errors(log):
    """Error lines of an ngspice log, less the failed measures that the search expects."""
    errors = []
    for line in log.splitlines():
        if not re.match(r"\s*error", line, re.I):
            continue
        measure = re.match(r"\s*error:\s*measure\s+(\w+)", line, re.I)
        if measure and measure.group(1).lower() in MAY_FAIL:
            continue
        errors.append(line.strip())
    return errors


class Processes:
    """The ngspice runs in progress, so that a crash or Ctrl-C can stop them."""

    def __init__(self):
        self.lock = threading.Lock()
        self.running = {}
        self.stopped = False

    def start(self, folder, log):
        with self.lock:
            if self.stopped:
                raise TrimError("stopped")
            try:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                           env=dict(os.environ, OMP_NUM_THREADS="1"), start_new_session=True)
            except FileNotFoundError:
                raise TrimError("ngspice is not on PATH") from None
            self.running[process.pid] = process
        return process

    def wait(self, process):
        """Exit code and CPU seconds of a run."""
        # The child is reaped only after it leaves the table, so that stop() never signals a reused pid
        os.waitid(os.P_PID, process.pid, os.WEXITED | os.WNOWAIT)
        with self.lock:
            del self.running[process.pid]
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        return process.returncode, usage.ru_utime + usage.ru_stime

    def stop(self):
        with self.lock:
            self.stopped = True
            for pid in self.running:
                try:
                    os.killpg(pid, signal.SIGKILL)
                except ProcessLookupError:
                    pass


def run_sample(run, bench, folder, processes):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "cells.spice").write_text(bench.cells)
    (folder / "run.sp").write_text(header(run.corner, run.seed, bench.pdk_root) + bench.body + trailer())

    with open(folder / "run.log", "w") as log:
        process = processes.start(folder, log)
        returncode, cpu_s = processes.wait(process)

    where = f"{run.name} (seed {run.seed})"
    log = shown(folder / "run.log")
    if returncode:
        raise TrimError(f"{where}: ngspice exit {returncode}; see {log}")
    errors = log_errors((folder / "run.log").read_text(errors="replace"))
    if errors:
        raise TrimError(f"{where}: {errors[0]}; see {log}")
    try:
        trimmed = read_trim_data(folder / f"{BENCH}.data")
    except TrimError as error:
        raise TrimError(f"{where}: {error}; see {log}") from None
    return Result(run, trimmed, cpu_s)


def run_all(runs, bench, folder, workers, report):
    """Every run on its own ngspice in its own folder; the first crash stops the rest."""
    processes = Processes()
    results = []
    untrimmable = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_sample, run, bench, Path(folder) / run.folder, processes) for run in runs]
        try:
            for future in as_completed(futures):
                result = future.result()
                results.append(result)
                untrimmable += not result.trimmed.trimmable
                report(f"trim: {len(results)}/{len(runs)} done, {untrimmable} untrimmable")
        except BaseException:
            for future in futures:
                future.cancel()
            processes.stop()
            raise
    order = {run: index for index, run in enumerate(runs)}
    return sorted(results, key=lambda result: order[result.run])


# INPUTS
def netlists(channel_name):
    """The cells' netlists, each with the step that writes it."""
    folder = build.BUILD / channel_name
    return [
        (folder / f"splitter_{channel_name}.spice", "netlist"),
        (folder / f"core_{channel_name}.spice", "core"),
        (folder / f"dac_{channel_name}_io.spice", "dac"),
        (folder / f"dac_{channel_name}_iq.spice", "dac"),
        (folder / f"biquad_{channel_name}.spice", "dac"),
    ]


def deck_path(channel_name):
    return build.BUILD / "benches" / f"biquad_{channel_name}" / f"{BENCH}.sp"


def load_bench(channel_name, corners):
    pdk_root = str(spice.pdk_root())
    for corner in corners:
        for path in model_files(corner, pdk_root):
            if not Path(path).is_file():
                raise FileNotFoundError(f"no kit model file {path} for corner {corner.name}")
    deck = deck_path(channel_name)
    if not deck.is_file():
        raise FileNotFoundError(f"{shown(deck)} is missing; run kabis benches --channel {channel_name} first")
    cells = [f"* The cells of bench {BENCH}_{channel_name}"]
    for path, step in netlists(channel_name):
        if not path.is_file():
            raise FileNotFoundError(f"{shown(path)} is missing; run kabis {step} --channel {channel_name} first")
        cells.append(path.read_text().rstrip("\n"))
    return Bench(deck_body(deck.read_text()), "\n".join(cells) + "\n", pdk_root)


# TABLE AND SUMMARY
def f0_error_pct(trimmed, channel):
    return 100.0 * (trimmed.f0_hz / channel.f0_hz - 1.0)


def table(results, channel):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(COLUMNS)
    for result in results:
        run, trimmed = result.run, result.trimmed
        writer.writerow([
            run.corner.name, run.sample, run.seed, trimmed.io_code, trimmed.iq_code,
            f"{f0_error_pct(trimmed, channel):+.3f}" if trimmed.f0_hz > 0 else "",
            f"{trimmed.peak_db:.4f}",
            f"{trimmed.untrimmed_f0_hz:.6g}" if trimmed.untrimmed_f0_hz > 0 else "",
            "yes" if trimmed.trimmable else "no",
            f"{result.cpu_s:.1f}",
        ])
    return stream.getvalue()


def target_db(channel):
    return 20.0 * math.log10(channel.q)


def why_untrimmable(trimmed):
    return "no crossing" if trimmed.f0_hz <= 0 else f"score {trimmed.score:.2f}"


def corner_line(corner, results, channel):
    codes = {name: [getattr(result.trimmed, f"{name}_code") for result in results] for name in ("io", "iq")}
    crossed = [result for result in results if result.trimmed.f0_hz > 0]
    if crossed:
        f0_worst = max(crossed, key=lambda result: abs(f0_error_pct(result.trimmed, channel)))
        peak_worst = max(crossed, key=lambda result: abs(result.trimmed.peak_db - target_db(channel)))
        f0_text = f"{f0_error_pct(f0_worst.trimmed, channel):+.3f} (sample {f0_worst.run.sample})"
        peak_text = f"{peak_worst.trimmed.peak_db:.3f} (sample {peak_worst.run.sample})"
    else:
        f0_text = peak_text = "no crossing"
    missed = [f"{result.run.sample} ({why_untrimmable(result.trimmed)})" for result in results if not result.trimmed.trimmable]
    cells = [
        f"{corner.name} ({corner.signoff}, {corner.temp} C)", str(len(results)),
        f"{min(codes['io'])} to {max(codes['io'])}", f"{min(codes['iq'])} to {max(codes['iq'])}",
        f0_text, peak_text, ", ".join(missed) or "none",
    ]
    return "| " + " | ".join(cells) + " |"


def summary(results, channel, corners, seed):
    samples = max(result.run.sample for result in results)
    lines = [
        f"# Trim codes of biquad_{channel.name}",
        "",
        f"The Io and IQ codes below were found by the block's trim bench at {samples} Monte Carlo samples per corner, "
        f"where sample i uses seed {seed} + i - 1. Trimmed f0 is compared with {channel.f0_hz:g} Hz and the band-pass peak "
        f"with {target_db(channel):.3f} dB (20 log10 Q). A sample is trimmable when both lie inside the bench's windows, judged from f0 and the peak "
        "and not from the search's score. The worst values are taken over the samples with a -90 deg crossing.",
        "",
        "| Corner | Samples | Io codes | IQ codes | Worst f0 error (%) | Worst peak gain (dB) | Untrimmable samples |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(corner_line(corner, [result for result in results if result.run.corner == corner], channel))
    return "\n".join(lines) + "\n"


def untrimmable(results):
    return [result.run.name for result in results if not result.trimmed.trimmable]


def write(results, channel, corners, seed):
    folder = build.BUILD / channel.name
    return [write_atomic(folder / f"{BENCH}.csv", table(results, channel)),
            write_atomic(folder / f"{BENCH}_summary.md", summary(results, channel, corners, seed))]
