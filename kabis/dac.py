import math
import re
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

from . import benches, post, spice
from .channels import InputError
from .core import SIGMA_IO_BUDGET, SIGMA_IQ_BUDGET, environment, parallel, render as render_core
from .sizing import AVT_NFET, AVT_PFET, Device, render_splitter, thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
STUDIES = ROOT / "studies"

# PLAN FIGURES
SWITCHED_UNITS = 31
REFERENCE_UNITS = 16         # at least 16 diode units take IREF
LEAK_RATIO = 20.0            # least unit current over the worst off leakage of a unit, ff and 70 C
LEAK_CORNER = ("ff", 70.0)
HALF_STEP_LIMIT_PCT = {"io": 1.9, "iq": 2.1}   # B = 27 and B = 24 in the plan's DAC ranges
N_SLOPE = 1.3                # weak-inversion slope of the units, for Pelgrom's sigma of a current

# DEVICES
UNIT = Device(1.0, 8.0, 1)
CASCODE = Device(8.0, 0.5, 2)             # self-cascode of every unit
SWITCH = Device(0.42, 0.15, 1)
INVERTER_N = Device(0.42, 1.0, 1)      # long, so the static inputs leak little at ff and 70 C
INVERTER_P = Device(0.42, 1.0, 1)
MIRROR = Device(16.0, 16.0, 8)
MIRROR_CASCODE = Device(8.0, 0.5, 2)
PLACEMENT_FACTOR = 3.0       # drawn area over bare gate area, as in the core's estimate

# PREDICTED NEED
NEED_CORNERS = {"tt": ("tt", 27, None), "ss_hot": ("ss", 70, "high"), "ff_cold": ("ff", 0, "low")}   # process, C, res and cap
NEED_SIGMAS = 2.5            # the largest of 40 to 120 normal draws lies about 2.2 to 2.6 sigma out
SIGMA_BUDGET = {"io": SIGMA_IO_BUDGET, "iq": SIGMA_IQ_BUDGET}


@dataclass
class DacSizing:
    cell: str
    current: str                 # "io" or "iq"
    sized_a: float               # the core's sized Io or IQ
    need: list                   # least and greatest ratio to the sized current
    need_source: str = "study"   # "study" (measured) or "corners" (predicted)
    corner_need: dict = field(default_factory=dict)    # corner to its ratio, when predicted
    fixed: int = 0               # B
    reference_units: int = REFERENCE_UNITS
    scale: int = 1               # k of the k:1 output mirror
    unit_a: float = 0.0          # Iu at the output
    iref_a: float = 0.0
    range_low: float = 0.0
    range_high: float = 0.0
    margin_low_pct: float = 0.0
    margin_high_pct: float = 0.0
    half_step_pct: float = 0.0
    half_step_limit_pct: float = 0.0
    leak_a: float = 0.0
    leak_ratio: float = 0.0
    sigma_unit_pct: float = 0.0
    sigma_top_pct: float = 0.0
    output_voltage: float = 0.0
    area_um2: float = 0.0
    unit: Device = field(default_factory=lambda: UNIT)
    cascode: Device = field(default_factory=lambda: CASCODE)
    switch: Device = field(default_factory=lambda: SWITCH)
    inverter_n: Device = field(default_factory=lambda: INVERTER_N)
    inverter_p: Device = field(default_factory=lambda: INVERTER_P)
    mirror: Device = field(default_factory=lambda: MIRROR)
    mirror_cascode: Device = field(default_factory=lambda: MIRROR_CASCODE)


# STUDY

def load_study(channel_name, folder=STUDIES):
    """Least and greatest io_ratio and iq_ratio that the core needed over the matching study's samples."""
    path = Path(folder) / f"{channel_name}.toml"
    if not path.is_file():
        raise InputError(f"no matching study {path}; the DACs are sized from its measured trim range")
    try:
        values = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    need = {}
    for current in ("io", "iq"):
        pair = values.get(f"{current}_ratio")
        if (not isinstance(pair, list) or len(pair) != 2 or any(isinstance(x, bool) or not isinstance(x, (int, float)) for x in pair)
                or not 0 < pair[0] < pair[1] or not all(math.isfinite(x) for x in pair)):
            raise InputError(f"{path}: {current}_ratio must be [least, greatest] with 0 < least < greatest")
        need[current] = [float(pair[0]), float(pair[1])]
    return need


# PREDICTED NEED

def widen_need(corner_ratios, sigmas=NEED_SIGMAS):
    """Least and greatest io and iq ratio over the corners, each end moved out by sigmas times the budget's sigma in ln."""
    if not corner_ratios:
        raise InputError("no corner ratios to predict the DAC ranges from")
    need = {}
    for current, sigma in SIGMA_BUDGET.items():
        ratios = []
        for corner, values in corner_ratios.items():
            ratio = values.get(current) if isinstance(values, dict) else None
            if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not (math.isfinite(ratio) and ratio > 0):
                raise InputError(f"corner {corner}: {current}_ratio {ratio!r} must be a positive number")
            ratios.append(float(ratio))
        need[current] = [min(ratios) * math.exp(-sigmas * sigma), max(ratios) * math.exp(sigmas * sigma)]
    return need


def corner_header(name):
    """Nominal models of one of the sign-off's corners, the files that its own header loads, without Monte Carlo."""
    if name not in NEED_CORNERS:
        raise InputError(f"no corner {name!r}; the corners are {', '.join(NEED_CORNERS)}")
    process, temp_c, passives = NEED_CORNERS[name]
    folder = f"{spice.pdk_root()}/sky130A/libs.tech/combined"
    rescap = f"res_{passives or 'typical'}__cap_{passives or 'typical'}"
    files = ([f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passives or 'nom'}.spice",
              f"continuous/parameters_cap_{passives or 'nom'}.spice"]
             + [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
             + [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice",
                f"rescap/{rescap}__lin.spice"])
    parameters = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                  ".param process_mc_factor=1", ".param mismatch_factor=1"]
    return parameters + [f".include {folder}/{path}" for path in files] + [f".temp {temp_c:g}", ".param vdd=1.8"]


def corner_ratios(core_values, splitter_values, folder, corners=tuple(NEED_CORNERS)):
    """io_ratio and iq_ratio that the core's trim search finds at each corner, on the schematic with ideal Io and IQ."""
    missing = [key for key in ("cell", "f0_hz", "q", "io", "iq", "q_predicted", "state_gate_v") if key not in core_values]
    if missing:
        raise InputError(f"the core's sizing holds no {', '.join(missing)}; rerun the core step")
    settings = {"cell": core_values["cell"], "splitter": splitter_values["cell"], "ibias": splitter_values["ibias"],
                "io": core_values["io"], "iq": core_values["iq"], "f0": core_values["f0_hz"], "q": core_values["q"],
                "q_predicted": core_values["q_predicted"], "state_gate_v": core_values["state_gate_v"]}
    netlists = {"splitter.spice": render_splitter(splitter_values), "core.spice": render_core(core_values)}

    def ratios_at(name):
        run_folder = Path(folder) / f"need_{name}"
        run_folder.mkdir(parents=True, exist_ok=True)
        for file_name, text in netlists.items():
            (run_folder / file_name).write_text(text)
        preamble = corner_header(name) + [f".include {file_name}" for file_name in netlists]
        spice.run(benches.render_core("core_trim", preamble, **settings), run_folder, "core_trim")
        try:
            figures, _ = post.core_trim(run_folder, None)
        except post.MeasureError as error:
            raise InputError(f"{core_values['cell']} at {name}: {error}") from None
        return {"io": figures["io_ratio"], "iq": figures["iq_ratio"]}

    return dict(zip(corners, parallel(ratios_at, corners)))


# RANGE

def fixed_units(limit_pct):
    """Least B whose largest half step, 1/(2*B) at code 0, stays within the limit."""
    if not limit_pct > 0:
        raise InputError(f"half-step limit {limit_pct} % must be positive")
    return math.ceil(50.0 / limit_pct - 1e-9)


def dac_range(need, limit_pct):
    """B, the range centred on the need in ln, and the margin at each end in %."""
    low, high = need
    fixed = fixed_units(limit_pct)
    span = (fixed + SWITCHED_UNITS) / fixed
    if span < high / low:
        raise InputError(f"a need of {low:.3f} to {high:.3f} spans {high / low:.3f}, more than the "
                         f"{span:.3f} of B = {fixed}, the least B with a half step within {limit_pct:g} %")
    bottom = math.sqrt(low * high / span)
    top = bottom * span
    return fixed, bottom, top, 100 * (low / bottom - 1), 100 * (top / high - 1)


# LEAKAGE

def leak_deck(sizing, vdd=1.8):
    """One switched unit with its gates at VSS and both switches on, its drains at VDD."""
    netlist = (f"XT d 0 m 0 sky130_fd_pr__nfet_01v8 w={sizing.cascode.w / sizing.cascode.fingers:g} "
               f"l={sizing.cascode.l:g} m={sizing.cascode.fingers} mult={sizing.cascode.fingers}\n"
               f"XB m 0 0 0 sky130_fd_pr__nfet_01v8 w={sizing.unit.w / sizing.unit.fingers:g} "
               f"l={sizing.unit.l:g} m={sizing.unit.fingers} mult={sizing.unit.fingers}\n"
               f"XSO so vdd d 0 sky130_fd_pr__nfet_01v8 w={sizing.switch.w:g} l={sizing.switch.l:g}\n"
               f"XSD sd vdd d 0 sky130_fd_pr__nfet_01v8 w={sizing.switch.w:g} l={sizing.switch.l:g}\n")
    corner, temp_c = LEAK_CORNER
    return f"""unit leakage
.lib {spice.model_library()} {corner}
.temp {temp_c}
{netlist}Vdd vdd 0 {vdd}
Vso so 0 {vdd}
Vsd sd 0 {vdd}
.control
set num_threads=1
option gmin=1e-15 abstol=1e-18
op
print i(vso) i(vsd)
.endc
.end
"""


def unit_leak(sizing, folder):
    log = spice.run(leak_deck(sizing), folder, "leak")
    values = {}
    for name in ("i(vso)", "i(vsd)"):
        match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M | re.I)
        if not match:
            raise spice.SimulationError(f"{folder}: no value for {name}")
        values[name] = float(match.group(1))
    # current into the two drains, drawn from the held nodes
    leak = -(values["i(vso)"] + values["i(vsd)"])
    if not leak > 0:
        raise spice.SimulationError(f"{folder}: a leakage of {leak:g} A is not a leak into the unit")
    return leak


def scale_for(unit_a, leak_a, ratio=LEAK_RATIO):
    """Least whole k for which k*Iu is at least ratio times the leakage of a unit."""
    if not (unit_a > 0 and leak_a > 0):
        raise InputError(f"unit current {unit_a:g} A and leakage {leak_a:g} A must both be positive")
    return max(1, math.ceil(ratio * leak_a / unit_a - 1e-9))


# MATCHING

def sigma_current_pct(avt, device, ut, slope=N_SLOPE):
    return 100.0 * avt / (slope * ut * 1e3 * math.sqrt(device.w * device.l))


def top_sigma_pct(sizing, ut):
    """Pelgrom's sigma of the output at code 31 against its nominal: reference, units and the output mirror."""
    unit = sigma_current_pct(AVT_NFET, sizing.unit, ut)
    mirror = sigma_current_pct(AVT_PFET, sizing.mirror, ut)
    units = sizing.fixed + SWITCHED_UNITS
    reference = sizing.reference_units * sizing.scale
    return math.sqrt(unit ** 2 / units + unit ** 2 / reference + mirror ** 2 * (1 + 1 / sizing.scale))


# AREA

def gate_area(device, count=1):
    return device.w * device.l * count


def area_estimate(sizing):
    units = sizing.reference_units + sizing.fixed + SWITCHED_UNITS
    gates = (gate_area(sizing.unit, units) + gate_area(sizing.cascode, units)
             + gate_area(sizing.switch, 2 * SWITCHED_UNITS) + 10 * (gate_area(sizing.inverter_n) + gate_area(sizing.inverter_p))
             + (2 * sizing.scale + 1) * (gate_area(sizing.mirror) + gate_area(sizing.mirror_cascode)))
    return PLACEMENT_FACTOR * gates


# SIZING

def size_dac(cell, current, sized_a, need, output_voltage, folder, source="study", corner_need=None):
    sizing = DacSizing(cell, current, sized_a, list(need), source, dict(corner_need or {}), output_voltage=output_voltage)
    sizing.half_step_limit_pct = HALF_STEP_LIMIT_PCT[current]
    (sizing.fixed, sizing.range_low, sizing.range_high,
     sizing.margin_low_pct, sizing.margin_high_pct) = dac_range(need, sizing.half_step_limit_pct)
    sizing.half_step_pct = 50.0 / sizing.fixed
    sizing.unit_a = sizing.range_low * sized_a / sizing.fixed

    # a unit must carry LEAK_RATIO times its leakage, so a small current runs k times larger
    sizing.leak_a = unit_leak(sizing, Path(folder) / cell)
    sizing.scale = scale_for(sizing.unit_a, sizing.leak_a)
    sizing.leak_ratio = sizing.scale * sizing.unit_a / sizing.leak_a
    sizing.iref_a = sizing.reference_units * sizing.scale * sizing.unit_a

    ut = thermal_voltage()
    sizing.sigma_unit_pct = sigma_current_pct(AVT_NFET, sizing.unit, ut)
    sizing.sigma_top_pct = top_sigma_pct(sizing, ut)
    sizing.area_um2 = area_estimate(sizing)
    return sizing


def size_dacs(channel_name, core_values, folder, splitter_values=None, studies=STUDIES):
    """The Io and IQ DACs of a channel, from the core's sizing and the matching study's trim range, or without a
    study from the ranges that the process corners need, widened by the matching budget."""
    voltages = core_values.get("reference_voltage", {}).get("tt 27 C")
    if not isinstance(voltages, dict) or not all(isinstance(voltages.get(k), (int, float)) for k in ("io", "iq")):
        raise InputError(f"core_{channel_name}: no IO and IQ node voltages at tt 27 C; rerun the core step")
    if (Path(studies) / f"{channel_name}.toml").is_file():
        need, source, corners = load_study(channel_name, studies), "study", {}
    else:
        if splitter_values is None:
            raise InputError(f"no matching study {Path(studies) / channel_name}.toml, and no splitter sizing to "
                             "predict the DAC ranges from")
        corners = corner_ratios(core_values, splitter_values, folder)
        need, source = widen_need(corners), "corners"
    jobs = [(f"dac_{channel_name}_{current}", current, core_values[current], need[current], voltages[current],
             {corner: values[current] for corner, values in corners.items()}) for current in ("io", "iq")]
    return parallel(lambda job: size_dac(*job[:5], folder, source, job[5]), jobs, workers=2)


# NETLIST

def render(sizing):
    values = asdict(sizing)
    for name, value in list(values.items()):
        if isinstance(value, dict) and set(value) == {"w", "l", "fingers"}:
            values[name] = Device(**value)
    return environment().get_template("cells/dac.sp.j2").render(**values)


# REPORT

def report(dacs, core_values, splitter_values):
    if any(d.need_source not in ("study", "corners") for d in dacs):
        raise InputError("a DAC's need comes from neither a study nor the corners")
    predicted = dacs[0].need_source == "corners"
    if predicted:
        need_text = ("that the core's trim search needs at the corners " + ", ".join(dacs[0].corner_need)
                     + f" (schematic, ideal Io and IQ, no mismatch), each end moved out by {NEED_SIGMAS:g} times "
                     "the matching budget's sigma of ln(io_ratio) and ln(iq_ratio), "
                     + " and ".join(f"{SIGMA_BUDGET[d.current]:g}" for d in dacs) + ", because no matching study exists")
    else:
        need_text = "that the core needed over the matching study's samples"
    lines = [f"# Trim DACs of {splitter_values['cell'].split('_', 1)[1]}", "",
             "Each DAC gives Iu*(B + code) for code 0 to 31. Its range is centred in ln on the least and greatest "
             f"ratio {need_text}, with the least B whose largest half "
             "step, 1/(2*B) at code 0, stays within the plan's limit. The leakage is that of one switched unit with "
             f"its gates at VSS and its drains at VDD, at {LEAK_CORNER[0]} and {LEAK_CORNER[1]:g} C on the kit's models.", "",
             "| Quantity | " + " | ".join(d.cell for d in dacs) + " |", "|---|" + "---|" * len(dacs)]

    def row(name, text):
        lines.append(f"| {name} | " + " | ".join(text(d) for d in dacs) + " |")

    row("sized current", lambda d: f"{d.current.upper()} = {d.sized_a * 1e9:.4g} nA")
    if predicted:
        for corner in dacs[0].corner_need:
            row(f"need at {corner}", lambda d: f"{d.corner_need[corner]:.3f}")
        row("need, widened by the budget", lambda d: f"{d.need[0]:.3f} to {d.need[1]:.3f}")
    else:
        row("need over the study's samples", lambda d: f"{d.need[0]:.3f} to {d.need[1]:.3f}")
    row("B, M, k", lambda d: f"{d.fixed}, {d.reference_units}, {d.scale}")
    row("range", lambda d: f"{d.range_low:.3f} to {d.range_high:.3f}")
    row("margin at the bottom and top", lambda d: f"{d.margin_low_pct:.1f} %, {d.margin_high_pct:.1f} %")
    row("Iu at the output, IREF", lambda d: f"{d.unit_a * 1e12:.2f} pA, {d.iref_a * 1e9:.4g} nA")
    row("largest half step, limit", lambda d: f"{d.half_step_pct:.2f} %, {d.half_step_limit_pct:g} %")
    row("worst off leakage of a unit", lambda d: f"{d.leak_a * 1e12:.3g} pA")
    row("unit current over leakage (at least 20)", lambda d: f"{d.leak_ratio:.0f}")
    row("Pelgrom sigma of a unit", lambda d: f"{d.sigma_unit_pct:.2f} %")
    row("Pelgrom sigma of the output at code 31", lambda d: f"{d.sigma_top_pct:.2f} %")
    row("output held at (the core's node at tt)", lambda d: f"{d.output_voltage:.3f} V")
    row("area estimate", lambda d: f"{d.area_um2:,.0f} um^2")
    core_area = core_values.get("area_um2")
    if not isinstance(core_area, (int, float)) or not core_area > 0:
        raise InputError("the core's sizing holds no positive area_um2; rerun the core step")
    total = core_area + sum(d.area_um2 for d in dacs)
    lines += ["", f"With the core's estimate of {core_area:,.0f} um^2, the core and both DACs come to {total:,.0f} um^2. "
              f"The splitter's drawn area (the sign-off's figure {splitter_values['cell']}.area_um2) adds to it, against the "
              "block's 60,000 um^2."]
    lines += ["", "| Device | W/L (um) | Fingers |", "|---|---|---|"]
    for name in ("unit", "cascode", "switch", "inverter_n", "inverter_p", "mirror", "mirror_cascode"):
        device = getattr(dacs[0], name)
        lines.append(f"| {name.replace('_', ' ')} | {device.w:g}/{device.l:g} | {device.fingers} |")
    return "\n".join(lines) + "\n"
