import math
from dataclasses import dataclass, asdict
from pathlib import Path

import jinja2
import numpy as np

from . import spice
from .layout.splitter import fingers_for

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# KIT MISMATCH, mV*um
AVT_PFET = 5.86
AVT_NFET = 3.36

# PLAN FIGURES
IO_TOP = 1.40              # top of the Io trim range, times the tt value
BIAS_FRACTION = 0.25       # I_BIAS against the top of the Io range
STATE_DEVICE = (100.0, 1.0)  # state PMOS W, L in um
NODE_PARASITIC_F = 0.2e-12   # n-well and wiring on each capacitor node, until the biquad is drawn
WEAK_INVERSION = 0.9       # least gm*n0*UT/ID at the largest current
LOOP_LENGTH_UM = 0.5       # loop devices, short for the pole budget
FOLLOWER_SCALE = 4         # B runs at this multiple of I_BIAS and A at its reciprocal density
WEAK_INVERSION_CORNERS = (("tt", 27.0), ("ss", 0.0), ("ff", 0.0))
LOOP_LEAST_VSD = 0.3       # A's drain sits about 0.3 V below s1, held by its follower
DEEP_WINDOW = (0.03e-12, 1e-12)  # A per square where n0 is read
SWEEP_WIDTH_UM = 100.0     # widest piece of a swept device

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"


def thermal_voltage(temp_c=27.0):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass
class Sweep:
    w_um: float
    l_um: float
    vsg: np.ndarray
    current: np.ndarray
    slope: np.ndarray       # n(ID) = ID/(gm*UT)
    n0: float               # deep weak inversion, the least n in DEEP_WINDOW
    ut: float

    def n_at(self, current):
        return float(np.interp(np.log(current), np.log(self.current), self.slope))

    def weak_inversion_density(self, ratio=WEAK_INVERSION):
        """Largest ID per square with gm*n0*UT/ID >= ratio, above the sweep's n0 point."""
        quality = self.n0 / self.slope
        start = int(np.argmin(np.abs(self.slope - self.n0)))
        for index in range(start, len(quality)):
            if quality[index] < ratio:
                return float(self.current[index - 1] / (self.w_um / self.l_um))
        raise ValueError(f"pfet {self.w_um}/{self.l_um}: stays above {ratio} over the whole sweep")


def sweep_pfet(w_um, l_um, folder, corner="tt", temp_c=27.0, vsd=0.9):
    # Some of the kit's bins end at 100 um and none passes about 1000 um, so a wider device is swept as equal pieces
    pieces = max(1, math.ceil(w_um / SWEEP_WIDTH_UM - 1e-9))
    device = f"w={w_um} l={l_um}" if pieces == 1 else f"w={w_um / pieces:g} l={l_um} m={pieces}"
    deck = f"""pfet_01v8 {w_um}/{l_um} weak-inversion sweep
.lib {spice.model_library()} {corner}
.temp {temp_c}
Vs s 0 1.8
Vg g 0 1.8
Vd d 0 {1.8 - vsd:g}
X1 d g s s sky130_fd_pr__pfet_01v8 {device}
.control
set num_threads=1
option gmin=1e-15
dc Vg 1.8 0.45 -0.0025
let id = i(vd)
wrdata sweep.data id
.endc
.end
"""
    spice.run(deck, folder, "sweep")
    gate, (current,) = spice.read_columns(Path(folder) / "sweep.data", 1)
    vsg = 1.8 - gate
    current = np.abs(current)

    # junction leakage read at VSG = 0 and taken off
    leakage = current[0]
    current = current - leakage
    keep = current > 100 * max(leakage, 1e-18)
    vsg, current = vsg[keep], current[keep]
    ut = thermal_voltage(temp_c)
    slope = 1.0 / (ut * np.gradient(np.log(current), vsg))
    density = current / (w_um / l_um)
    window = (density >= DEEP_WINDOW[0]) & (density <= DEEP_WINDOW[1])
    if not window.any():
        raise ValueError(f"pfet {w_um}/{l_um}: no sweep point between {DEEP_WINDOW} A per square")
    order = np.argsort(current)
    return Sweep(w_um, l_um, vsg[order], current[order], slope[order], float(slope[window].min()), ut)


@dataclass
class Device:
    w: float                # total width, um
    l: float
    fingers: int = 1        # netlisted as m fingers of w/fingers, as drawn


@dataclass
class SplitterSizing:
    cell: str
    f0_hz: float
    cap_f: float
    ut: float
    n_state: float
    io: float
    io_top: float
    ibias: float
    iu_top: float
    k: float
    loop_density_limit: float
    limiting_corner: str
    follower_scale: int
    loop_density: float
    sigma_loop_pct: float
    sigma_mirror_pct: float
    sigma_copy_error_pct: float
    loop: Device
    low: Device
    copy: Device
    reference: Device
    feed: Device
    mirror: Device
    bias: Device
    sink: Device


def io_for(f0_hz, sweep, capacitance):
    """Io = 2*pi*f0*n*C*UT, with n read from the sweep at Io itself; returns Io and n."""
    n = sweep.n0
    for _ in range(20):
        n = sweep.n_at(2 * math.pi * f0_hz * n * capacitance * sweep.ut)
    return 2 * math.pi * f0_hz * n * capacitance * sweep.ut, n


def nonlinearity_per_error(bias_ratio, points=201):
    """Worst deviation of e*sqrt(x^2 + 4*b^2)/2 from its least-squares line over |x| <= 1, per unit e."""
    x = np.linspace(-1.0, 1.0, points)
    even = np.sqrt(x * x + 4 * bias_ratio ** 2) / 2
    line = np.polyval(np.polyfit(x, even, 1), x)
    return float(np.max(np.abs(even - line)))


def pelgrom_pct(avt_mv_um, slope, ut, w_um, l_um):
    return 100.0 * avt_mv_um * 1e-3 / (slope * ut * math.sqrt(w_um * l_um))


def density_limit_at(l_um, folder):
    """Least weak-inversion density limit of a 10 um wide pfet_01v8 over the corners, the corner, and the tt sweep.

    The limit is lowest in the cold, so every corner of the range is swept and the least is kept.
    """
    limits, typical = {}, None
    for corner, temp_c in WEAK_INVERSION_CORNERS:
        sweep = sweep_pfet(10.0, l_um, Path(folder) / f"loop_{corner}_{temp_c:g}", corner, temp_c, LOOP_LEAST_VSD)
        limits[(corner, temp_c)] = sweep.weak_inversion_density()
        if corner == "tt":
            typical = sweep
    limiting_corner = min(limits, key=limits.get)
    return limits[limiting_corner], limiting_corner, typical


def size_splitter(channel, folder):
    folder = Path(folder)

    # STATE DEVICE SLOPE AT IO
    state = sweep_pfet(*STATE_DEVICE, folder / "state")
    ut = state.ut
    capacitance = channel.cap_f + NODE_PARASITIC_F
    io, n_state = io_for(channel.f0_hz, state, capacitance)

    # CURRENTS
    io_top = IO_TOP * io
    ibias = BIAS_FRACTION * io_top
    iu_top = (io_top + math.sqrt(io_top ** 2 + 4 * ibias ** 2)) / 2

    # LOOP W/L FOR WEAK INVERSION AT THE LARGEST CURRENT
    density_limit, limiting_corner, loop_sweep = density_limit_at(LOOP_LENGTH_UM, folder)
    ratio = iu_top / density_limit
    width = 2 * math.ceil(ratio * LOOP_LENGTH_UM / 2)  # two centroid units each
    loop = Device(width, LOOP_LENGTH_UM)
    density = iu_top / (loop.w / loop.l)

    # MISMATCH
    sigma_loop = pelgrom_pct(AVT_PFET, loop_sweep.n_at(ibias), ut, loop.w, loop.l)
    mirror = Device(2.0, 1.0)
    sigma_mirror = pelgrom_pct(AVT_NFET, 1.3, ut, mirror.w, mirror.l)
    sigma_copy_error = math.sqrt(2 * sigma_loop ** 2 * 2 + 2 * sigma_mirror ** 2)

    def drawn(w_um, l_um, units=1):
        return Device(w_um, l_um, units * fingers_for(w_um / units))

    return SplitterSizing(
        cell=f"splitter_{channel.name}", f0_hz=channel.f0_hz, cap_f=capacitance, ut=ut,
        n_state=n_state, io=io, io_top=io_top, ibias=ibias, iu_top=iu_top, k=1.0,
        loop_density_limit=density_limit, limiting_corner=f"{limiting_corner[0]} {limiting_corner[1]:g} C",
        follower_scale=FOLLOWER_SCALE, loop_density=density,
        sigma_loop_pct=sigma_loop, sigma_mirror_pct=sigma_mirror,
        sigma_copy_error_pct=sigma_copy_error,
        loop=drawn(loop.w, loop.l, 2), low=drawn(FOLLOWER_SCALE * loop.w, loop.l, 2), copy=drawn(loop.w, loop.l, 2),
        reference=drawn(0.42, 4.0), feed=drawn(1.0, 1.0), mirror=drawn(mirror.w, mirror.l, 2), bias=drawn(1.0, 4.0),
        sink=Device(FOLLOWER_SCALE * 1.0, 4.0, FOLLOWER_SCALE),
    )


def render_splitter(sizing):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values = sizing if isinstance(sizing, dict) else asdict(sizing)
    return environment.get_template("cells/splitter.sp.j2").render(**values)


def report(sizing):
    s = sizing
    rows = [
        ("UT", f"{s.ut * 1e3:.3f} mV", "kT/q at 27 C"),
        ("n of the state PMOS at Io", f"{s.n_state:.3f}", f".dc sweep of pfet_01v8 {STATE_DEVICE[0]:g}/{STATE_DEVICE[1]:g}, tt"),
        ("C with node parasitics", f"{s.cap_f * 1e12:.2f} pF", "channel C plus the n-well and wiring estimate"),
        ("Io", f"{s.io * 1e9:.3f} nA", "2*pi*f0*n*C*UT"),
        ("Io at the top of the trim range", f"{s.io_top * 1e9:.3f} nA", f"{IO_TOP} * Io"),
        ("I_BIAS", f"{s.ibias * 1e9:.3f} nA", f"{BIAS_FRACTION} * top Io"),
        ("largest branch current", f"{s.iu_top * 1e9:.3f} nA", "(Io + sqrt(Io^2 + 4*I_BIAS^2))/2 at the top Io"),
        ("weak-inversion density limit", f"{s.loop_density_limit * 1e12:.1f} pA/sq", f"gm*n0*UT/ID >= {WEAK_INVERSION}, pfet 10/{LOOP_LENGTH_UM} at VSD = {LOOP_LEAST_VSD} V, n0 the least n from 0.03 to 1 pA/sq, least over tt 27 C, ss 0 C and ff 0 C ({s.limiting_corner})"),
        ("loop and copy PMOS", f"{s.loop.w:g}/{s.loop.l:g} um", "W/L from the largest current, W rounded up to 2 um"),
        ("largest loop density", f"{s.loop_density * 1e12:.1f} pA/sq", ""),
        ("B", f"{s.loop.w:g}/{s.loop.l:g} um at {s.follower_scale} * I_BIAS", "a faster follower for s2, for stability at large positive input"),
        ("A", f"{s.low.w:g}/{s.low.l:g} um at I_BIAS", f"{s.follower_scale} times the loop W, which keeps IU*IL = I_BIAS^2"),
        ("sigma(dI/I) loop PMOS", f"{s.sigma_loop_pct:.2f} %", "Pelgrom, A_VT 5.86 mV*um, n at I_BIAS"),
        ("sigma(dI/I) mirror NMOS", f"{s.sigma_mirror_pct:.2f} %", "Pelgrom, A_VT 3.36 mV*um, n = 1.3, weak-inversion bound"),
        ("sigma of the copy error e", f"{s.sigma_copy_error_pct:.2f} %", "two PMOS pairs and one NMOS pair"),
        ("nonlinearity sigma from e", f"{nonlinearity_per_error(s.ibias / s.io_top) * s.sigma_copy_error_pct:.2f} % of top Io", f"even part e*sqrt(IIN^2 + 4*I_BIAS^2)/2 against its least-squares line over the sweep to the top Io, I_BIAS/top Io = {s.ibias / s.io_top:.2f}"),
    ]
    lines = [f"# Sizing of {s.cell}", "", "| Quantity | Value | Source |", "|---|---|---|"]
    lines += [f"| {name} | {value} | {source} |" for name, value, source in rows]
    lines += ["", "| Device | W/L (um) | Fingers |", "|---|---|---|"]
    for name in ("loop", "low", "copy", "reference", "feed", "mirror", "bias", "sink"):
        device = getattr(s, name)
        lines.append(f"| {name} | {device.w:g}/{device.l:g} | {device.fingers} |")
    return "\n".join(lines) + "\n"
