import argparse
import datetime
import json
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .files import write_atomic

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "biquad.limits.toml"
OWN = ROOT / "signoff" / "biquad.toml"
BEGIN = "<!-- status table: begin -->"
END = "<!-- status table: end -->"

# STATUSES
MET = "met on the extracted netlist"
SCHEMATIC = "met on the schematic only"
UNMET = "unmet"
NOT_BUILT = "not built"
NOT_MEASURED = "not measured"
NO_LIMIT = "measured without a limit"
STATUSES = (MET, SCHEMATIC, UNMET, NOT_BUILT, NOT_MEASURED, NO_LIMIT)

# The sign-off's words for a row whose bench or layout does not exist yet
MISSING = re.compile(r"there is no \[\[bench\]\] named \S+ yet|\S+ has no layout yet")
STRETCH = re.compile(r"stretch row (\S+), (met|missed|measured|not measured)( on the schematic)?: (.+)", re.S)


class StatusError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    stretch: bool
    status: str
    result: str


# INPUTS
def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise StatusError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StatusError(f"{path}: cannot read: {getattr(error, 'strerror', None) or error}") from None


def load_report(path):
    """The report's spec items by name and its spec notes."""
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise StatusError(f"{path}: not JSON: {error}") from None
    try:
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
        version, verdict = report["version"], report["verdict"]
    except (KeyError, TypeError):
        raise StatusError(f"{path}: no spec check with items and notes, or no version and verdict") from None

    if not isinstance(items, list) or not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        raise StatusError(f"{path}: the spec check's items and notes are not lists")
    by_name = {}
    for item in items:
        if not (isinstance(item, dict) and all(isinstance(item.get(key), str) for key in ("name", "status", "text"))):
            raise StatusError(f"{path}: a spec item without a name, status and text: {json.dumps(item)[:80]}")
        if item["name"] in by_name:
            raise StatusError(f"{path}: the spec item {item['name']} is given twice")
        by_name[item["name"]] = item
    return {"items": by_name, "notes": notes, "version": str(version), "verdict": str(verdict)}


def spec_rows(path):
    """Names and stretch flags of the [[spec]] rows of a TOML file, in its order."""
    try:
        values = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise StatusError(f"{path}: {error}") from None
    rows = values.get("spec")
    if not isinstance(rows, list) or not rows:
        raise StatusError(f"{path}: no [[spec]] rows")
    found = []
    for row in rows:
        if not isinstance(row, dict) or not isinstance(row.get("name"), str) or not isinstance(row.get("stretch", False), bool):
            raise StatusError(f"{path}: a [[spec]] row without a name, or with a stretch flag that is not true or false")
        if row["name"] in [name for name, _ in found]:
            raise StatusError(f"{path}: the row {row['name']} is given twice")
        found.append((row["name"], row.get("stretch", False)))
    return found


def run_name(commit, date):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit or ""):
        raise StatusError(f"--commit {commit!r} is not a commit hash (7 to 40 hex digits)")
    try:
        if not re.fullmatch(r"\d{4}-\d{2}-\d{2}", date or ""):
            raise ValueError
        datetime.date.fromisoformat(date)
    except ValueError:
        raise StatusError(f"--date {date!r} is not a date such as 2026-12-21") from None
    return f"commit {commit} on {date}"


# CLASSIFICATION
def first_clause(text):
    return text.split("; ")[0].strip()


def from_item(name, item, schematic):
    if item["status"] == "pass":
        return MET, first_clause(item["text"])
    if item["status"] != "fail":
        raise StatusError(f"row {name}: unknown status {item['status']!r}")

    if schematic is not None:
        if schematic["status"] not in ("pass", "fail"):
            raise StatusError(f"row {name}/schematic: unknown status {schematic['status']!r}")
        if schematic["status"] == "pass":
            return SCHEMATIC, first_clause(schematic["text"])
        return UNMET, f"{first_clause(schematic['text'])} on the schematic"
    if MISSING.fullmatch(item["text"]):
        return NOT_BUILT, item["text"]
    if MISSING.match(item["text"]):
        raise StatusError(f"row {name}: {item['text']!r} names a schematic result that the report does not hold")
    return UNMET, first_clause(item["text"])


def from_note(name, note):
    _, verdict, schematic, rest = STRETCH.fullmatch(note).groups()
    where = " on the schematic" if schematic else ""
    if verdict == "met":
        return (SCHEMATIC if schematic else MET), first_clause(rest)
    if verdict == "missed":
        return UNMET, first_clause(rest) + where
    if verdict == "measured":
        return NO_LIMIT, first_clause(rest) + where
    if MISSING.fullmatch(rest):
        return NOT_BUILT, rest
    return NOT_MEASURED, rest.split(":")[0]


def classify(name, stretch, report):
    """A row's status from its own item (and the item of its schematic run), or from a stretch row's note."""
    item = report["items"].get(name)
    if item is not None:
        status, result = from_item(name, item, report["items"].get(f"{name}/schematic"))
        return Row(name, stretch, status, result)
    for note in report["notes"]:
        match = STRETCH.fullmatch(note)
        if match and match.group(1) == name:
            status, result = from_note(name, note)
            return Row(name, stretch, status, result)
    raise StatusError(f"row {name} is not in the report")


# OUTPUT
def counts(rows):
    tally = Counter(row.status for row in rows)
    parts = [f"{tally[status]} {status}" for status in STATUSES if tally[status]]
    return parts[0] if len(parts) == 1 else f"{', '.join(parts[:-1])} and {parts[-1]}"


def cell(text):
    return text.replace("|", "\\|").replace("\n", " ")


def table(spec, own, report, run):
    lines = [f"The specification's rows after the sign-off of {run} (signoff {report['version']}, "
             f"SIGNOFF {report['verdict']}):", "", "| Row | Status | Result |", "|---|---|---|"]
    for row in spec:
        name = f"{row.name} (stretch)" if row.stretch else row.name
        lines.append(f"| {cell(name)} | {row.status} | {cell(row.result)} |")
    lines += ["", f"Of the {len(spec)} rows of the specification: {counts(spec)}. "
                  f"Of our own {len(own)} rows: {counts(own)}."]
    return "\n".join(lines) + "\n"


def replace_between_markers(path, text):
    lines = read_text(path).splitlines(keepends=True)
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise StatusError(f"{path}: needs one line {BEGIN} and, after it, one line {END}")
    return write_atomic(Path(path), "".join(lines[:begins[0] + 1]) + text + "".join(lines[ends[0]:]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kabis.status",
                                     description="print the status of every specification row from a sign-off's report.json "
                                                 "as a Markdown table")
    parser.add_argument("report", help="report.json of a sign-off run (build/signoff/biquad/report.json)")
    parser.add_argument("--commit", required=True, help="commit of the run that wrote the report")
    parser.add_argument("--date", required=True, help="date of that run, YYYY-MM-DD")
    parser.add_argument("--limits", default=str(LIMITS), help="the specification's rows (signoff/biquad.limits.toml)")
    parser.add_argument("--own", default=str(OWN), help="our own rows (signoff/biquad.toml)")
    parser.add_argument("--readme", help="also write the table between the status markers of this file")
    args = parser.parse_args(argv)
    try:
        report = load_report(args.report)
        run = run_name(args.commit, args.date)
        spec = [classify(name, stretch, report) for name, stretch in spec_rows(args.limits)]
        own = [classify(name, stretch, report) for name, stretch in spec_rows(args.own)]
        text = table(spec, own, report, run)
        if args.readme:
            replace_between_markers(args.readme, text)
    except StatusError as error:
        print(f"kabis.status: {error}", file=sys.stderr)
        return 2
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
