import json
import time
from dataclasses import asdict
from pathlib import Path

from . import benches, channels, core, dac, rules, sizing, spice
from .files import write_atomic

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def sizing_path(channel_name):
    return BUILD / channel_name / f"splitter_{channel_name}.json"


class Progress:
    """Prints each finished step of a sizing with the time it took."""

    def __init__(self, write=None, clock=time.monotonic):
        self.write = write or (lambda line: print(line, flush=True))
        self.clock = clock
        self.last = clock()

    def __call__(self, text):
        now = self.clock()
        self.write(f"  {text} ({now - self.last:.1f} s)")
        self.last = now


def quiet(text):
    pass


def write_all(texts):
    return [write_atomic(path, text) for path, text in texts.items()]


# SPLITTER
def size(channel, progress=quiet):
    spice.pdk_root()
    result = sizing.size_splitter(channel, BUILD / channel.name / "sizing_runs")
    progress(f"splitter: {1 + len(sizing.WEAK_INVERSION_CORNERS)} .dc sweeps, the state device at tt and the loop "
             f"device at {', '.join(f'{corner} {temp_c:g} C' for corner, temp_c in sizing.WEAK_INVERSION_CORNERS)}")
    return result


def splitter_texts(channel_name, result):
    folder = BUILD / channel_name
    return {
        folder / f"{result.cell}.spice": sizing.render_splitter(result),
        folder / f"{result.cell}_sizing.md": sizing.report(result),
        sizing_path(channel_name): json.dumps(asdict(result), indent=2),
    }


# CORE
def core_sizing_path(channel_name):
    return BUILD / channel_name / f"core_{channel_name}.json"


def core_report_path(channel_name):
    return BUILD / channel_name / "sizing.md"


def size_core(channel, splitter_values, progress=quiet):
    return core.size_core(channel, splitter_values, BUILD / channel.name / "sizing_runs" / "core", progress=progress)


def core_texts(channel_name, result, splitter_values, checks, pending=()):
    """The core's netlist, its report with the Rules table, and its JSON."""
    folder = BUILD / channel_name
    return {
        folder / f"{result.cell}.spice": core.render(result),
        core_report_path(channel_name): rules.with_table(core.report(result, splitter_values), checks, pending),
        core_sizing_path(channel_name): json.dumps(asdict(result), indent=2),
    }


# DACS
def dac_sizing_path(channel_name):
    return BUILD / channel_name / f"dac_{channel_name}.json"


def load_core_sizing(channel_name):
    path = core_sizing_path(channel_name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the core step first")
    return json.loads(path.read_text())


def size_dacs(channel_name, core_values, progress=quiet, splitter_values=None):
    """Both DACs; a channel without a matching study runs the splitter and core netlists at the corners."""
    if splitter_values is None:
        splitter_values = load_sizing(channel_name)
    results = dac.size_dacs(channel_name, core_values, BUILD / channel_name / "sizing_runs" / "dac", splitter_values)
    progress(f"DACs: ranges, B and k of {', '.join(result.cell for result in results)}, from the leakage of a unit")
    return results


def dac_texts(channel_name, results, core_values, splitter_values):
    folder = BUILD / channel_name
    texts = {folder / f"{result.cell}.spice": dac.render(result) for result in results}
    texts[folder / f"dac_{channel_name}_sizing.md"] = dac.report(results, core_values, splitter_values)
    texts[dac_sizing_path(channel_name)] = json.dumps([asdict(result) for result in results], indent=2)
    return texts


def finish_block(channel_name, results, progress=quiet):
    """The block's netlist and its operating point, which needs every cell's netlist written."""
    paths = [block_netlist(channel_name), block_operating_point(channel_name, results)]
    progress("block: operating point at the middle codes")
    return paths


def block_netlist(channel_name):
    """The block's netlist: splitter, core and the two trim DACs of the channel."""
    text = core.environment().get_template("cells/biquad.sp.j2").render(
        cell=f"biquad_{channel_name}", splitter=f"splitter_{channel_name}", core=f"core_{channel_name}",
        dac_io=f"dac_{channel_name}_io", dac_iq=f"dac_{channel_name}_iq")
    return write_atomic(BUILD / channel_name / f"biquad_{channel_name}.spice", text)


def block_op_path(channel_name):
    return BUILD / channel_name / f"biquad_{channel_name}_op.json"


def block_operating_point(channel_name, dacs):
    """Node voltages of the block at tt with the middle codes, where every trim search starts its operating points.

    From the junction guesses alone, the operating point of some codes at ss_hot does not converge in the
    sign-off's HSPICE mode, and every other one takes true gmin stepping.
    """
    splitter, core_values = load_sizing(channel_name), json.loads(core_sizing_path(channel_name).read_text())
    folder = BUILD / channel_name
    includes = "\n".join(f".include {(folder / name).resolve()}" for name in (
        f"splitter_{channel_name}.spice", f"core_{channel_name}.spice", f"dac_{channel_name}_io.spice",
        f"dac_{channel_name}_iq.spice", f"biquad_{channel_name}.spice"))
    references = {result.current: result for result in dacs}
    code, level, vout = (benches.TRIM_SWEEPS[key] for key in ("middle_code", "logic_v", "vout"))
    sources = "\n".join(f"Vd{name}{bit} d{name}{bit} 0 dc {level * ((code >> bit) & 1):g}" for name in "oq" for bit in range(5))
    outputs = "\n".join(f"V{node} {node} 0 dc {vout:g}" for node in ("lpu", "lpl", "bpu", "bpl"))
    states = " ".join(f"v(xdut.xcore.{node})={core_values['state_gate_v']:.6g}" for node in ("g1u", "g2u", "g1l", "g2l"))
    deck = f"""biquad_{channel_name} operating point at the middle codes
.lib {spice.model_library()} tt
{includes}
Vdd vdd 0 1.8
Ibias 0 ibias dc {splitter['ibias']:.6g}
Irefo 0 irefo dc {references['io'].iref_a:.6g}
Irefq 0 irefq dc {references['iq'].iref_a:.6g}
Iin 0 iin dc 0
{outputs}
{sources}
xdut vdd 0 iin ibias irefo irefq do4 do3 do2 do1 do0 dq4 dq3 dq2 dq1 dq0 lpu lpl bpu bpl biquad_{channel_name}
.nodeset {states}
.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
op
print all
.endc
.end
"""
    log = spice.run(deck, folder / "sizing_runs" / "block", "block_op")
    nodes = {name: value for name, value in spice.measures(log).items() if name.startswith("xdut.") and "#" not in name}
    if len(nodes) < 50:
        raise spice.SimulationError(f"biquad_{channel_name}: the operating point printed only {len(nodes)} nodes of the block")
    return write_atomic(block_op_path(channel_name), json.dumps(nodes, indent=0, sort_keys=True))


def load_sizing(channel_name):
    path = sizing_path(channel_name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the netlist step first")
    return json.loads(path.read_text())


def core_input_voltage(channel_name):
    """Voltage of the core's input diodes at tt, where the splitter benches hold the splitter's copies."""
    path = core_sizing_path(channel_name)
    voltage = load_core_sizing(channel_name).get("input_voltage", {}).get("tt 27 C")
    if not isinstance(voltage, (int, float)) or not 0.3 < voltage < 1.5:
        raise channels.InputError(f"{path}: no input voltage at tt 27 C between 0.3 V and 1.5 V")
    return float(voltage)


def bench_decks(channel_name):
    values = load_sizing(channel_name)
    settings = {
        "cell": values["cell"], "io": values["io_top"], "ibias": values["ibias"],
        "k": values["k"], "f0": values["f0_hz"], "vout": core_input_voltage(channel_name),
    }
    folder = BUILD / "benches" / values["cell"]
    paths = []
    for bench in benches.SPLITTER_BENCHES:
        paths.append(write_atomic(folder / f"{bench}.sp", benches.render(bench, **settings)))
    return (paths + core_bench_decks(channel_name) + dac_bench_decks(channel_name)
            + [trim_bench_deck(channel_name), supply_bench_deck(channel_name), block_ac_deck(channel_name),
               block_step_deck(channel_name), block_thd_deck(channel_name)])


CORE_JSON_KEYS = ("cell", "f0_hz", "q", "io", "iq", "q_predicted", "state_gate_v")


def core_bench_settings(channel_name):
    splitter = load_sizing(channel_name)
    path = core_sizing_path(channel_name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the core step first")
    values = json.loads(path.read_text())
    missing = [key for key in CORE_JSON_KEYS if key not in values]
    if missing:
        raise channels.InputError(f"{path}: no {', '.join(missing)}")
    settings = {
        "cell": values["cell"], "splitter": splitter["cell"], "ibias": splitter["ibias"], "io": values["io"],
        "iq": values["iq"], "f0": values["f0_hz"], "q": values["q"], "q_predicted": values["q_predicted"],
        "state_gate_v": values["state_gate_v"],
    }
    return BUILD / "benches" / values["cell"], settings


def core_bench_decks(channel_name):
    folder, settings = core_bench_settings(channel_name)
    return [write_atomic(folder / f"{bench}.sp", benches.render_core(bench, **settings)) for bench in benches.CORE_BENCHES]


def dac_bench_decks(channel_name):
    path = dac_sizing_path(channel_name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the DAC step first")
    paths = []
    for values in json.loads(path.read_text()):
        settings = {"cell": values["cell"], "vout": values["output_voltage"], "iref": values["iref_a"],
                    "unit": values["unit_a"], "fixed": values["fixed"]}
        folder = BUILD / "benches" / values["cell"]
        paths.append(write_atomic(folder / f"{benches.DAC_BENCH}.sp", benches.render_dac(**settings)))
    return paths


def trim_bench_deck(channel_name):
    _, core_settings = core_bench_settings(channel_name)
    path = dac_sizing_path(channel_name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the DAC step first")
    dacs = {values["current"]: values for values in json.loads(path.read_text())}
    cell = f"biquad_{channel_name}"
    op_path = block_op_path(channel_name)
    if not op_path.is_file():
        raise FileNotFoundError(f"{op_path} is missing; run the DAC step first")
    settings = {
        "cell": cell, "f0": core_settings["f0"], "q": core_settings["q"], "ibias": core_settings["ibias"],
        "irefo": dacs["io"]["iref_a"], "irefq": dacs["iq"]["iref_a"],
        "io_fixed": dacs["io"]["fixed"], "iq_fixed": dacs["iq"]["fixed"],
        "nodeset": sorted(json.loads(op_path.read_text()).items()),
    }
    return write_atomic(BUILD / "benches" / cell / f"{benches.TRIM_BENCH}.sp", benches.render_trim(**settings))


def block_bench_settings(channel_name):
    """Cell, references, DAC units and start of the operating point, for the benches of the whole block."""
    _, core_settings = core_bench_settings(channel_name)
    path = dac_sizing_path(channel_name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the DAC step first")
    dacs = {values["current"]: values for values in json.loads(path.read_text())}
    op_path = block_op_path(channel_name)
    if not op_path.is_file():
        raise FileNotFoundError(f"{op_path} is missing; run the DAC step first")
    return {
        "cell": f"biquad_{channel_name}", "f0": core_settings["f0"], "q": core_settings["q"],
        "ibias": core_settings["ibias"], "irefo": dacs["io"]["iref_a"], "irefq": dacs["iq"]["iref_a"],
        "io_fixed": dacs["io"]["fixed"], "iq_fixed": dacs["iq"]["fixed"],
        "io_unit": dacs["io"]["unit_a"], "iq_unit": dacs["iq"]["unit_a"],
        "nodeset": sorted(json.loads(op_path.read_text()).items()),
    }


def block_ac_deck(channel_name):
    settings = block_bench_settings(channel_name)
    _, core_settings = core_bench_settings(channel_name)
    settings.update(q_predicted=core_settings["q_predicted"], io_sized=core_settings["io"], iq_sized=core_settings["iq"])
    return write_atomic(BUILD / "benches" / settings["cell"] / f"{benches.AC_BENCH}.sp", benches.render_block_ac(**settings))


def block_step_deck(channel_name):
    settings = block_bench_settings(channel_name)
    settings.pop("iq_unit")
    return write_atomic(BUILD / "benches" / settings["cell"] / f"{benches.STEP_BENCH}.sp", benches.render_block_step(**settings))


def block_thd_deck(channel_name):
    settings = block_bench_settings(channel_name)
    return write_atomic(BUILD / "benches" / settings["cell"] / f"{benches.THD_BENCH}.sp", benches.render_block_thd(**settings))


def supply_bench_deck(channel_name):
    """The block at full-scale codes with IREFQ raised so that the IQ DAC's full scale equals the Io DAC's."""
    _, core_settings = core_bench_settings(channel_name)
    dacs = {values["current"]: values for values in json.loads(dac_sizing_path(channel_name).read_text())}
    full = {current: dacs[current]["unit_a"] * (dacs[current]["fixed"] + 31) for current in ("io", "iq")}
    cell = f"biquad_{channel_name}"
    settings = {
        "cell": cell, "ibias": core_settings["ibias"], "irefo": dacs["io"]["iref_a"],
        "irefq": dacs["iq"]["iref_a"] * full["io"] / full["iq"],
        "nodeset": sorted(json.loads(block_op_path(channel_name).read_text()).items()),
    }
    return write_atomic(BUILD / "benches" / cell / f"{benches.BLOCK_SUPPLY_BENCH}.sp", benches.render_block_supply(**settings))
