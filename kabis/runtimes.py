import argparse
import os
import re
import sys
from pathlib import Path

from .benches import CPU_RECORD

CORES = 2
BUDGET_S = 3600.0
SAMPLE_MARK = "_sample_"
ONE_CORE_CHECKS = ("drc", "lvs", "pex", "faults")  # must be in the sign-off's log
CHECK_LINE = re.compile(r"^[A-Z/]+ +([a-z_]+) +.*, (\d+(?:\.\d+)?) s$")


class TimesMissing(Exception):
    pass


def clock_ticks():
    return os.sysconf("SC_CLK_TCK")


def cpu_seconds(run, ticks_per_second=None):
    """User and system CPU time of the run's ngspice, from the copy of its /proc stat line that the deck writes."""
    path = Path(run) / CPU_RECORD
    if not path.is_file():
        raise TimesMissing(f"{run}: no {CPU_RECORD}, so its ngspice CPU time is not known")
    text = path.read_text(errors="replace").strip()
    # the command name sits in parentheses and may hold spaces, so fields are counted from its closing one
    head, bracket, tail = text.rpartition(")")
    fields = tail.split()
    if not bracket or head.partition("(")[2] != "ngspice" or len(fields) < 13:
        raise TimesMissing(f"{path}: garbled, not a /proc stat line of ngspice")
    user, system = fields[11], fields[12]
    if not (user.isdigit() and system.isdigit()):
        raise TimesMissing(f"{path}: garbled, user and system ticks {user!r} and {system!r}")
    return (int(user) + int(system)) / (ticks_per_second or clock_ticks())


def post_seconds(run):
    """Wall time from the end of the run's control block to the last write of its post log; it bounds the post's CPU."""
    run = Path(run)
    post = run / "post.log"
    if not post.is_file():
        raise TimesMissing(f"{run}: no post.log, so its post script did not run")
    seconds = post.stat().st_mtime - (run / CPU_RECORD).stat().st_mtime
    if seconds < 0:
        raise TimesMissing(f"{run}: post.log is older than {CPU_RECORD}")
    return seconds


def bench_times(spec_folder, ticks_per_second=None):
    """(bench, run, ngspice CPU s, post wall s) of every bench run in a sign-off's spec folder."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TimesMissing(f"no sign-off spec folder {spec_folder}")
    rows = []
    for deck in sorted(spec_folder.glob("*/*/run.sp")):
        run = deck.parent
        rows.append((run.parent.name, run.name, cpu_seconds(run, ticks_per_second), post_seconds(run)))
    if not rows:
        raise TimesMissing(f"{spec_folder}: no bench runs")
    return rows


def group_name(bench, run):
    return f"{bench} samples" if SAMPLE_MARK in run else bench


def groups(rows):
    """Runs, CPU s and post s of each bench, its Monte Carlo samples apart, in the order first met."""
    totals = {}
    for bench, run, cpu, post in rows:
        count, cpu_sum, post_sum = totals.get(group_name(bench, run), (0, 0.0, 0.0))
        totals[group_name(bench, run)] = (count + 1, cpu_sum + cpu, post_sum + post)
    return totals


def share_pct(cpu_seconds, cores=CORES, budget_s=BUDGET_S):
    return 100.0 * cpu_seconds / cores / budget_s


def parse_step(text):
    name, equals, seconds = text.partition("=")
    try:
        value = float(seconds)
    except ValueError:
        value = -1.0
    if not equals or not name or not value >= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=SECONDS")
    return name, value


def check_times(log_path, required=ONE_CORE_CHECKS):
    """(check, wall s) of every check but the benches' spec check in a sign-off's printed log."""
    path = Path(log_path)
    if not path.is_file():
        raise TimesMissing(f"no sign-off log {path}")
    times = {}
    for line in path.read_text(errors="replace").splitlines():
        match = CHECK_LINE.match(line.rstrip())
        if match and match.group(1) != "spec":
            times[match.group(1)] = float(match.group(2))
    missing = [name for name in required if name not in times]
    if missing:
        raise TimesMissing(f"{path}: no time of {', '.join(missing)}")
    return list(times.items())


def projection(rows, one_core, cores=CORES):
    """Bench CPU and post time spread over the cores, plus the wall time of the steps that run on one core."""
    bench = sum(cpu + post for _, _, cpu, post in rows)
    return bench / cores + sum(seconds for _, seconds in one_core)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kabis.runtimes",
                                     description="print the CPU time of every bench run of a sign-off and a 2-core projection")
    parser.add_argument("folder", nargs="?", default="build/signoff/biquad/spec")
    parser.add_argument("--one-core", type=parse_step, action="append", default=[], metavar="NAME=SECONDS",
                        help="wall time of a step that runs on one core, for the projection")
    parser.add_argument("--signoff-log", metavar="PATH",
                        help="printed log of the sign-off, whose checks other than spec count as one-core steps")
    args = parser.parse_args(argv)
    try:
        rows = bench_times(args.folder)
        one_core = args.one_core + (check_times(args.signoff_log) if args.signoff_log else [])
    except (TimesMissing, OSError) as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 2

    # RUNS
    print(f"{'bench':28s} {'run':14s} {'CPU s':>8s} {'post s':>7s}")
    for bench, run, cpu, post in rows:
        print(f"{bench:28s} {run:14s} {cpu:8.1f} {post:7.1f}")

    # BENCHES
    print()
    print(f"{'bench':28s} {'runs':>5s} {'CPU s':>8s} {'post s':>7s} {'share of 60 min on 2 cores':>27s}")
    for name, (count, cpu, post) in groups(rows).items():
        print(f"{name:28s} {count:5d} {cpu:8.1f} {post:7.1f} {share_pct(cpu + post):26.1f}%")
    cpu = sum(row[2] for row in rows)
    post = sum(row[3] for row in rows)
    print(f"{'all bench runs':28s} {len(rows):5d} {cpu:8.1f} {post:7.1f} {share_pct(cpu + post):26.1f}%")

    # PROJECTION
    steps = " + ".join(f"{name} {seconds:.0f} s" for name, seconds in one_core) or "none given"
    total = projection(rows, one_core)
    print(f"2-core projection: (bench CPU {cpu:.0f} s + post {post:.0f} s) / {CORES} + one-core steps ({steps}) "
          f"= {total:.0f} s, {total / 60:.1f} of 60 min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
