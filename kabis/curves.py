import io
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import sympy as sp
from scipy import optimize

from . import channels
from .build import BUILD
from .files import write_atomic
from .responses import log_magnitude, transfer

KINDS = ("dapgf", "ozgf", "lowpass", "2p1z")
BIQUAD_KINDS = ("lowpass", "2p1z")
ORDER_MAX = 16
Q_MIN, Q_MAX = 0.01, 1000.0
Q_COUNT_MAX = 100
HALF_POWER = 0.5 * math.log(2.0)  # 3 dB band edge, a factor 1/sqrt(2) in magnitude
PEAK_TOLERANCE_DB = 0.1  # "peaks at Q^N" holds when the peak is this close to Q^N
GAIN_WINDOW_DB = 0.5  # the gain row's window about 20*log10(Q)
DB_DECIMALS = 3
RATIO_DECIMALS = 5  # frequencies over f0
Q_DECIMALS_MAX = 12
SEARCH_LOW, SEARCH_HIGH = 1e-4, 1e4  # search band over f0
CURVE_LOW, CURVE_HIGH, CURVE_POINTS = 1e-2, 1e2, 401
PLOT_HIGH = 10.0
FOLDER = BUILD / "curves"


class CurveError(channels.InputError):
    pass


@dataclass(frozen=True)
class Peak:
    frequency: float  # over f0; 0 is DC
    log_gain: float  # natural log of the magnitude


@dataclass(frozen=True)
class Row:
    q: float
    peak: Peak
    gain_at_f0_db: float
    low_edge: float  # over f0; 0 when the band runs from DC
    high_edge: float
    tail_db: float  # at f0/100

    @property
    def peak_db(self):
        return decibels(self.peak.log_gain)

    @property
    def bandwidth(self):
        return self.high_edge - self.low_edge


@dataclass
class Family:
    kind: str
    order: int
    rows: list
    f0_hz: float = None


def q_text(q):
    return f"{q:.12g}"


def decibels(log_gain):
    return 20.0 * log_gain / math.log(10.0)


# INPUTS
def parse_kind(text):
    kind = text.strip().lower() if isinstance(text, str) else None
    if kind not in KINDS:
        raise CurveError(f"unknown kind {text!r}: choose dapgf, ozgf, lowpass or 2p1z")
    return kind


def parse_order(text, kind):
    if text is None:
        if kind in BIQUAD_KINDS:
            return 1
        raise CurveError(f"--order is needed for {kind}")
    if not re.fullmatch(r"[-+]?\d+", str(text).strip()):
        raise CurveError(f"--order {text!r} is not a whole number")
    order = int(text)
    if order < 1:
        raise CurveError(f"--order {order}: the order must be 1 or more")
    if order > ORDER_MAX:
        raise CurveError(f"--order {order}: the order must be {ORDER_MAX} or less")
    if kind in BIQUAD_KINDS and order != 1:
        raise CurveError(f"--order {order}: {kind} is the biquad's own response, order 1 only")
    return order


def parse_q(spec):
    """Q values from one number, a comma list, or ranges A:B[:STEP] that include B when the steps land on it."""
    values = []
    for part in str(spec).split(","):
        if ":" not in part:
            values.append(channels.parse_number(part, "--q"))
            continue
        fields = part.split(":")
        if len(fields) > 3:
            raise CurveError(f"--q range {part!r} is garbled: write A:B or A:B:STEP")
        start, stop = (channels.parse_number(field, f"--q range {part}") for field in fields[:2])
        step = channels.parse_number(fields[2], f"--q range {part}, step") if len(fields) == 3 else 1.0
        if stop < start:
            raise CurveError(f"--q range {part!r} is reversed: {stop:g} is below {start:g}")
        count = math.floor((stop - start) / step + 1e-9) + 1
        if len(values) + count > Q_COUNT_MAX:
            raise CurveError(f"--q {spec!r} gives more than {Q_COUNT_MAX} values")
        values.extend(float(f"{start + index * step:.12g}") for index in range(count))

    if len(values) > Q_COUNT_MAX:
        raise CurveError(f"--q {spec!r} gives more than {Q_COUNT_MAX} values")
    for value in values:
        if not Q_MIN <= value <= Q_MAX:
            raise CurveError(f"--q {q_text(value)} lies outside {Q_MIN:g} to {Q_MAX:g}")
    repeated = sorted({value for value in values if values.count(value) > 1})
    if repeated:
        raise CurveError(f"--q {spec!r} gives Q {q_text(repeated[0])} twice")
    return values


# RESPONSES
def exact_gain_at_f0(kind, order, q):
    return sp.simplify(sp.Abs(transfer(kind, order, sp.Rational(repr(q)), sp.I, sp.Integer(1))))


# PROOFS
def proofs():
    """Each identity with its sympy verdict. An identity that sympy can't reduce to zero counts as not proved."""
    s = sp.Symbol("s")
    w0, q = sp.symbols("omega_0 Q", positive=True)
    n = sp.Symbol("N", integer=True, positive=True)
    denominator = s ** 2 + w0 / q * s + w0 ** 2
    direct = {
        "dapgf": w0 ** (2 * n - 1) * s / denominator ** n,
        "ozgf": w0 ** (2 * n - 1) * (s + w0 / q) / denominator ** n,
    }
    biquad = w0 * (s + w0 / q) / denominator
    statements = [
        ("|H_DAPGF(j w0)| = Q^N for every N and Q (1.7)", sp.Abs(direct["dapgf"].subs(s, sp.I * w0)) - q ** n),
        ("the cascade (1.9) equals (1.7)", transfer("dapgf", n, q, s, w0) - direct["dapgf"]),
        ("the cascade (1.10) with w0^(2N-2) equals (1.8) with K = w0^(2N-1) and a = w0/Q", transfer("ozgf", n, q, s, w0) - direct["ozgf"]),
        ("the OZGF of order 1 is the 2p1z (1.13) with its zero at w0/Q", direct["ozgf"].subs(n, 1) - biquad),
    ]
    return [(text, sp.simplify(difference) == 0) for text, difference in statements]


def proofs_for(kind):
    wanted = {"dapgf": (0, 1), "ozgf": (2,), "2p1z": (3,), "lowpass": ()}[kind]
    found = proofs()
    return [found[index] for index in wanted]


# PEAK SEARCH
def search_grid(q):
    """A log grid over the search band, with points every 0.05/Q around f0 so that no resonance falls between two."""
    coarse = np.geomspace(SEARCH_LOW, SEARCH_HIGH, 1601)
    fine = 1.0 + np.linspace(-10.0, 10.0, 401) / q
    fine = fine[(fine > SEARCH_LOW) & (fine < SEARCH_HIGH)]
    return np.unique(np.concatenate([coarse, fine]))


def refine(function, low, high):
    found = optimize.minimize_scalar(lambda u: -function(math.exp(u)), bounds=(math.log(low), math.log(high)),
                                     method="bounded", options={"xatol": 1e-12})
    return Peak(math.exp(found.x), -float(found.fun))


def find_peak(function, grid, dc):
    """The greatest maximum of function (a log magnitude) over the grid and DC.

    The grid only brackets the local maxima. Each is then refined by a bounded scalar search in log frequency.
    """
    values = np.asarray(function(grid), dtype=float)
    if values.shape != grid.shape or not np.all(np.isfinite(values)):
        raise CurveError("the response is not finite over the search band")
    if values[-1] >= values[-2]:
        raise CurveError(f"the response still rises at {grid[-1]:g} f0, the top of the search band")

    candidates = [Peak(0.0, dc)] if np.isfinite(dc) else []
    if values[0] >= values[1] and not dc >= values[0]:
        raise CurveError(f"the response peaks below {grid[0]:g} f0, the bottom of the search band")
    for index in range(1, len(grid) - 1):
        if values[index] >= values[index - 1] and values[index] >= values[index + 1]:
            refined = refine(function, grid[index - 1], grid[index + 1])
            candidates.append(refined if refined.log_gain >= values[index] else Peak(grid[index], values[index]))
    if not candidates:
        raise CurveError("the response has no maximum in the search band")
    return max(candidates, key=lambda peak: peak.log_gain)


def crossing(function, level, low, high):
    return math.exp(optimize.brentq(lambda u: function(math.exp(u)) - level, math.log(low), math.log(high), xtol=1e-14))


def band_edges(function, grid, peak, dc):
    """The 3 dB edges nearest the peak on either side. The low edge is DC when the response stays in the band down to it."""
    level = peak.log_gain - HALF_POWER
    values = np.asarray(function(grid), dtype=float)

    above = np.nonzero((grid > peak.frequency) & (values < level))[0]
    if not len(above):
        raise CurveError(f"the response does not fall 3 dB below its peak by {grid[-1]:g} f0")
    index = above[0]
    start = max(peak.frequency, grid[index - 1]) if index else peak.frequency
    if start <= 0.0:
        raise CurveError(f"the response falls 3 dB below its peak under {grid[0]:g} f0, the bottom of the search band")
    high = crossing(function, level, start, grid[index])

    if peak.frequency == 0.0:
        return 0.0, high
    below = np.nonzero((grid < peak.frequency) & (values < level))[0]
    if not len(below):
        if dc >= level:
            return 0.0, high
        raise CurveError(f"the response falls 3 dB below its peak under {grid[0]:g} f0, the bottom of the search band")
    index = below[-1]
    upper = grid[index + 1] if grid[index + 1] < peak.frequency else peak.frequency
    return crossing(function, level, grid[index], upper), high


# FAMILY
def row(kind, order, q):
    function = lambda frequency: log_magnitude(kind, order, q, frequency)
    grid = search_grid(q)
    dc = float(log_magnitude(kind, order, q, 0.0))
    peak = find_peak(function, grid, dc)
    low, high = band_edges(function, grid, peak, dc)
    return Row(q, peak, decibels(float(function(1.0))), low, high, decibels(float(function(0.01))))


def family(kind, order, qs, f0_hz=None):
    return Family(kind, order, [row(kind, order, q) for q in qs], f0_hz)


# REPORT
def unit(result):
    return "Hz" if result.f0_hz else "f/f0"


def scaled(result, frequency):
    return frequency * result.f0_hz if result.f0_hz else frequency


def fixed(value, decimals):
    """A number with a set count of decimals, and no minus sign on a value that rounds to zero."""
    text = f"{value:.{decimals}f}"
    return text[1:] if text.startswith("-") and float(text) == 0.0 else text


def frequency_decimals(result):
    """Decimals that resolve 1e-5 of f0, in Hz as over f0."""
    if not result.f0_hz:
        return RATIO_DECIMALS
    return max(0, RATIO_DECIMALS - math.floor(math.log10(result.f0_hz)))


def q_decimals(qs):
    """The fewest decimals that show every Q of the family as given, at least one."""
    for decimals in range(1, Q_DECIMALS_MAX + 1):
        if all(float(f"{q:.{decimals}f}") == float(q_text(q)) for q in qs):
            return decimals
    return Q_DECIMALS_MAX


def table(result):
    axis = f"f0 = {result.f0_hz:g} Hz" if result.f0_hz else "frequency over f0"
    frequency = lambda value: "DC" if value == 0.0 else fixed(scaled(result, value), frequency_decimals(result))
    gain = lambda value: fixed(value, DB_DECIMALS)
    decimals = q_decimals([one.q for one in result.rows])
    names = ["Q", "peak (dB)", f"peak ({unit(result)})", "gain at f0 (dB)", f"3 dB low edge ({unit(result)})",
             f"3 dB high edge ({unit(result)})", f"3 dB bandwidth ({unit(result)})", "gain at f0/100 (dB)"]
    cells = [[fixed(one.q, decimals), gain(one.peak_db), frequency(one.peak.frequency), gain(one.gain_at_f0_db),
              frequency(one.low_edge), frequency(one.high_edge), frequency(one.bandwidth), gain(one.tail_db)]
             for one in result.rows]
    widths = [max(len(text) for text in column) for column in zip(names, *cells)]
    lines = [f"{result.kind}, order {result.order}, {axis}"]
    lines += ["  ".join(text.rjust(width) for text, width in zip(row, widths)) for row in [names, *cells]]
    for one in result.rows:
        if one.peak.frequency == 0.0:
            lines.append(f"Q {q_text(one.q)}: the peak is at DC, so the band runs from DC")
        elif one.low_edge == 0.0:
            lines.append(f"Q {q_text(one.q)}: the response stays within 3 dB of its peak down to DC, so the band runs from DC")
    return lines


def position(frequency):
    if frequency == 0.0:
        return "at DC"
    offset = 100.0 * (frequency - 1.0)
    if abs(offset) < 5e-4:
        return "at f0"
    return f"{abs(offset):.3f} % {'above' if offset > 0 else 'below'} f0"


def distance(value_db, reference_db):
    gap = round(value_db - reference_db, 4)
    return f"{abs(gap):.4f} dB {'above' if gap >= 0 else 'below'}"


def within(value_db, reference_db, tolerance_db):
    return "within" if abs(value_db - reference_db) <= tolerance_db else "not within"


def peak_checks(result):
    """Lines on each peak against its nominal value, and whether every exact identity and the search held."""
    lines, held = [], True
    power = f"Q^{result.order}"
    for one in result.rows:
        if result.kind == "dapgf":
            exact = exact_gain_at_f0(result.kind, result.order, one.q)
            nominal = sp.Rational(repr(one.q)) ** result.order
            if sp.simplify(exact - nominal) != 0:
                held = False
                lines.append(f"check Q {q_text(one.q)}: the exact |H(j w0)| = {exact} is not {power} = {nominal}")
                continue
            nominal_db = decibels(math.log(float(nominal)))
            verdict = within(one.peak_db, nominal_db, PEAK_TOLERANCE_DB)
            lines.append(f"check Q {q_text(one.q)}: exact gain at w0 |H(j w0)| = {power} = {exact} ({fixed(nominal_db, 3)} dB)")
            lines.append(f"  numerical peak {math.exp(one.peak.log_gain):.6g} ({fixed(one.peak_db, 4)} dB) at {one.peak.frequency:.6f} f0")
            lines.append(f"  the peak lies {distance(one.peak_db, nominal_db)} {power} and {position(one.peak.frequency)}, "
                         f"{verdict} {PEAK_TOLERANCE_DB:g} dB of {power}")
        elif result.kind in BIQUAD_KINDS:
            reference = 20.0 * math.log10(one.q)
            at = "at DC" if one.peak.frequency == 0.0 else f"at {one.peak.frequency:.6f} f0"
            lines.append(f"check Q {q_text(one.q)}: peak {fixed(one.peak_db, 4)} dB {at}, "
                         f"{distance(one.peak_db, reference)} 20*log10(Q) = {fixed(reference, 4)} dB, "
                         f"{within(one.peak_db, reference, GAIN_WINDOW_DB)} {GAIN_WINDOW_DB:g} dB of 20*log10(Q)")

        # A greatest value below a known point means the search missed the peak
        if one.peak_db < one.gain_at_f0_db - 1e-9:
            held = False
            lines.append(f"check Q {q_text(one.q)}: the peak search found less than the gain at w0")
    return lines, held


# FILES
def file_stem(result):
    return f"{result.kind}_order{result.order}"


def curves_csv(result, frequencies):
    names = ["frequency_hz" if result.f0_hz else "f_over_f0"] + [f"gain_db_q{q_text(one.q)}" for one in result.rows]
    columns = [scaled(result, frequencies)]
    columns += [decibels(1.0) * log_magnitude(result.kind, result.order, one.q, frequencies) for one in result.rows]
    lines = [",".join(names)]
    lines += [",".join(f"{value:.8g}" for value in values) for values in zip(*columns)]
    return "\n".join(lines) + "\n"


def curves_png(result, frequencies):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(7, 4.5))
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    frequencies = frequencies[frequencies <= PLOT_HIGH]
    gains = []
    for one in result.rows:
        gain = decibels(1.0) * log_magnitude(result.kind, result.order, one.q, frequencies)
        gains.append(gain)
        axes.semilogx(scaled(result, frequencies), gain, label=f"Q = {q_text(one.q)}")
    top = max(float(np.max(gain)) for gain in gains) + 10.0
    bottom = max(min(float(np.min(gain)) for gain in gains), top - 140.0)
    axes.set_ylim(bottom, top)
    axes.set_xlabel("frequency (Hz)" if result.f0_hz else "frequency over f0")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"{result.kind}, order {result.order}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small", ncol=2 if len(result.rows) > 6 else 1)
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=120)
    return stream.getvalue()


def write_bytes(path, data):
    temporary = path.with_name(f".{path.name}.part")
    try:
        temporary.write_bytes(data)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise
    return path


def write(result, folder=None):
    """The CSV and the plot of the family, both made before either is written."""
    folder = Path(folder or FOLDER)
    frequencies = np.geomspace(CURVE_LOW, CURVE_HIGH, CURVE_POINTS)
    text = curves_csv(result, frequencies)
    image = curves_png(result, frequencies)
    csv_path = write_atomic(folder / f"{file_stem(result)}.csv", text)
    return [csv_path, write_bytes(folder / f"{file_stem(result)}.png", image)]
