import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from kabis import measure
from kabis.measure import MeasureError

# wrdata repeats the scale before every vector; a complex vector takes two columns
COLUMNS = {
    "splitter_dc": 4,
    "splitter_supply": 6,
    "splitter_ac": 3,
    "splitter_step": 2,
    "core_ac": 6,
    "core_step": 2,
    "core_trim": 5,
    "thd": 4,
    "thd_runs": 3,
    "block_thd_search": 3,
    "dac": 4,
    "trim": 6,
}

REQUIRED = {
    "splitter_dc": ("io", "ibias", "k"),
    "splitter_supply": ("io", "ibias", "k", "vdd_top", "vdd_min", "vdd_step"),
    "splitter_ac": ("fstart", "fstop"),
    "splitter_step": ("step", "t_step", "t_settle", "k"),
    "core_ac": ("f0", "q", "q_predicted", "fstart", "fstop", "points_per_decade"),
    "core_step": ("step", "t_step", "t_settle", "period"),
    "core_supply": ("io", "iq", "ibias"),
    "block_supply": ("ibias", "irefo", "irefq"),
    "core_trim": ("io", "iq", "f0", "peak_db", "trim_runs", "f0_tolerance", "peak_tolerance_db"),
    "block_thd": ("f0", "io_unit", "io_fixed", "f0_window", "trim_steps", "periods", "measure_periods", "harmonics",
                  "t_max", "drift_limit_pct", "multiples", "mismatch"),
    "block_step": ("f0", "target_db", "f0_window", "gain_window_db", "trim_steps", "steps", "step", "t_step",
                   "t_settle", "period"),
    "dac": ("iu", "b", "codes"),
    "trim": ("f0", "target_db", "f0_window", "gain_window_db", "trim_steps", "steps"),
}


# FILES

def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing file {path}")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, sign, value = line.partition("=")
        name = name.strip()
        if not sign or not name.isidentifier():
            raise MeasureError(f"{path.name} line {number}: not 'name = value': {line.strip()!r}")
        try:
            params[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {value.strip()!r}") from None
        if not math.isfinite(params[name]):
            raise MeasureError(f"{path.name} line {number}: {name} is not finite")
    return params


def require(params, names, path):
    missing = [name for name in names if name not in params]
    if missing:
        raise MeasureError(f"{Path(path).name}: missing {', '.join(missing)}")
    return [params[name] for name in names]


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path.name} line {number}: {len(fields)} columns, expected {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path.name} line {number}: not finite: {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path.name}: no data")
    return np.array(rows)


def scale_and_vectors(table, path):
    scale = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{Path(path).name}: column {column + 1} is not the sweep scale")
    return scale, [table[:, column] for column in range(1, table.shape[1], 2)]


def load(bench, folder):
    folder = Path(folder)
    data = folder / f"{bench}.data"
    params = folder / f"{bench}.params"
    table = read_table(data, COLUMNS[bench])
    values = read_params(params)
    require(values, REQUIRED[bench], params)
    return table, values, data


# BENCHES

def splitter_dc(folder, args):
    table, params, path = load("splitter_dc", folder)
    signal, (upper, lower) = scale_and_vectors(table, path)
    measure.check_sweep(signal, params["io"])
    if not measure.sourced(signal, upper, lower):
        raise MeasureError("outputs not sourced or I(IUO) - I(ILO) falling with IIN: check the bench's polarity")
    figures = {
        "law_error_pct": measure.law_error_pct(upper, lower, params["ibias"], params["k"]),
        "nonlinearity_pct": measure.nonlinearity_pct(signal, upper, lower, params["io"]),
    }
    return figures, []


def splitter_supply(folder, args):
    table, params, path = load("splitter_supply", folder)
    signal, (upper, lower, supply) = scale_and_vectors(table, path)
    steps = measure.supply_steps(supply, signal, upper, lower, params["ibias"], params["k"], params["io"])
    measure.check_supply_levels([step.vdd for step in steps], params["vdd_top"], params["vdd_min"], params["vdd_step"])

    figure, note = measure.lowest_vdd(steps, args.law_limit_pct, args.nonlinearity_limit_pct)
    return {"lowest_vdd": figure}, [f"lowest_vdd {note}"]


def splitter_ac_response(path, params):
    table = read_table(path, COLUMNS["splitter_ac"])
    frequency = table[:, 0]
    ends = [frequency[0], frequency[-1]]
    if not np.allclose(ends, [params["fstart"], params["fstop"]], rtol=1e-3, atol=0):
        raise MeasureError(f"{Path(path).name}: sweep runs {ends[0]:g}..{ends[1]:g} Hz, "
                           f"not {params['fstart']:g}..{params['fstop']:g} Hz")
    return frequency, table[:, 1] + 1j * table[:, 2]


AC_LEVELS = {"zero": "", "negative": "_negative", "positive": "_positive"}


def splitter_ac(folder, args):
    """Bandwidth at IIN = 0, and the largest peaking of the runs at IIN = 0, -top Io and +top Io."""
    folder = Path(folder)
    params_path = folder / "splitter_ac.params"
    params = read_params(params_path)
    require(params, REQUIRED["splitter_ac"], params_path)
    responses = {level: splitter_ac_response(folder / f"splitter_ac{suffix}.data", params)
                 for level, suffix in AC_LEVELS.items()}

    bandwidth, reached = measure.bandwidth_hz(*responses["zero"])
    notes = []
    if not reached:
        notes.append(f"bandwidth_khz: the response stays within {measure.DROP_DB:g} dB up to {bandwidth:g} Hz, the sweep's top")
    peaking = {level: measure.peaking_db(*response) for level, response in responses.items()}
    worst = max(peaking, key=peaking.get)
    notes.append(f"peaking_db {peaking[worst]:.3g} dB at IIN {worst}; " +
                 ", ".join(f"{level} {value:.3g} dB" for level, value in peaking.items()))
    return {"bandwidth_khz": bandwidth / 1e3, "peaking_db": peaking[worst]}, notes


STEP_LEVELS = ("negative", "zero", "positive")


def splitter_step(folder, args):
    folder = Path(folder)
    params_path = folder / "splitter_step.params"
    params = read_params(params_path)
    require(params, REQUIRED["splitter_step"], params_path)
    settling = {}
    for level in STEP_LEVELS:
        table = read_table(folder / f"splitter_step_{level}.data", COLUMNS["splitter_step"])
        settling[level] = measure.settling_pct(table[:, 0], table[:, 1], params["step"] * params["k"],
                                               params["t_step"], params["t_settle"])
    worst = max(settling, key=settling.get)
    notes = [f"settling_pct {settling[worst]:.3g} % at IIN {worst}; " +
             ", ".join(f"{level} {value:.3g} %" for level, value in settling.items())]
    return {"settling_pct": settling[worst]}, notes


def complex_pairs(table, path):
    """Frequency and complex vectors of a wrdata file of complex vectors: f, re, im for each."""
    frequency = table[:, 0]
    vectors = []
    for column in range(0, table.shape[1], 3):
        if not np.array_equal(table[:, column], frequency):
            raise MeasureError(f"{Path(path).name}: column {column + 1} is not the sweep scale")
        vectors.append(table[:, column + 1] + 1j * table[:, column + 2])
    return frequency, vectors


def core_response(path, params):
    frequency, (lowpass, bandpass) = complex_pairs(read_table(path, COLUMNS["core_ac"]), path)
    ends = [frequency[0], frequency[-1]]
    if not np.allclose(ends, [params["fstart"], params["fstop"]], rtol=1e-3, atol=0):
        raise MeasureError(f"{Path(path).name}: sweep runs {ends[0]:g}..{ends[1]:g} Hz, "
                           f"not {params['fstart']:g}..{params['fstop']:g} Hz")
    density = int(params["points_per_decade"])
    f0, crossed = measure.phase_crossing_hz(frequency, lowpass, -90.0, density)
    peak_hz, peak, inside = measure.response_peak(frequency, bandpass, density)
    notes = []
    if not crossed:
        notes.append(f"the LP phase does not cross -90 deg in the sweep; f0 is reported at its edge, {f0:g} Hz")
    if not inside:
        notes.append(f"the BP magnitude is greatest at the sweep's edge, {peak_hz:g} Hz")
    notes.append(f"LP gain {abs(lowpass[0]):.4g} at {frequency[0]:g} Hz; BP peak {peak:.4g} at {peak_hz:.5g} Hz")
    return f0, crossed, peak, notes, (frequency, lowpass)


# the fit's pole means nothing when the model misses the response by more than this
FIT_LIMIT_PCT = 10.0


def input_pole(frequency, lowpass, centre_hz, suffix, top_hz):
    """Figures of the LP fit to a biquad with one extra real pole, and notes.

    A pole above the sweep's top, or no lag at all, is reported at the top with a note.
    A fit that misses by more than FIT_LIMIT_PCT keeps only its error, so that the pole's
    row fails as not measured.
    """
    fit = measure.fit_biquad_pole(frequency, lowpass, centre_hz)
    band = f"{measure.FIT_BAND[0] * centre_hz:.5g} Hz to {measure.FIT_BAND[1] * centre_hz:.5g} Hz"
    figures = {f"fit_rms_pct{suffix}": fit.rms_pct}
    if not fit.rms_pct <= FIT_LIMIT_PCT:
        return figures, [f"input_pole_khz{suffix} not measured: a biquad with one extra pole misses the LP "
                         f"response by {fit.rms_pct:.3g} % rms from {band}, over {FIT_LIMIT_PCT:g} %"]
    notes = [f"LP fit from {band}: f0 {fit.f0_hz:.5g} Hz, Q {fit.q:.4g}, gain {fit.gain:.4g}, "
             f"extra pole {fit.pole_hz / 1e3:.4g} kHz, {fit.rms_pct:.3g} % rms"]
    pole_hz = fit.pole_hz
    if not pole_hz <= top_hz:
        notes.append(f"input_pole_khz{suffix}: the fit finds no extra pole below the sweep's top; "
                     f"reported there, {top_hz / 1e3:g} kHz")
        pole_hz = top_hz
    figures.update({f"input_pole_khz{suffix}": pole_hz / 1e3, f"fit_f0_hz{suffix}": fit.f0_hz,
                    f"fit_q{suffix}": fit.q})
    return figures, notes


def block_ac(folder, args):
    """The core_ac figures of the whole block at the codes nearest the sized Io and IQ."""
    return core_ac(folder, args, bench="ac")


def core_ac(folder, args, bench="core_ac"):
    """Figures of the Q = 5 and Q = 1 runs, with a fit of each LP response to a biquad with one extra pole.

    A BP peak that no 2-pole 1-zero response reaches leaves its Q figures out, with a
    note, so that their rows fail as not measured while the f0 rows keep their values.
    """
    folder = Path(folder)
    params_path = folder / f"{bench}.params"
    params = read_params(params_path)
    require(params, REQUIRED["core_ac"], params_path)
    if params["q_predicted"] <= 0:
        raise MeasureError(f"{params_path.name}: q_predicted = {params['q_predicted']:g} must be positive")

    figures, notes = {}, []
    for suffix, label in (("", f"at Q = {params['q']:g}"), ("_q1", "at Q = 1")):
        f0, crossed, peak, run_notes, (frequency, lowpass) = core_response(folder / f"{bench}{suffix}.data", params)
        fit_figures, fit_notes = input_pole(frequency, lowpass, f0 if crossed else params["f0"], suffix,
                                            params["fstop"])
        notes += [f"{label}: {note}" for note in run_notes + fit_notes]
        figures[f"f0_hz{suffix}"] = f0
        if not suffix:
            figures["f0_error_pct"] = 100.0 * (f0 / params["f0"] - 1.0)
            figures["bp_peak_db"] = 20.0 * math.log10(peak)
        figures[f"f0_in_sweep{suffix}"] = float(crossed)
        figures.update(fit_figures)
        try:
            q = measure.q_from_peak(peak)
        except MeasureError as error:
            notes.append(f"{label}: q_measured{suffix} not measured: {error}")
            continue
        figures[f"q_measured{suffix}"] = q
        if not suffix:
            figures["q_error_pct"] = 100.0 * (q / params["q_predicted"] - 1.0)
    return figures, notes


def core_step(folder, args):
    table, params, path = load("core_step", folder)
    return step_figures(table, params, path)


def block_step(folder, args):
    """Step response of the whole block at the codes that its own trim search keeps."""
    folder = Path(folder)
    params_path = folder / "step.params"
    params = read_params(params_path)
    require(params, REQUIRED["block_step"], params_path)
    figures, notes = trim_figures(read_table(folder / "step.data", COLUMNS["trim"]), params)
    path = folder / "step_lp.data"
    step, step_notes = step_figures(read_table(path, COLUMNS["core_step"]), params, path)
    return {**figures, **step}, notes + step_notes


def step_figures(table, params, path):
    time, (lowpass,) = scale_and_vectors(table, path)
    step, t_step, t_settle, period = params["step"], params["t_step"], params["t_settle"], params["period"]
    settle = measure.settle_pct(time, lowpass, step, t_step, t_settle, period)
    ratio, peaks = measure.decay_ratio(time, lowpass, step, t_step, period)
    notes = [f"decay_ratio over {len(peaks)} ringing peaks, first {100 * peaks[0][1] / step:.3g} % of the step "
             f"at {peaks[0][0] - t_step:.4g} s after it, last {100 * peaks[-1][1] / step:.3g} % "
             f"at {peaks[-1][0] - t_step:.4g} s"]
    return {"settle_pct": settle, "decay_ratio": ratio}, notes


def core_supply(folder, args):
    folder = Path(folder)
    params_path = folder / "core_supply.params"
    params = read_params(params_path)
    io, iq, bias = require(params, REQUIRED["core_supply"], params_path)
    data_path = folder / "core_supply.data"
    (idd,) = require(read_params(data_path), ("idd",), data_path)
    if idd <= 0:
        raise MeasureError(f"VDD delivers {idd:.4g} A: check the bench's polarity")
    for name, value in (("io", io), ("iq", iq), ("ibias", bias)):
        if value <= 0:
            raise MeasureError(f"{params_path.name}: {name} = {value:g} must be positive")
    return {"idd_ua": (idd + io + iq + bias) * 1e6}, [f"idd_ua: VDD {idd * 1e6:.4g} uA, references {(io + iq + bias) * 1e6:.4g} uA"]


def block_supply(folder, args):
    """Current from VDD plus the three reference currents of the block, in uA."""
    folder = Path(folder)
    params_path = folder / "supply.params"
    references = require(read_params(params_path), REQUIRED["block_supply"], params_path)
    data_path = folder / "supply.data"
    (idd,) = require(read_params(data_path), ("idd",), data_path)
    if idd <= 0:
        raise MeasureError(f"VDD delivers {idd:.4g} A: check the bench's polarity")
    for name, value in zip(REQUIRED["block_supply"], references):
        if value <= 0:
            raise MeasureError(f"{params_path.name}: {name} = {value:g} must be positive")
    total = idd + sum(references)
    return {"idd_ua": total * 1e6}, [f"idd_ua: VDD {idd * 1e6:.4g} uA, references {sum(references) * 1e6:.4g} uA"]


TRIM_STAGES = (1, 2)


def core_trim(folder, args):
    table, params, path = load("core_trim", folder)
    runs = int(params["trim_runs"])
    stages = table[:, 0]
    if not np.all(np.isin(stages, TRIM_STAGES)) or np.any(np.diff(stages) < 0):
        raise MeasureError(f"{path.name}: stages are not 1 then 2")
    unfound = np.flatnonzero(np.any(table[:, 1:4] <= 0, axis=1))
    if unfound.size:
        raise MeasureError(f"{path.name}: run {unfound[0] + 1} has no f0 or a current that is not positive")
    finals = []
    for stage in TRIM_STAGES:
        rows = table[stages == stage]
        if not 1 <= len(rows) <= runs:
            raise MeasureError(f"{path.name}: {len(rows)} runs in stage {stage}, expected 1 to {runs}")
        finals.append(rows[-1])
    _, io_found, _, f0_found, _ = finals[0]
    _, io_held, iq_found, f0_final, peak_final = finals[1]

    if not abs(f0_found / params["f0"] - 1) < params["f0_tolerance"]:
        raise MeasureError(f"f0 search ends at {f0_found:.6g} Hz after {np.count_nonzero(stages == 1)} runs, "
                           f"not within {100 * params['f0_tolerance']:g} % of {params['f0']:g} Hz")
    if not abs(peak_final - params["peak_db"]) < params["peak_tolerance_db"]:
        raise MeasureError(f"peak search ends at {peak_final:.6g} dB after {np.count_nonzero(stages == 2)} runs, "
                           f"not within {params['peak_tolerance_db']:g} dB of {params['peak_db']:.6g} dB")
    if not math.isclose(io_held, io_found, rel_tol=1e-5):
        raise MeasureError(f"peak search ran at Io = {io_held:.6g}, not at the Io found, {io_found:.6g}")

    notes = [f"Io {io_found:.6g} A in {np.count_nonzero(stages == 1)} runs, IQ {iq_found:.6g} A in "
             f"{np.count_nonzero(stages == 2)} runs; f0 then {f0_final:.6g} Hz, BP peak {peak_final:.6g} dB"]
    return {"io_ratio": io_found / params["io"], "iq_ratio": iq_found / params["iq"]}, notes


# THD AT Q = 1
# LP fundamental over the input at f0 and Q = 1. The ideal biquad gives 1, and a splitter copy error e
# gives 1 + e/2, which a planted 3x copy takes to 2.
LOWPASS_GAIN = (0.5, 4.0)


def thd_runs(folder, io_found, expected):
    """Multiples m of the sine runs, each checked to have run at the Io found with an amplitude of m*Io."""
    path = Path(folder) / "thd_runs.data"
    table = read_table(path, COLUMNS["thd_runs"])
    if len(table) != expected:
        raise MeasureError(f"{path.name}: {len(table)} sine runs, expected {expected}")
    multiples = [int(round(m)) for m in table[:, 0]]
    if multiples[0] != 1 or multiples != sorted(set(multiples)) or not np.allclose(table[:, 0], multiples):
        raise MeasureError(f"{path.name}: multiples {table[:, 0].tolist()} are not 1 and then rising whole numbers")
    for m, io, amplitude in table:
        if not math.isclose(io, io_found, rel_tol=1e-5):
            raise MeasureError(f"{path.name}: run m = {m:g} at Io = {io:.6g}, not at the Io found, {io_found:.6g}")
        if not math.isclose(amplitude, m * io, rel_tol=1e-5):
            raise MeasureError(f"{path.name}: run m = {m:g} has an amplitude of {amplitude:.6g}, not m*Io")
    return multiples


def block_thd(folder, args):
    """THD of LP and BP of the whole block at each multiple m, at the Io code that its Q = 1 search keeps.

    A run whose LP still drifts from one period to the next by more than drift_limit_pct of
    its fundamental, or whose LP gain at m = 1 lies outside LOWPASS_GAIN, leaves its THD
    figures out, with a note, so that their rows fail as not measured.
    """
    folder = Path(folder)
    params_path = folder / "thd.params"
    params = read_params(params_path)
    require(params, REQUIRED["block_thd"], params_path)
    search = read_table(folder / "thd_search.data", COLUMNS["block_thd_search"])
    kept, searches = measure.q1_code_search(search, params["f0"], params["f0_window"], params["trim_steps"])
    io_found = params["io_unit"] * (params["io_fixed"] + kept.io_code)
    figures = {"io_code": float(kept.io_code), "f0_hz": kept.f0_hz,
               "f0_error_pct": measure.trim_f0_error_pct(kept.f0_hz, params["f0"])}
    notes = [f"Io code {kept.io_code} (nominal Io {io_found:.6g} A) with IQ = Io after {searches} ac runs, "
             f"f0 then {kept.f0_hz:.6g} Hz"]
    return sine_figures(folder, params, io_found, figures, notes)


def sine_figures(folder, params, io_found, figures, notes):
    """THD figures of the sine runs at Io = io_found, added to figures and notes."""
    frequency = params["f0"]
    periods, measured, harmonics = params["periods"], params["measure_periods"], params["harmonics"]
    if params["mismatch"] not in (0, 1):
        raise MeasureError(f"thd.params: mismatch = {params['mismatch']:g}, not 0 or 1")
    # a Monte Carlo sample runs m = 1 alone
    expected = 1 if params["mismatch"] else int(params["multiples"])
    for m in thd_runs(folder, io_found, expected):
        suffix = "" if m == 1 else f"_m{m}"
        path = folder / f"thd_m{m}.data"
        time, (lowpass, bandpass) = scale_and_vectors(read_table(path, COLUMNS["thd"]), path)
        if not abs(time[-1] - periods / frequency) <= params["t_max"]:
            raise MeasureError(f"{path.name}: run ends at {time[-1]:.6g} s, not after {periods:g} periods")
        lp = measure.harmonic_amplitudes(time, lowpass, frequency, measured, harmonics)
        bp = measure.harmonic_amplitudes(time, bandpass, frequency, measured, harmonics)
        gain = lp[0] / (m * io_found)
        drift = measure.drift_pct(time, lowpass, frequency, lp[0])
        figures[f"lp_gain{suffix}"] = gain
        figures[f"drift_pct{suffix}"] = drift
        values = f"THD of LP {measure.thd_pct(lp):.4g} %, of BP {measure.thd_pct(bp):.4g} %"
        reasons = []
        if not drift <= params["drift_limit_pct"]:
            reasons.append(f"LP changes by {drift:.3g} % of its fundamental from one period to the next, "
                           f"over {params['drift_limit_pct']:g} %")
        if m == 1 and not LOWPASS_GAIN[0] <= gain <= LOWPASS_GAIN[1]:
            reasons.append(f"LP gain at f0 is {gain:.3g}, outside {LOWPASS_GAIN[0]:g} to {LOWPASS_GAIN[1]:g}")
        if reasons:
            notes.append(f"m = {m}: thd_pct{suffix} and thd_bp_pct{suffix} not measured: " + "; ".join(reasons) +
                         f" ({values} over the last {measured:g} periods)")
            continue
        figures[f"thd_pct{suffix}"] = measure.thd_pct(lp)
        figures[f"thd_bp_pct{suffix}"] = measure.thd_pct(bp)
        notes.append(f"m = {m}: {values}; LP harmonics 2 to {harmonics:g} in % of the fundamental: " +
                     " ".join(f"{100 * value / lp[0]:.3g}" for value in lp[1:]))
    return figures, notes


# TRIM DAC

def dac(folder, args):
    table, params, path = load("dac", folder)
    if params["codes"] != measure.DAC_CODES:
        raise MeasureError(f"dac.params: codes = {params['codes']:g}, expected {measure.DAC_CODES}")
    codes, (output, supply) = scale_and_vectors(table, path)
    unit, fixed = params["iu"], params["b"]
    errors = measure.dac_code_errors_pct(codes, output, unit, fixed)
    error, error_code = measure.dac_code_error_pct(codes, output, unit, fixed)
    half, half_code = measure.dac_half_step_pct(codes, output, unit, fixed)
    rising, failing = measure.dac_monotonic(codes, output, unit, fixed)
    figures = {"code_error_pct": error, "half_step_pct": half, "monotonic": rising,
               "idd_ua": measure.dac_idd_ua(codes, supply)}

    order = "rising at every code" if rising else f"not rising from code {failing} to {failing + 1}"
    notes = [f"code_error_pct {error:+.3g} % at code {error_code} (" +
             ", ".join(f"{code} {value:+.3g} %" for code, value in errors.items()) +
             f"); half_step_pct {half:.4g} % from code {half_code} to {half_code + 1}; {order}"]
    return figures, notes


# TRIM SEARCH OF THE BLOCK

def trim(folder, args):
    table, params, _ = load("trim", folder)
    return trim_figures(table, params)


def trim_figures(table, params):
    runs = measure.trim_runs(table)
    untrimmed, final = measure.trim_ends(runs, params["trim_steps"], params["steps"])
    target_hz, target_db = params["f0"], params["target_db"]

    figures = {
        "f0_error_pct": measure.trim_f0_error_pct(final.f0_hz, target_hz),
        "bp_peak_db": final.peak_db,
        "io_code": float(final.io_code),
        "iq_code": float(final.iq_code),
    }
    notes = [f"codes ({final.io_code}, {final.iq_code}) after {params['steps']:g} steps: f0 {final.f0_hz:.6g} Hz, "
             f"BP peak {final.peak_db:.6g} dB ({final.peak_db - target_db:+.3g} dB), score {final.score:.4g}"]
    if untrimmed.f0_hz > 0:
        figures["untrimmed_f0_hz"] = untrimmed.f0_hz
        figures["untrimmed_f0_error_pct"] = measure.trim_f0_error_pct(untrimmed.f0_hz, target_hz)
    else:
        notes.append(f"untrimmed_f0_hz and untrimmed_f0_error_pct not measured: the LP phase does not cross -90 deg inside the wide sweep "
                     f"at codes ({untrimmed.io_code}, {untrimmed.iq_code})")
    figures["trimmable"] = measure.trim_inside(final.f0_hz, final.peak_db, target_hz, target_db,
                                               params["f0_window"], params["gain_window_db"])
    figures["trim_runs"] = float(len(runs) - 1)
    return figures, notes


POSTS = {
    "splitter_dc": splitter_dc,
    "splitter_supply": splitter_supply,
    "splitter_ac": splitter_ac,
    "splitter_step": splitter_step,
    "core_ac": core_ac,
    "core_step": core_step,
    "core_supply": core_supply,
    "core_trim": core_trim,
    "block_thd": block_thd,
    "block_ac": block_ac,
    "block_step": block_step,
    "dac": dac,
    "trim": trim,
    "block_supply": block_supply,
}


# COMMAND

def parser():
    commands = argparse.ArgumentParser(prog="python3 -m kabis.post")
    commands.add_argument("bench", choices=sorted(POSTS))
    commands.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                          help="run folder (default: $SIGNOFF_DIR, else the current folder)")
    commands.add_argument("--law-limit-pct", type=float, help="splitter_supply: largest law error at |IIN| = Io")
    commands.add_argument("--nonlinearity-limit-pct", type=float, help="splitter_supply: largest nonlinearity")
    return commands


def main(argv=None):
    commands = parser()
    args = commands.parse_args(argv)
    if args.bench == "splitter_supply" and (args.law_limit_pct is None or args.nonlinearity_limit_pct is None):
        commands.error("splitter_supply needs --law-limit-pct and --nonlinearity-limit-pct")

    try:
        figures, notes = POSTS[args.bench](args.dir, args)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{args.bench}: {name} is not finite", file=sys.stderr)
            return 1
    for note in notes:
        print(f"{args.bench}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
