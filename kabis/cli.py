import argparse
import os
import signal
import subprocess
import sys
import threading
from dataclasses import asdict

from . import benches, build, channels, rules, spice, trim, workers
from .build import ROOT


class Parser(argparse.ArgumentParser):
    """An argument parser whose errors take one line."""

    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def check_environment(channel_name):
    channels.load(channel_name)
    spice.pdk_root()


def relative(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def wrote(paths):
    for path in paths:
        print(f"wrote {relative(path)}", flush=True)


# LAYOUT
def layout_outputs(channel_name):
    values = build.load_sizing(channel_name)
    cell = values["cell"]
    folder = build.BUILD / channel_name
    paths = [folder / f"{cell}.spice", folder / f"{cell}_sizing.md", build.sizing_path(channel_name)]
    paths += [folder / f"core_{channel_name}.spice", folder / "sizing.md", build.core_sizing_path(channel_name)]
    paths += [build.BUILD / "benches" / cell / f"{bench}.sp" for bench in benches.SPLITTER_BENCHES]
    paths += [build.BUILD / "benches" / f"core_{channel_name}" / f"{bench}.sp" for bench in benches.CORE_BENCHES]
    dacs = [f"dac_{channel_name}_{current}" for current in ("io", "iq")]
    paths += [folder / f"{name}.spice" for name in dacs] + [folder / f"dac_{channel_name}_sizing.md", build.dac_sizing_path(channel_name)]
    paths += [build.BUILD / "benches" / name / f"{benches.DAC_BENCH}.sp" for name in dacs]
    block = f"biquad_{channel_name}"
    paths += [folder / f"{block}.spice", build.block_op_path(channel_name)]
    paths += [build.BUILD / "benches" / block / f"{bench}.sp" for bench in benches.BLOCK_BENCHES]
    return paths + [build.BUILD / "gds" / f"{cell}.gds"]


class Stopped(Exception):
    """SIGTERM or SIGHUP reached kabis."""

    def __init__(self, number):
        super().__init__(signal.Signals(number).name)
        self.number = number


ENDING_SIGNALS = (signal.SIGTERM, signal.SIGHUP)
STOP_SECONDS = 60  # for make and its steps to stop before they are killed


def raise_stopped(number, frame):
    raise Stopped(number)


def stop(process, number=signal.SIGINT):
    """Send the signal to make and its steps in their own process group and drop what they print while they stop."""
    threading.Thread(target=process.stderr.read, daemon=True).start()
    try:
        os.killpg(process.pid, number)
        process.wait(timeout=STOP_SECONDS)
    except (ProcessLookupError, KeyboardInterrupt, Stopped, subprocess.TimeoutExpired):
        pass

    # make waits for its own children, but a run that ignored the signal is still in the group and holds the pipe
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def run_make(channel_name):
    """Run make in its own session, so that Ctrl-C reaches kabis alone and ends in one line.

    A terminal's or a scheduler's signal then no longer reaches make, so kabis passes on SIGINT, SIGTERM and SIGHUP.
    """
    command = ["make", "-s", "-C", str(ROOT), f"CHANNEL={channel_name}", "layout"]
    previous = {number: signal.signal(number, raise_stopped) for number in ENDING_SIGNALS}
    process = None
    try:
        process = subprocess.Popen(command, stderr=subprocess.PIPE, text=True, start_new_session=True)
        for line in process.stderr:
            sys.stderr.write(line)
        return process.wait()
    except (KeyboardInterrupt, Stopped) as error:
        if process is not None:
            stop(process, getattr(error, "number", signal.SIGINT))
        raise
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def snapshot(channel_name):
    folders = [build.BUILD / channel_name, build.BUILD / "benches", build.BUILD / "gds"]
    return {path: path.stat().st_mtime_ns for folder in folders if folder.is_dir() for path in folder.rglob("*") if path.is_file()}


def command_layout(args):
    check_environment(args.channel)
    print(f"kabis layout: building channel {args.channel} with make: sizing, netlist, bench decks and GDS", flush=True)
    before = snapshot(args.channel)
    returncode = run_make(args.channel)
    if returncode:
        return returncode

    # The steps name what they write; make skips a step whose files are current
    for path in layout_outputs(args.channel):
        if not path.is_file():
            raise FileNotFoundError(f"make finished but {relative(path)} is missing")
        if before.get(path) == path.stat().st_mtime_ns:
            print(f"up to date {relative(path)}")
    return 0


# STEPS
def summary_of_splitter(result):
    print(f"{result.cell}: Io {result.io * 1e9:.3f} nA, I_BIAS {result.ibias * 1e9:.3f} nA, "
          f"loop PMOS {result.loop.w:g}/{result.loop.l:g}")


def summary_of_core(result):
    print(f"{result.cell}: Io {result.io * 1e9:.3f} nA, IQ {result.iq * 1e9:.3f} nA, translinear PMOS "
          f"{result.translinear.w:g}/{result.translinear.l:g}, predicted Q {result.q_predicted:.2f}")


def summary_of_dacs(results):
    for result in results:
        print(f"{result.cell}: B {result.fixed}, M {result.reference_units}, k {result.scale}, Iu {result.unit_a * 1e12:.2f} pA, "
              f"range {result.range_low:.3f} to {result.range_high:.3f} of {result.current.upper()}, half step "
              f"{result.half_step_pct:.2f} %, unit over leakage {result.leak_ratio:.0f}")


def command_netlist(args):
    check_environment(args.channel)
    print(f"sizing the splitter of {args.channel} from ngspice sweeps of the kit's models, about a minute", flush=True)
    result = build.size(channels.load(args.channel), build.Progress())
    summary_of_splitter(result)
    wrote(build.write_all(build.splitter_texts(args.channel, result)))
    return 0


def command_core(args):
    check_environment(args.channel)
    print(f"sizing the core of {args.channel} from ngspice runs of the kit's models, a few minutes", flush=True)
    channel = channels.load(args.channel)
    splitter_values = build.load_sizing(channel.name)
    result = build.size_core(channel, splitter_values, build.Progress())
    summary_of_core(result)
    checks = rules.check_core(splitter_values, result)
    wrote(build.write_all(build.core_texts(channel.name, result, splitter_values, checks, rules.PENDING)))
    return 0


def command_dac(args):
    """Size the DACs and put every rule's verdict into the core's report; the sign-off builds through this step."""
    check_environment(args.channel)
    print(f"sizing the trim DACs of {args.channel} from the core's sizing and its matching study, or the corners' "
          "need where it has none", flush=True)
    splitter_values, core_values = build.load_sizing(args.channel), build.load_core_sizing(args.channel)
    report_path = build.core_report_path(args.channel)
    if not report_path.is_file():
        raise FileNotFoundError(f"{report_path} is missing; run the core step first")
    results = build.size_dacs(args.channel, core_values, build.Progress())
    summary_of_dacs(results)
    checks = rules.check(splitter_values, core_values, results)
    texts = build.dac_texts(args.channel, results, core_values, splitter_values)
    texts[report_path] = rules.with_table(report_path.read_text(), checks)
    wrote(build.write_all(texts) + build.finish_block(args.channel, results))
    return 0


# SIZE
def command_size(args):
    target = channels.target(args.f0, args.q, args.cap, args.name)
    channel, new = channels.claim(target)
    spice.pdk_root()
    name = channel.name
    file_note = f"; channels/{name}.toml is written once every rule holds" if new else ""
    print(f"kabis size: channel {name} ({channels.described(channel)}): the splitter, the core and the DACs from "
          f"ngspice runs of the kit's models, a few minutes{file_note}", flush=True)

    # SIZING, WRITTEN NOWHERE
    progress = build.Progress()
    splitter = build.size(channel, progress)
    splitter_values = asdict(splitter)
    core_result = build.size_core(channel, splitter_values, progress)
    core_values = asdict(core_result)
    dacs = build.size_dacs(name, core_values, progress, splitter_values)

    # RULES
    checks = rules.check(splitter, core_result, dacs)
    broken = rules.broken(checks)
    progress(f"rules: {len(checks) - len(broken)} of {len(checks)} checks held")
    if broken:
        for check in broken:
            print(f"kabis: {check.line()}", file=sys.stderr)
        return 4

    # WRITE
    # The channel file goes first, so that make finds every JSON newer than it and sizes nothing again
    texts = build.splitter_texts(name, splitter)
    texts |= build.core_texts(name, core_result, splitter_values, checks)
    texts |= build.dac_texts(name, dacs, core_values, splitter_values)
    channel_path = channels.write(channel) if new else None
    try:
        paths = build.write_all(texts)
        paths += build.finish_block(name, dacs, progress)
    except BaseException:
        if channel_path:
            channel_path.unlink(missing_ok=True)
        raise
    summary_of_splitter(splitter)
    summary_of_core(core_result)
    summary_of_dacs(dacs)
    wrote(([channel_path] if channel_path else []) + paths)
    return 0


def command_benches(args):
    check_environment(args.channel)
    wrote(build.bench_decks(args.channel))
    return 0


def command_gds(args):
    check_environment(args.channel)
    from .layout import splitter
    print(f"drawing the layout of {args.channel} from its sizing", flush=True)
    wrote([splitter.build(build.load_sizing(args.channel), build.BUILD / "gds")])
    return 0


def command_signoff(args):
    result = subprocess.run(["make", "-C", str(ROOT), "all"])
    if result.returncode:
        return result.returncode
    return subprocess.run(["signoff", "run", "signoff/biquad.toml"], cwd=ROOT).returncode


# TRIM
def command_trim(args):
    channel = channels.load(args.channel)
    corners = trim.parse_corners(args.corners)
    samples = trim.parse_whole(args.mc, "--mc", 1)
    seed = trim.parse_whole(args.seed, "--seed", 1)
    workers = trim.parse_whole(args.workers, "--workers", 1) if args.workers is not None else trim.default_workers()
    bench = trim.load_bench(channel.name, corners)

    runs = trim.plan(corners, samples, seed)
    folder = build.BUILD / channel.name / "trim_runs"
    print(f"kabis trim: {len(runs)} runs of {relative(trim.deck_path(channel.name))} on {workers} workers in "
          f"{relative(folder)}", flush=True)
    results = trim.run_all(runs, bench, folder, workers, lambda line: print(line, file=sys.stderr, flush=True))
    wrote(trim.write(results, channel, corners, seed))

    missed = trim.untrimmable(results)
    if missed:
        noun = "sample" if len(missed) == 1 else "samples"
        print(f"kabis: {len(missed)} {noun} could not be trimmed: {', '.join(missed)}", file=sys.stderr)
        return 3
    return 0


# CURVES
def command_curves(args):
    from . import curves

    kind = curves.parse_kind(args.kind)
    order = curves.parse_order(args.order, kind)
    qs = curves.parse_q(args.q)
    f0_hz = channels.parse_number(args.f0, "--f0") if args.f0 is not None else None

    proofs = curves.proofs_for(kind)
    result = curves.family(kind, order, qs, f0_hz)
    checks, held = curves.peak_checks(result)
    for line in curves.table(result) + [f"sympy: {text}: {'proved' if proved else 'NOT PROVED'}" for text, proved in proofs] + checks:
        print(line)
    wrote(curves.write(result))
    return 0 if held and all(proved for _, proved in proofs) else 1


# COMMAND
NUMBER_OPTIONS = ("--f0", "--q", "--cap", "--order", "--mc", "--seed", "--workers")
WORKER_COMMANDS = ("layout", "core", "dac", "size")
WORKERS_HELP = ("ngspice runs at a time, 1 or more, passed to the steps as KABIS_WORKERS "
                f"(without it, KABIS_WORKERS or half the CPUs, at most {workers.LIMIT})")


def attach_values(argv):
    """Join a number option to a value that starts with a minus sign, so that --f0 -2k reads as --f0=-2k.

    argparse takes -2k for an unknown option and fails with "expected one argument" before the number is checked.
    """
    joined, index = [], 0
    while index < len(argv):
        token = argv[index]
        value = argv[index + 1] if index + 1 < len(argv) else ""
        if token in NUMBER_OPTIONS and value.startswith("-") and value not in ("-", "-h") and not value.startswith("--"):
            joined.append(f"{token}={value}")
            index += 2
        else:
            joined.append(token)
            index += 1
    return joined


def main(argv=None):
    parser = Parser(prog="kabis", description="Sized, trimmable and laid-out log-domain biquads on sky130",
                    epilog=f"Channel files in channels/: {', '.join(channels.available())}.")
    commands = parser.add_subparsers(dest="command", required=True)
    channel_help = f"channel file in channels/: {', '.join(channels.available())}"
    for name, function, text in (
        ("layout", command_layout, "run make: the netlist, sizing report and JSON in build/CHANNEL/, "
                                   "the bench decks in build/benches/ and the GDS in build/gds/"),
        ("netlist", command_netlist, "size the splitter and write its netlist, sizing report and JSON to build/CHANNEL/"),
        ("core", command_core, "size the biquad core from the splitter's sizing and write its netlist, "
                               "build/CHANNEL/sizing.md and its JSON"),
        ("dac", command_dac, "size the two trim DACs from the core's sizing and the matching study in studies/ (or, without one, "
                             "the corners' need widened by the matching budget), "
                             "and write their netlists, report and JSON to build/CHANNEL/"),
        ("benches", command_benches, "write the bench decks from the sizing to build/benches/"),
        ("gds", command_gds, "draw the layout from the sizing into build/gds/"),
    ):
        command = commands.add_parser(name, help=text, description=text)
        command.add_argument("--channel", required=True, help=channel_help)
        if name in WORKER_COMMANDS:
            command.add_argument("--workers", help=WORKERS_HELP)
        command.set_defaults(function=function)

    text = ("size the splitter, the biquad core and the trim DACs for a target with f0 from "
            f"{channels.range_text('f0_hz')}, Q from {channels.range_text('q')} and C from {channels.range_text('cap_f')}, "
            "check the refusal rules, and write their netlists, sizing reports and JSON to build/CHANNEL/, "
            "with channels/CHANNEL.toml for a new target")
    command = commands.add_parser("size", help=text, description=text)
    command.add_argument("--f0", required=True, help="centre frequency in Hz (2k, 2000 or 2e3)")
    command.add_argument("--q", required=True, help="quality factor, above 0")
    command.add_argument("--cap", required=True, help="capacitor of each state node in F (4p or 4e-12)")
    command.add_argument("--name", help="channel name, letters and digits (f2k for 2 kHz, f3500 for 3.5 kHz)")
    command.add_argument("--workers", help=WORKERS_HELP)
    command.set_defaults(function=command_size)

    text = "build everything and run signoff run signoff/biquad.toml, which writes build/signoff/"
    command = commands.add_parser("signoff", help=text, description=text)
    command.set_defaults(function=command_signoff)

    text = ("find the Io and IQ trim codes of the block at every corner and Monte Carlo sample with its trim bench, "
            "and write build/CHANNEL/trim.csv and trim_summary.md")
    command = commands.add_parser("trim", help=text, description=text)
    command.add_argument("--mc", required=True, help="Monte Carlo samples per corner, 1 or more")
    command.add_argument("--seed", required=True, help="seed of the first sample; sample i uses SEED + i - 1")
    command.add_argument("--corners", required=True, help=f"a list of {', '.join(trim.CORNERS)} (tt,ss,ff)")
    command.add_argument("--channel", default="f2k", help=channel_help + " (f2k)")
    command.add_argument("--workers", help="ngspice runs at a time, 1 or more (half the CPUs)")
    command.set_defaults(function=command_trim)

    text = ("print the DAPGF, OZGF, lowpass or 2-pole 1-zero response for each Q and write its CSV "
            "and plot to build/curves/")
    command = commands.add_parser("curves", help=text, description=text)
    command.add_argument("--kind", required=True, help="dapgf, ozgf, lowpass or 2p1z (the last two of order 1)")
    command.add_argument("--order", help="the order N, 1 or more (1 for lowpass and 2p1z)")
    command.add_argument("--q", required=True, help="one Q (5), a list (1,2,5,10) or a range A:B[:STEP] (1:10)")
    command.add_argument("--f0", help="f0 in Hz (2k, 2000 or 2e3); without it the frequency is over f0")
    command.set_defaults(function=command_curves)

    args = parser.parse_args(attach_values(sys.argv[1:] if argv is None else list(argv)))
    try:
        if args.command in WORKER_COMMANDS and args.workers is not None:
            workers.export(args.workers)
        elif args.command in WORKER_COMMANDS:
            workers.from_environment()
        return args.function(args)
    except (channels.InputError, spice.SimulationError, FileNotFoundError) as error:
        print(f"kabis: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("kabis: interrupted", file=sys.stderr)
        return 130
    except Stopped as stopped:
        print(f"kabis: stopped by {stopped}", file=sys.stderr)
        return 128 + stopped.number


if __name__ == "__main__":
    sys.exit(main())
