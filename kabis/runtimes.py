import argparse
import sys
from pathlib import Path


class TimesMissing(Exception):
    pass


def bench_times(spec_folder):
    """Wall time of every bench run in a sign-off's spec folder: from its deck to the end of its post script."""
    spec_folder = Path(spec_folder)
    if not spec_folder.is_dir():
        raise TimesMissing(f"no sign-off spec folder {spec_folder}")
    rows = []
    for deck in sorted(spec_folder.glob("*/*/run.sp")):
        run = deck.parent
        ends = [path for path in (run / "post.log", run / "run.log") if path.is_file()]
        if not ends:
            raise TimesMissing(f"{run}: no run.log or post.log, so the run did not finish")
        seconds = max(path.stat().st_mtime for path in ends) - deck.stat().st_mtime
        rows.append((run.parent.name, run.name, seconds))
    if not rows:
        raise TimesMissing(f"{spec_folder}: no bench runs")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kabis.runtimes",
                                     description="print the wall time of every bench run of a sign-off")
    parser.add_argument("folder", nargs="?", default="build/signoff/biquad/spec")
    args = parser.parse_args(argv)
    try:
        rows = bench_times(args.folder)
    except TimesMissing as error:
        print(f"runtimes: {error}", file=sys.stderr)
        return 2
    for bench, run, seconds in rows:
        print(f"{bench:28s} {run:12s} {seconds:7.1f} s")
    print(f"{'all bench runs':28s} {'':12s} {sum(seconds for _, _, seconds in rows):7.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
