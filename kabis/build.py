import json
from dataclasses import asdict
from pathlib import Path

from . import benches, channels, core, dac, sizing, spice
from .files import write_atomic

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"


def sizing_path(channel_name):
    return BUILD / channel_name / f"splitter_{channel_name}.json"


def size(channel_name):
    channel = channels.load(channel_name)
    spice.pdk_root()
    result = sizing.size_splitter(channel, BUILD / channel_name / "sizing_runs")
    folder = BUILD / channel_name
    write_atomic(folder / f"{result.cell}.spice", sizing.render_splitter(result))
    write_atomic(folder / f"{result.cell}_sizing.md", sizing.report(result))
    write_atomic(sizing_path(channel_name), json.dumps(asdict(result), indent=2))
    return result


def core_sizing_path(channel_name):
    return BUILD / channel_name / f"core_{channel_name}.json"


def size_core(channel, splitter_values):
    """Size the core from the splitter's sizing and write its netlist, report and JSON; nothing half-written."""
    folder = BUILD / channel.name
    result = core.size_core(channel, splitter_values, folder / "sizing_runs" / "core")
    texts = {
        folder / f"{result.cell}.spice": core.render(result),
        folder / "sizing.md": core.report(result, splitter_values),
        core_sizing_path(channel.name): json.dumps(asdict(result), indent=2),
    }
    return result, [write_atomic(path, text) for path, text in texts.items()]


def dac_sizing_path(channel_name):
    return BUILD / channel_name / f"dac_{channel_name}.json"


def size_dacs(channel_name):
    """Size both trim DACs from the core's sizing and the matching study; write their netlists, report and JSON."""
    path = core_sizing_path(channel_name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the core step first")
    core_values = json.loads(path.read_text())
    folder = BUILD / channel_name
    results = dac.size_dacs(channel_name, core_values, folder / "sizing_runs" / "dac")
    texts = {folder / f"{result.cell}.spice": dac.render(result) for result in results}
    texts[folder / f"dac_{channel_name}_sizing.md"] = dac.report(results, core_values, load_sizing(channel_name))
    texts[dac_sizing_path(channel_name)] = json.dumps([asdict(result) for result in results], indent=2)
    return results, [write_atomic(path, text) for path, text in texts.items()]


def load_sizing(channel_name):
    path = sizing_path(channel_name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the netlist step first")
    return json.loads(path.read_text())


def core_input_voltage(channel_name):
    """Voltage of the core's input diodes at tt, where the splitter benches hold the splitter's copies."""
    path = core_sizing_path(channel_name)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run the core step first")
    voltage = json.loads(path.read_text()).get("input_voltage", {}).get("tt 27 C")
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
    return paths + core_bench_decks(channel_name) + [thd_bench_deck(channel_name)] + dac_bench_decks(channel_name)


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


def thd_bench_deck(channel_name):
    folder, settings = core_bench_settings(channel_name)
    return write_atomic(folder / f"{benches.THD_BENCH}.sp", benches.render_thd(**settings))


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
