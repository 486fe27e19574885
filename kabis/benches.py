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
    "trim_span": 10.0,               # the trim search's sweep, f0/10 to 10*f0, holds f0 from -23 % to +15 % untrimmed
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
        trim_fstart=f0 / settings["trim_span"],
        trim_fstop=f0 * settings["trim_span"],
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



# THD RUNS
THD_SWEEPS = {
    "amplitudes": (1, 2, 4, 8),
    "settle_periods": 4,
    "measure_periods": 2,
    "harmonics": 9,
    "points_per_period": 200,
    "drift_limit_pct": 0.2,
}


def check_thd_settings(settings):
    amplitudes = list(settings["amplitudes"])
    if (not amplitudes or amplitudes[0] != 1 or amplitudes != sorted(set(amplitudes))
            or not all(isinstance(m, int) and not isinstance(m, bool) for m in amplitudes)):
        raise ValueError(f"amplitudes {settings['amplitudes']}: whole multiples, m = 1 first, then rising")
    if settings["harmonics"] < 2:
        raise ValueError(f"harmonics {settings['harmonics']}: THD needs at least the 2nd harmonic")
    if settings["points_per_period"] < measure.MIN_POINTS_PER_HARMONIC * settings["harmonics"]:
        raise ValueError(f"{settings['points_per_period']} points a period do not resolve harmonic "
                         f"{settings['harmonics']} with {measure.MIN_POINTS_PER_HARMONIC} points")
    if settings["measure_periods"] < 2:
        raise ValueError("the drift between periods needs at least two measured periods")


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


# BENCHES OF THE WHOLE BLOCK AT THE TRIMMED CODES
BLOCK_KEYS = TRIM_KEYS + ("io_unit",)
STEP_BENCH = "step"
THD_BENCH = "thd"
# The IQ DAC's code at Q = 1, where IREFQ is raised so that its nominal output equals the Io DAC's.
THD_IQ_CODE = 31


def render_block_step(preamble=(), **values):
    """Deck text of the block's step response at the codes that its own trim search finds."""
    missing = [key for key in BLOCK_KEYS if key not in values]
    if missing:
        raise ValueError(f"{STEP_BENCH}: no {', '.join(missing)} given; they come from the sizing")
    settings = trim_settings({**{key: CORE_SWEEPS[key] for key in (
        "step_fraction", "t_step", "settle_periods", "margin_periods", "points_per_period")}, **values})
    period = 1.0 / float(settings["f0"])
    settings.update(
        period=period, t_max=period / settings["points_per_period"],
        t_settle=settings["t_step"] + settings["settle_periods"] * period,
        t_stop=settings["t_step"] + (settings["settle_periods"] + settings["margin_periods"]) * period)
    template = environment().get_template(f"{STEP_BENCH}.sp.j2")
    return with_cpu_record(template.render(bench=STEP_BENCH, preamble=list(preamble), **settings))


def render_block_thd(preamble=(), **values):
    """Deck text of the block's THD bench: the Io code that puts f0 on target at Q = 1, then the sine runs."""
    missing = [key for key in BLOCK_KEYS + ("iq_unit",) if key not in values]
    if missing:
        raise ValueError(f"{THD_BENCH}: no {', '.join(missing)} given; they come from the sizing")
    for key in ("f0", "ibias", "irefo", "irefq", "io_unit", "iq_unit"):
        if not float(values[key]) > 0:
            raise ValueError(f"{THD_BENCH}: {key} = {values[key]} must be positive")
    settings = trim_settings({**THD_SWEEPS, "points_per_decade": 100, "span": 10.0, "iq_code": THD_IQ_CODE, **values})
    if settings["points_per_decade"] < MIN_CORE_POINTS_PER_DECADE:
        raise ValueError(f"points_per_decade: ac sweep needs at least {MIN_CORE_POINTS_PER_DECADE} points a decade, "
                         f"not {settings['points_per_decade']}")
    check_thd_settings(settings)
    f0 = float(settings["f0"])
    period = 1.0 / f0
    periods = settings["settle_periods"] + settings["measure_periods"]
    # IREFQ per unit of the Io DAC's B + code, so that Iu_q*(B_q + code_q) = Iu_o*(B_o + code_o)
    irefq_per_io = (float(settings["irefq"]) * float(settings["io_unit"]) /
                    (float(settings["iq_unit"]) * (settings["iq_fixed"] + settings["iq_code"])))
    settings.update(
        fstart=f0 / settings["span"], fstop=f0 * settings["span"], period=period, periods=periods,
        t_stop=periods * period, t_max=period / settings["points_per_period"], irefq_per_io=irefq_per_io)
    template = environment().get_template(f"{THD_BENCH}.sp.j2")
    return with_cpu_record(template.render(bench=THD_BENCH, preamble=list(preamble), **settings))


AC_BENCH = "ac"


def sized_code(sized_a, unit_a, fixed):
    """The DAC code whose nominal output Iu*(B + code) lies nearest the sized current, held to 0..31."""
    return min(31, max(0, round(sized_a / unit_a - fixed)))


def render_block_ac(preamble=(), **values):
    """Deck text of the block's untrimmed .ac runs at the codes nearest the sized Io and IQ, at Q and at Q = 1.

    The predicted Q is scaled by the codes' nominal Io/IQ over the sized one, as Q = Io/IQ.
    """
    keys = ("cell", "f0", "q", "q_predicted", "ibias", "irefo", "irefq", "io_fixed", "iq_fixed", "io_unit",
            "iq_unit", "io_sized", "iq_sized", "nodeset")
    missing = [key for key in keys if key not in values]
    if missing:
        raise ValueError(f"{AC_BENCH}: no {', '.join(missing)} given; they come from the sizing")
    settings = {**TRIM_SWEEPS, "points_per_decade": CORE_SWEEPS["points_per_decade"], "span": CORE_SWEEPS["span"], **values}
    if settings["points_per_decade"] < MIN_CORE_POINTS_PER_DECADE:
        raise ValueError(f"points_per_decade: ac sweep needs at least {MIN_CORE_POINTS_PER_DECADE} points a decade, "
                         f"not {settings['points_per_decade']}")
    io_code = sized_code(settings["io_sized"], settings["io_unit"], settings["io_fixed"])
    iq_code = sized_code(settings["iq_sized"], settings["iq_unit"], settings["iq_fixed"])
    io = settings["io_unit"] * (settings["io_fixed"] + io_code)
    iq = settings["iq_unit"] * (settings["iq_fixed"] + iq_code)
    io_ratio, iq_ratio = io / settings["io_sized"], iq / settings["iq_sized"]
    f0 = float(settings["f0"])
    settings.update(
        io_code=io_code, iq_code=iq_code, io_ratio=io_ratio, iq_ratio=iq_ratio,
        q_predicted=float(settings["q_predicted"]) * io_ratio / iq_ratio,
        irefq_q1=float(settings["irefq"]) * io / iq,
        fstart=f0 / settings["span"], fstop=f0 * settings["span"])
    template = environment().get_template(f"{AC_BENCH}.sp.j2")
    return with_cpu_record(template.render(bench=AC_BENCH, preamble=list(preamble), **settings))


BLOCK_BENCHES = (TRIM_BENCH, BLOCK_SUPPLY_BENCH, AC_BENCH, STEP_BENCH, THD_BENCH)
