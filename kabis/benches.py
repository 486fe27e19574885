import math
import re
from pathlib import Path

import jinja2

from . import measure

TEMPLATES = Path(__file__).resolve().parents[1] / "templates" / "benches"

SPLITTER_BENCHES = ("splitter_dc", "splitter_supply", "splitter_ac", "splitter_step")

# CELL VALUES, FROM THE SIZING
CELL_KEYS = ("cell", "io", "ibias", "k", "f0")

# SWEEPS
SWEEPS = {
    "points": 101,
    "supply_points": 101,
    "vout": 0.9,
    "vdd_min": 1.4,
    "vdd_step": 0.01,
    "fstart": 10.0,
    "fstop": 10e6,
    "points_per_decade": 20,
    "step": 0.2e-9,
    "t_step": 20e-6,
    "t_settle": 50e-6,
    "t_stop": 300e-6,
    "t_print": 0.1e-6,
}


def spice_number(value):
    return f"{float(value):.6g}"


# CPU RECORD
# ngspice replaces $$ by its own process id, so the deck copies ngspice's /proc stat line. The control language
# takes quotes, braces and > for itself, which rules out awk and shell redirection here.
CPU_RECORD = "cpu.stat"
CPU_LINE = f"shell dd if=/proc/$$/stat of={CPU_RECORD} status=none"


def with_cpu_record(deck):
    """The deck with the copy of ngspice's CPU time placed before the end of its last control block."""
    ends = list(re.finditer(r"^\.endc\b", deck, flags=re.MULTILINE | re.IGNORECASE))
    if not ends:
        raise ValueError("the deck has no .endc to place its CPU record before")
    start = ends[-1].start()
    return f"{deck[:start]}{CPU_LINE}\n{deck[start:]}"


def environment():
    templates = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )
    templates.filters["spice"] = spice_number
    return templates


def render(bench, preamble=(), **values):
    """Deck text of one bench.

    preamble holds lines placed right after the title, for runs outside the
    sign-off (a .param vdd and a cell's .include); the sign-off supplies both.
    """
    missing = [key for key in CELL_KEYS if key not in values]
    if missing:
        raise ValueError(f"{bench}: no {', '.join(missing)} given; they come from the sizing")
    settings = {**SWEEPS, **values}
    if settings["points"] < 101:
        raise ValueError(f"{bench}: IIN sweep needs at least 101 points, not {settings['points']}")
    if settings["supply_points"] < 101:
        raise ValueError(f"{bench}: IIN sweep at each supply needs at least 101 points, not {settings['supply_points']}")
    if settings["points_per_decade"] < 20:
        raise ValueError(f"{bench}: ac sweep needs at least 20 points a decade, not {settings['points_per_decade']}")
    template = environment().get_template(f"{bench}.sp.j2")
    return with_cpu_record(template.render(bench=bench, preamble=list(preamble), **settings))


def write(bench, folder, preamble=(), renderer=None, **values):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{bench}.sp"
    path.write_text((renderer or render)(bench, preamble, **values))
    return path


def write_splitter_benches(folder, preamble=(), **values):
    return [write(bench, folder, preamble, **values) for bench in SPLITTER_BENCHES]


CORE_BENCHES = ("core_ac", "core_step", "core_supply", "core_trim")

# CORE VALUES, FROM THE SIZINGS
CORE_KEYS = ("cell", "splitter", "ibias", "io", "iq", "f0", "q", "q_predicted", "state_gate_v")

# CORE SWEEPS
CORE_SWEEPS = {
    "vout": 0.9,
    "span": 100.0,
    "points_per_decade": 200,
    "trim_points_per_decade": 400,
    "step_fraction": 0.1,
    "t_step": 1e-3,
    "settle_periods": 20,
    "margin_periods": 2,
    "points_per_period": 200,
    "trim_runs": 5,
    "f0_tolerance": 1e-3,
    "peak_tolerance_db": 0.01,
}
MIN_CORE_POINTS_PER_DECADE = 40


def core_settings(values):
    settings = {**CORE_SWEEPS, **values}
    f0, io = float(settings["f0"]), float(settings["io"])
    for key in ("points_per_decade", "trim_points_per_decade"):
        if settings[key] < MIN_CORE_POINTS_PER_DECADE:
            raise ValueError(f"{key}: ac sweep needs at least {MIN_CORE_POINTS_PER_DECADE} points a decade, not {settings[key]}")
    period = 1.0 / f0
    settings.update(
        fstart=f0 / settings["span"],
        fstop=f0 * settings["span"],
        step=settings["step_fraction"] * io,
        period=period,
        t_settle=settings["t_step"] + settings["settle_periods"] * period,
        t_stop=settings["t_step"] + (settings["settle_periods"] + settings["margin_periods"]) * period,
        t_max=period / settings["points_per_period"],
        peak_db=20.0 * math.log10(measure.peak_2p1z(float(settings["q"]))[1]),
    )
    return settings


def render_core(bench, preamble=(), **values):
    """Deck text of one bench of the biquad core, fed by its splitter; preamble as in render()."""
    missing = [key for key in CORE_KEYS if key not in values]
    if missing:
        raise ValueError(f"{bench}: no {', '.join(missing)} given; they come from the sizing")
    template = environment().get_template(f"{bench}.sp.j2")
    return with_cpu_record(template.render(bench=bench, preamble=list(preamble), **core_settings(values)))


def write_core(bench, folder, preamble=(), **values):
    return write(bench, folder, preamble, renderer=render_core, **values)


THD_BENCH = "thd"

# THD RUNS
THD_SWEEPS = {
    "amplitudes": (1, 2, 4, 8),
    "settle_periods": 4,
    "measure_periods": 2,
    "harmonics": 9,
    "points_per_period": 200,
    "drift_limit_pct": 0.2,
}


def thd_settings(values):
    settings = core_settings(values)
    settings.update({key: value for key, value in THD_SWEEPS.items() if key not in values})
    if settings["amplitudes"][0] != 1 or list(settings["amplitudes"]) != sorted(set(settings["amplitudes"])):
        raise ValueError(f"amplitudes {settings['amplitudes']}: m = 1 first, then rising")
    if settings["points_per_period"] < measure.MIN_POINTS_PER_HARMONIC * settings["harmonics"]:
        raise ValueError(f"{settings['points_per_period']} points a period do not resolve harmonic "
                         f"{settings['harmonics']} with {measure.MIN_POINTS_PER_HARMONIC} points")
    if settings["measure_periods"] < 2:
        raise ValueError("the drift between periods needs at least two measured periods")
    periods = settings["settle_periods"] + settings["measure_periods"]
    settings.update(periods=periods, t_stop=periods * settings["period"],
                    t_max=settings["period"] / settings["points_per_period"])
    return settings


def render_thd(preamble=(), **values):
    """Deck text of the THD bench of the biquad core, fed by its splitter; preamble as in render()."""
    missing = [key for key in CORE_KEYS if key not in values]
    if missing:
        raise ValueError(f"{THD_BENCH}: no {', '.join(missing)} given; they come from the sizing")
    template = environment().get_template(f"{THD_BENCH}.sp.j2")
    return with_cpu_record(template.render(bench=THD_BENCH, preamble=list(preamble), **thd_settings(values)))


def write_thd(folder, preamble=(), **values):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{THD_BENCH}.sp"
    path.write_text(render_thd(preamble, **values))
    return path


DAC_BENCH = "dac"
DAC_KEYS = ("cell", "vout", "iref", "unit", "fixed")


def render_dac(preamble=(), **values):
    """Deck text of a trim DAC's bench: one .dc sweep over the 32 codes, the output held at the core's node."""
    missing = [key for key in DAC_KEYS if key not in values]
    if missing:
        raise ValueError(f"{DAC_BENCH}: no {', '.join(missing)} given; they come from the sizing")
    template = environment().get_template(f"{DAC_BENCH}.sp.j2")
    return with_cpu_record(template.render(bench=DAC_BENCH, preamble=list(preamble), **values))


TRIM_BENCH = "trim"
TRIM_KEYS = ("cell", "f0", "q", "ibias", "irefo", "irefq", "io_fixed", "iq_fixed", "nodeset")

# TRIM SEARCH
# f0 goes as Io^0.99, as on the first core. The peak goes as (Io/IQ)^1.6 on this core at tt (1.9 at ff_cold),
# not as the first core's (Io/IQ)^1.03, because the loops' excess phase raises Q by more as Q rises; with 1.03
# the predicted IQ code lands three codes off at ff_cold. The fine sweep holds f0 and the peak once the
# predicted codes are within a few codes of the target.
TRIM_SWEEPS = {
    "vout": 0.9,
    "logic_v": 1.8,
    "f0_window": 0.03,
    "gain_window_db": 0.5,
    "middle_code": 16,
    "f0_exponent": 0.99,
    "peak_exponent": 1.6,
    "trim_steps": 6,
    "fine_points": 41,
    "fine_span": 0.15,
    "wide_span": 100.0,
    "wide_points_per_decade": 100,
}
NEIGHBOURS = tuple((io_step, iq_step) for io_step in (-1, 0, 1) for iq_step in (-1, 0, 1) if (io_step, iq_step) != (0, 0))


def trim_settings(values):
    settings = {**TRIM_SWEEPS, **values}
    f0 = float(settings["f0"])
    if not 0 < settings["fine_span"] < 1:
        raise ValueError(f"fine_span {settings['fine_span']}: the fine sweep must stay between 0 and 2*f0")
    settings.update(
        # the gain row's window is centred on 20*log10(Q), not on the 2-pole 1-zero peak at Q
        target_db=20.0 * math.log10(float(settings["q"])),
        fine_start=f0 * (1 - settings["fine_span"]), fine_stop=f0 * (1 + settings["fine_span"]),
        wide_start=f0 / settings["wide_span"], wide_stop=f0 * settings["wide_span"],
        neighbours=NEIGHBOURS,
    )
    return settings


def render_trim(preamble=(), **values):
    """Deck text of the block's trim search over the Io and IQ codes."""
    missing = [key for key in TRIM_KEYS if key not in values]
    if missing:
        raise ValueError(f"{TRIM_BENCH}: no {', '.join(missing)} given; they come from the sizing")
    template = environment().get_template(f"{TRIM_BENCH}.sp.j2")
    return with_cpu_record(template.render(bench=TRIM_BENCH, preamble=list(preamble), **trim_settings(values)))


BLOCK_SUPPLY_BENCH = "supply"


def render_block_supply(preamble=(), **values):
    """Deck text of the block's supply current at full-scale codes, Q = 1."""
    missing = [key for key in ("cell", "ibias", "irefo", "irefq", "nodeset") if key not in values]
    if missing:
        raise ValueError(f"{BLOCK_SUPPLY_BENCH}: no {', '.join(missing)} given; they come from the sizing")
    template = environment().get_template(f"{BLOCK_SUPPLY_BENCH}.sp.j2")
    return with_cpu_record(template.render(bench=BLOCK_SUPPLY_BENCH, preamble=list(preamble), vout=TRIM_SWEEPS["vout"], **values))
