import functools
import json
import math
from dataclasses import asdict, dataclass, is_dataclass

from .channels import InputError

# LIMITS
LOOP_POLE_LIMIT = 40.0       # loop poles, over w0
INPUT_POLE_LIMIT = 20.0      # the input path's poles, over f0
HEADROOM_LIMIT_V = 0.150
AREA_LIMIT_UM2 = 60000.0
SIGMA_LIMITS = {"io": 0.05, "iq": 0.06}
# Each DAC's own limit, the one that chose its B (27 for Io, 24 for IQ), rather than a flat 2 %
HALF_STEP_LIMITS_PCT = {"io": 1.9, "iq": 2.1}
DAC_CURRENTS = ("io", "iq")


class RuleError(InputError):
    pass


@dataclass(frozen=True)
class Check:
    rule: str
    quantity: str
    figure: str
    limit: str
    where: str
    held: bool

    def line(self):
        return f"rule {self.rule} broken: {self.quantity} {self.figure}, limit {self.limit}, at {self.where}"


# READING
def values_of(result, name):
    if is_dataclass(result):
        return asdict(result)
    if not isinstance(result, dict):
        raise RuleError(f"{name}: the sizing is a {type(result).__name__}, not a sizing record")
    return result


def field(values, key, name):
    if key not in values:
        raise RuleError(f"{name}: the sizing has no {key}")
    return values[key]


def number(values, key, name):
    value = field(values, key, name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RuleError(f"{name}: {key} = {value!r} is not a finite number")
    return float(value)


def positive(values, key, name):
    value = number(values, key, name)
    if not value > 0:
        raise RuleError(f"{name}: {key} = {value!r} must be positive")
    return value


def rows(values, key, name):
    table = field(values, key, name)
    if not isinstance(table, list) or not table or not all(isinstance(row, dict) for row in table):
        raise RuleError(f"{name}: {key} must be a list of rows, and it holds {table!r:.60}")
    return table


def cell(values, name):
    text = field(values, "cell", name)
    if not isinstance(text, str) or not text:
        raise RuleError(f"{name}: cell = {text!r} is not a cell name")
    return text


def dac_table(dacs):
    """The Io and IQ DAC sizings by current; each exactly once."""
    if not isinstance(dacs, (list, tuple)):
        raise RuleError(f"the DAC sizing is a {type(dacs).__name__}, not a list of DACs")
    table = {}
    for index, result in enumerate(dacs):
        values = values_of(result, f"DAC {index + 1}")
        current = field(values, "current", f"DAC {index + 1}")
        if current not in DAC_CURRENTS or current in table:
            raise RuleError(f"DAC {index + 1}: current = {current!r} is not a DAC of its own (io and iq once each)")
        table[current] = values
    missing = [current for current in DAC_CURRENTS if current not in table]
    if missing:
        raise RuleError(f"the DAC sizing has no {' and '.join(missing)} DAC")
    return table


# RULES
def weak_inversion(splitter, core, dacs=None):
    """Largest current per square of the core's translinear PMOS and of the splitter's loop PMOS."""
    core, splitter = values_of(core, "core"), values_of(splitter, "splitter")
    core_cell, splitter_cell = cell(core, "core"), cell(splitter, "splitter")
    checks = []
    translinear = field(core, "translinear", core_cell)
    if not isinstance(translinear, dict):
        raise RuleError(f"{core_cell}: translinear = {translinear!r} is not a device")
    squares = positive(translinear, "w", f"{core_cell} translinear") / positive(translinear, "l", f"{core_cell} translinear")
    peak = positive(core, "state_peak", core_cell)
    limit = positive(core, "density_limit", core_cell)
    density = peak / squares
    checks.append(Check("weak inversion", "current per square", f"{density * 1e12:.2f} pA/sq", f"{limit * 1e12:.2f} pA/sq",
                        f"{core_cell} translinear PMOS {translinear['w']:g}/{translinear['l']:g} at the largest state current "
                        f"{peak * 1e9:.3f} nA", density <= limit))
    density = positive(splitter, "loop_density", splitter_cell)
    limit = positive(splitter, "loop_density_limit", splitter_cell)
    checks.append(Check("weak inversion", "current per square", f"{density * 1e12:.2f} pA/sq", f"{limit * 1e12:.2f} pA/sq",
                        f"{splitter_cell} loop PMOS at the largest branch current", density <= limit))
    return checks


def pole_rows(core):
    name = cell(core, "core")
    f0_hz = positive(core, "f0_hz", name)
    table = []
    for index, row in enumerate(rows(core, "poles", name)):
        label = f"{name} pole row {index + 1}"
        node, path = field(row, "node", label), field(row, "path", label)
        if not isinstance(node, str) or not isinstance(path, str):
            raise RuleError(f"{label}: node {node!r} and path {path!r} must be names")
        table.append((positive(row, "pole_hz", label) / f0_hz, node, path, row.get("what", "")))
    return name, table


def pole_check(core, rule, limit, chosen):
    name, table = pole_rows(core)
    table = [row for row in table if chosen(row[2])]
    if not table:
        raise RuleError(f"{name}: the pole table has no rows for the {rule} rule")
    ratio, node, path, what = min(table, key=lambda row: row[0])
    under = sum(1 for row in table if row[0] < limit)
    scale = "w0" if rule == "loop pole" else "f0"
    return [Check(rule, f"least pole over {scale}", f"{ratio:.1f}", f"{limit:g}",
                  f"{name} node {node} ({what}, path {path}), {under} of {len(table)} rows under", ratio >= limit)]


def loop_poles(splitter, core, dacs=None):
    """Every loop node's pole at 40*w0 or above, the input path aside."""
    return pole_check(values_of(core, "core"), "loop pole", LOOP_POLE_LIMIT, lambda path: path != "input")


def input_poles(splitter, core, dacs=None):
    """The input path's poles at 20*f0 or above."""
    return pole_check(values_of(core, "core"), "input pole", INPUT_POLE_LIMIT, lambda path: path == "input")


def headroom(splitter, core, dacs=None):
    """Least VDS - VDSAT over the core's headroom rows, at every corner and crossing that it holds."""
    core = values_of(core, "core")
    name = cell(core, "core")
    table = []
    for index, row in enumerate(rows(core, "headroom", name)):
        label = f"{name} headroom row {index + 1}"
        slack = number(row, "slack_v", label)
        corner, group = field(row, "corner", label), field(row, "group", label)
        temp_c, vdd, iin = number(row, "temp_c", label), number(row, "vdd", label), number(row, "iin", label)
        where = f"{corner} {temp_c:g} C {vdd:g} V, IIN {iin * 1e9:+.2f} nA, {group}"
        if row.get("worst"):
            where += f" {str(row['worst']).upper()}"
        table.append((slack, where))
    slack, where = min(table, key=lambda row: row[0])
    under = sum(1 for row in table if row[0] < HEADROOM_LIMIT_V)
    return [Check("headroom", "least VDS - VDSAT", f"{slack * 1e3:.0f} mV", f"{HEADROOM_LIMIT_V * 1e3:.0f} mV",
                  f"{name} {where}, {under} of {len(table)} rows under", slack >= HEADROOM_LIMIT_V)]


@functools.lru_cache(maxsize=8)
def drawn_area_um2(text):
    from .layout.splitter import build_splitter

    drawn = build_splitter(json.loads(text))
    box = drawn.top.bbox()
    return box.width() * box.height() * drawn.layout.dbu ** 2


def splitter_area_um2(splitter):
    """Bounding box of the splitter as its generator draws it, in memory."""
    values = values_of(splitter, "splitter")
    name = cell(values, "splitter")
    try:
        return drawn_area_um2(json.dumps(values, sort_keys=True))
    except (KeyError, TypeError, ValueError, RuntimeError) as error:
        raise RuleError(f"{name}: the splitter cannot be drawn from its sizing: {error!r:.80}") from None


def area(splitter, core, dacs):
    """The block's estimate: the drawn splitter, the core's estimate and both DACs' estimates."""
    core = values_of(core, "core")
    name = cell(core, "core")
    parts = [("splitter", splitter_area_um2(splitter)), ("core", positive(core, "area_um2", name))]
    for current, values in dac_table(dacs).items():
        parts.append((cell(values, f"{current} DAC"), positive(values, "area_um2", f"{current} DAC")))
    total = sum(part for _, part in parts)
    where = ", ".join(f"{label} {part:,.0f}" for label, part in parts)
    return [Check("area", "block estimate", f"{total:,.0f} um^2", f"{AREA_LIMIT_UM2:,.0f} um^2", f"{where} um^2",
                  total <= AREA_LIMIT_UM2)]


def predicted_q(splitter, core, dacs):
    """A positive predicted Q, and a target Q that the IQ DAC reaches from it, since Q goes as Io/IQ."""
    core = values_of(core, "core")
    name = cell(core, "core")
    predicted, target = number(core, "q_predicted", name), positive(core, "q", name)
    if not predicted > 0:
        return [Check("predicted Q", "predicted Q", f"{predicted:.3f}", "above 0", name, False)]
    iq = dac_table(dacs)["iq"]
    dac_name = cell(iq, "iq DAC")
    low, high = positive(iq, "range_low", dac_name), positive(iq, "range_high", dac_name)
    if not low < high:
        raise RuleError(f"{dac_name}: range_low {low:g} must lie below range_high {high:g}")
    reach = (predicted / high, predicted / low)
    return [Check("predicted Q", "target Q", f"{target:g}", f"{reach[0]:.2f} to {reach[1]:.2f}",
                  f"{name} predicted Q {predicted:.3f}, {dac_name} range {low:.3f} to {high:.3f} of IQ",
                  reach[0] <= target <= reach[1])]


def matching(splitter, core, dacs=None):
    """Pelgrom's sigma of ln(io_ratio) and ln(iq_ratio) within the matching budget."""
    core = values_of(core, "core")
    name = cell(core, "core")
    checks = []
    for current, limit in SIGMA_LIMITS.items():
        sigma = number(core, f"sigma_{current}_ln", name)
        if sigma < 0:
            raise RuleError(f"{name}: sigma_{current}_ln = {sigma!r} is negative")
        checks.append(Check("matching", f"sigma of ln({current}_ratio)", f"{sigma:.4f}", f"{limit:g}",
                            f"{name}, Pelgrom over every device through the trim", sigma <= limit))
    return checks


def half_step(splitter, core, dacs):
    """Each DAC's largest half step within the plan's limit for its current."""
    checks = []
    for current, values in dac_table(dacs).items():
        name = cell(values, f"{current} DAC")
        step = positive(values, "half_step_pct", name)
        limit = positive(values, "half_step_limit_pct", name)
        if not math.isclose(limit, HALF_STEP_LIMITS_PCT[current], rel_tol=1e-9):
            raise RuleError(f"{name}: half_step_limit_pct = {limit:g}, not the plan's {HALF_STEP_LIMITS_PCT[current]:g} "
                            f"for the {current.upper()} DAC")
        checks.append(Check("DAC half step", "largest half step", f"{step:.2f} %", f"{limit:g} %",
                            f"{name}, B = {values.get('fixed', '?')}", step <= limit))
    return checks


# The core step checks the first five, and the rest wait for the DAC sizing
CORE_RULES = (weak_inversion, loop_poles, input_poles, headroom, matching)
BLOCK_RULES = (area, predicted_q, half_step)
PENDING = ("area", "predicted Q", "DAC half step")


def check(splitter, core, dacs):
    """Every rule over the block's sizing."""
    return [one for rule in CORE_RULES + BLOCK_RULES for one in rule(splitter, core, dacs)]


def check_core(splitter, core):
    return [one for rule in CORE_RULES for one in rule(splitter, core)]


def broken(checks):
    return [one for one in checks if not one.held]


# REPORT
def table(checks, pending=()):
    """The Rules section of the sizing report."""
    lines = ["", "## Rules", "",
             "kabis size refuses a sizing that breaks any of these rules and writes no netlist for it. "
             "The step commands (kabis netlist, core and dac) write the sizing and this table without refusing.", "",
             "| Rule | Quantity | Figure | Limit | Where | Verdict |", "|---|---|---|---|---|---|"]
    lines += [f"| {one.rule} | {one.quantity} | {one.figure} | {one.limit} | {one.where} | {'held' if one.held else 'broken'} |"
              for one in checks]
    lines += [f"| {rule} | | | | | not checked until the DAC step |" for rule in pending]
    return lines


def with_table(report, checks, pending=()):
    """A sizing report with its Rules section replaced, or added at its end."""
    head = report.split("\n## Rules\n", 1)[0].rstrip("\n")
    return "\n".join([head] + table(checks, pending)) + "\n"
