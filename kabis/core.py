import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import mismatch, spice
from .workers import count as count_workers
from .sizing import (AVT_PFET, IO_TOP, LOOP_LEAST_VSD, Device, density_limit_at, io_for, pelgrom_pct, render_splitter,
                     sweep_pfet, thermal_voltage)

TEMPLATES = Path(__file__).resolve().parents[1] / "templates"

# PLAN FIGURES
STATE_PEAK = 2.0             # a state reaches about twice the top Io at m = 1
TRANSLINEAR_L = 0.5          # um, cut where a loop pole falls under the limit
SHORTEST_L = 0.25
LENGTH_STEP = 0.05
POLE_MARGIN = 1.15           # the next L aims at this much above the pole limit
FINGER_W = 5.0               # translinear fingers, um
MIM_CA = 2e-15               # cap_mim_m3_1, F/um^2
MIM_DW = 0.15                # cap_mim_m3_1 width growth at nominal, um
STATE_CAP_UNITS = 4
NODE_GUESS_F = 0.6e-12       # gates on a capacitor node, a first guess before the admittance run
CLAMP_DAMPING = 2.0          # 1 + np/nn of the clamp followers
SIGMA_IO_BUDGET = 0.05       # sigma of ln(io_ratio) that the Io DAC's range allows
SIGMA_IQ_BUDGET = 0.06       # sigma of ln(iq_ratio) that the IQ DAC's range allows
IO_TOLERANCE = 0.001         # Io and the node C are iterated until Io moves by less than this
IO_STEPS = 8
NATURAL_TOLERANCE = 0.03     # natural frequency off f0 by more than this moves Io
NATURAL_SETTLED = 0.005
POLE_LIMIT = 40.0            # every loop pole at 40*w0 or above
VOUT = 0.9                   # the benches hold the outputs here
COPY_VSD = 0.5               # state copies sit about 0.5 V below the state rail
HEADROOM_MARGIN = 0.150
HEADROOM_GMIN = (1e-15, 1e-13, 1e-12)   # S, tried in turn where an operating point does not converge
HEADROOM_POINTS = (          # corner, temperature, supply
    ("ff", 0.0, 1.8), ("ss", 0.0, 1.8), ("ss", 0.0, 1.62), ("ff", 70.0, 1.62),
)
AREA_LIMIT_UM2 = 60000.0
PLACEMENT_FACTOR = 3.0       # drawn area over bare gate and diffusion area, wells and rings included
CAP_MARGIN_UM = 2.0          # capm enclosure and spacing around each MIM unit

# MATCHING
# Bias lines carry no signal, so their mirrors are sized for matching alone. The result mirrors are in the
# signal path, so only their bottom pair grows, as far as the pole table allows.
BIAS_SINK = Device(4.0, 16.0, 2)
IQ_MIRROR = Device(16.0, 16.0, 8)
IQ_SINK = Device(8.0, 16.0, 4)
G2_UNITS = 4                 # translinear units in the diode that sets the Io of division A
RESULT_MIRROR = Device(3.36, 2.0, 2)       # 1.68 um fingers, which match better than 0.42 um ones
RESULT_STEPS = (RESULT_MIRROR, Device(1.68, 2.0, 1), Device(1.68, 1.0, 1), Device(0.84, 1.0, 1))
TRANSLINEAR_NODES = ("sa", "sb", "sc")     # shared sources, whose pole the translinear L sets
RESULT_NODES = ("rb1", "rb2")              # the result mirrors' bottom pair


@dataclass
class Cap:
    side: float              # um, square cap_mim_m3_1 units
    units: int

    @property
    def farads(self):
        return self.units * MIM_CA * (self.side + MIM_DW) ** 2


@dataclass
class CoreSizing:
    cell: str
    f0_hz: float
    q: float
    cap_f: float
    ut: float
    n_state: float
    io: float
    iq: float
    io_top: float
    state_peak: float
    density_limit: float
    limiting_corner: str
    node_g1_f: float
    node_g2_f: float
    sigma_state_pct: float
    sigma_state_kit_pct: float
    translinear: Device
    cascode: Device
    feed: Device
    sink: Device
    sink2: Device
    sink_cascode: Device
    sink_cascode2: Device
    input_sink: Device
    g2_diode: Device
    g2_cascode: Device
    g2_sink: Device
    iq_sink: Device
    iq_mirror: Device
    result: Device
    result_cascode: Device
    mirror_p: Device
    clamp: Device
    clamp_diode: Device
    replica: Device
    rail_diode: Device
    rail_feed: Device
    cascode_diode: Device
    state_cap: Cap
    miller: Cap
    poles: list = field(default_factory=list)
    phase_a_deg: float = 0.0
    phase_d_deg: float = 0.0
    phase_self_deg: float = 0.0
    q_predicted: float = 0.0
    q_poles: float = 0.0
    f_natural_hz: float = 0.0
    io_steps: int = 0
    natural_correction: float = 1.0
    state_gate_v: float = 0.0
    io_step_pct: float = 0.0
    leak_g1: float = 0.0
    leak_g2: float = 0.0
    mismatch: list = field(default_factory=list)
    sigma_io_ln: float = 0.0
    sigma_iq_ln: float = 0.0
    headroom: list = field(default_factory=list)
    input_voltage: dict = field(default_factory=dict)
    reference_voltage: dict = field(default_factory=dict)
    area_um2: float = 0.0


# NETLIST

def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(sizing, probe=False):
    """Cell netlist from a sizing or its JSON; probe adds the four capacitor nodes to the ports, for the sizing runs only."""
    values = dict(sizing) if isinstance(sizing, dict) else asdict(sizing)
    values["probe"] = probe
    for name, value in list(values.items()):
        if isinstance(value, dict) and set(value) == {"w", "l", "fingers"}:
            values[name] = Device(**value)
        elif isinstance(value, dict) and set(value) == {"side", "units"}:
            values[name] = Cap(**value)
    return environment().get_template("cells/core.sp.j2").render(**values)


def state_cap_for(cap_f, units=STATE_CAP_UNITS):
    side = math.sqrt(cap_f / units / MIM_CA) - MIM_DW
    return Cap(round(side, 2), units)


def translinear_for(current, density_limit, length=TRANSLINEAR_L):
    """Width for weak inversion at the largest state current, in whole 5 um fingers."""
    squares = current / density_limit
    fingers = max(2, math.ceil(squares * length / FINGER_W - 1e-9))
    fingers += fingers % 2  # even, for a common-centroid row
    return Device(fingers * FINGER_W, length, fingers)


def settle_width(io, capacitance, device, mim_f, density_limit, steps=20):
    """Io and translinear device at which the two agree, from the node C measured with the old device.

    The node C is taken as the MIM capacitor plus gates in proportion to the translinear width, so Io follows
    the width that it sets. Without this the plain iteration moved Io by 7 % a run at f6k and ran out of runs.
    """
    if not (io > 0 and capacitance > 0 and device.w > 0):
        raise ValueError(f"Io {io!r}, C {capacitance!r} and width {device.w!r} must be positive")
    per_um = max(0.0, capacitance - mim_f) / device.w
    trial = translinear_for(STATE_PEAK * IO_TOP * io, density_limit, device.l)
    for _ in range(steps):
        estimate = io * (capacitance + per_um * (trial.w - device.w)) / capacitance
        following = translinear_for(STATE_PEAK * IO_TOP * estimate, density_limit, device.l)
        if following.w == trial.w:
            return estimate, trial
        trial = following
    raise spice.SimulationError(f"the translinear width did not settle in {steps} steps from {device.w:g} um at "
                                f"Io {io * 1e9:.4g} nA")


def natural_correction(correction, natural_hz, f0_hz):
    """Factor on the Io of the node C: kept while the pole pair's natural frequency lies near f0, else moved onto it.

    The node C with the other nodes held leaves out the coupling between the halves, which sets the natural
    frequency 2.8 % under f0 at f2k and 6.8 % under at f6k. A miss beyond NATURAL_TOLERANCE is corrected in full,
    and then held to NATURAL_SETTLED; a smaller one is left, so that f2k keeps the netlist that its sign-off and
    matching study were run on.
    """
    if not (natural_hz > 0 and f0_hz > 0 and correction > 0):
        raise ValueError(f"natural frequency {natural_hz!r}, f0 {f0_hz!r} and correction {correction!r} must be positive")
    limit = NATURAL_TOLERANCE if correction == 1.0 else NATURAL_SETTLED
    if abs(natural_hz / f0_hz - 1) <= limit:
        return correction
    return correction * f0_hz / natural_hz


def least_loop_pole(rows, nodes=None):
    """Least pole over w0 of the loop nodes, or of the named ones; the input path has its own limit."""
    ratios = [row["ratio"] for row in rows if row["path"] != "input" and (nodes is None or row["node"] in nodes)]
    if not ratios or not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise ValueError("the pole table has no positive loop pole")
    return min(ratios)


def shorter_length(length, least_ratio):
    """Next translinear L when the least loop pole sits under the limit, or None at the shortest.

    The pole per square goes as 1/L^2 at a fixed current density, less where junctions count, so L is cut by the
    square root of the shortfall with a margin, and rounded down to a LENGTH_STEP.
    """
    if not least_ratio > 0:
        raise ValueError(f"least pole ratio {least_ratio!r} must be positive")
    if least_ratio >= POLE_LIMIT or length <= SHORTEST_L + 1e-9:
        return None
    wanted = length * math.sqrt(least_ratio / (POLE_LIMIT * POLE_MARGIN))
    steps = math.floor(wanted / LENGTH_STEP + 1e-9)
    following = min(steps * LENGTH_STEP, length - LENGTH_STEP)
    return round(max(SHORTEST_L, following), 3)


def smaller_result(device, least_ratio):
    """Next bottom pair of the result mirrors when their node sits under the pole limit, or None at the least.

    In weak inversion the node's pole goes as 1/(W*L) at its current, so the area is cut by the shortfall with a
    margin. Matching suffers, and the mismatch table shows by how much.
    """
    if not least_ratio > 0:
        raise ValueError(f"least pole ratio {least_ratio!r} must be positive")
    if least_ratio >= POLE_LIMIT:
        return None
    area = device.w * device.l
    smaller = [step for step in RESULT_STEPS if step.w * step.l < area - 1e-9]
    if not smaller:
        return None
    wanted = area * least_ratio / (POLE_LIMIT * POLE_MARGIN)
    fitting = [step for step in smaller if step.w * step.l <= wanted + 1e-9]
    return fitting[0] if fitting else smaller[-1]


def devices(translinear, cap_f, result=RESULT_MIRROR):
    return dict(
        translinear=translinear,
        cascode=Device(10.0, 0.5, 2),
        feed=Device(0.42, 8.0, 1),
        sink=BIAS_SINK,
        sink2=Device(2 * BIAS_SINK.w, BIAS_SINK.l, 2 * BIAS_SINK.fingers),
        sink_cascode=Device(1.0, 1.0, 1),
        sink_cascode2=Device(2.0, 1.0, 2),
        input_sink=Device(2.0, 4.0, 2),
        g2_diode=Device(G2_UNITS * translinear.w, translinear.l, G2_UNITS * translinear.fingers),
        g2_cascode=Device(G2_UNITS * 1.0, 1.0, G2_UNITS),
        g2_sink=Device(G2_UNITS * BIAS_SINK.w, BIAS_SINK.l, G2_UNITS * BIAS_SINK.fingers),
        iq_sink=IQ_SINK,
        iq_mirror=IQ_MIRROR,
        result=result,
        result_cascode=Device(1.68, 1.0, 4),
        mirror_p=Device(1.0, 4.0, 1),
        clamp=Device(0.42, 16.0, 1),
        clamp_diode=Device(2.0, 1.0, 1),
        replica=Device(translinear.w / translinear.fingers, translinear.l, 1),
        rail_diode=Device(0.42, 16.0, 1),
        rail_feed=Device(2.0, 0.5, 1),
        cascode_diode=Device(0.42, 8.0, 1),
        state_cap=state_cap_for(cap_f),
        miller=Cap(4.0, 1),
    )


# RUNS

def parallel(function, items, workers=None):
    """Map over items with one ngspice process a worker, each in its own run folder; results in order."""
    workers = count_workers(workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(function, items))


# BENCH DECK FOR THE SIZING RUNS

def sizing_deck(sizing, netlist, corner="tt", temp_c=27.0, vdd=1.8, iin=0.0, ibias=None, control="", gmin=1e-15):
    """Core alone, fed by ideal branch currents IU, IL from the splitter law, outputs held at VOUT."""
    ibias = sizing.io_top * 0.25 if ibias is None else ibias
    iu = (iin + math.sqrt(iin * iin + 4 * ibias * ibias)) / 2
    il = iu - iin
    return f"""{sizing.cell} sizing run
.lib {spice.model_library()} {corner}
.temp {temp_c}
{netlist}
Vdd vdd 0 {vdd}
Iio 0 io dc {sizing.io:.6g}
Iiq 0 iq dc {sizing.iq:.6g}
Iu 0 iu dc {iu:.6g}
Il 0 il dc {il:.6g}
Vlpu lpu 0 {VOUT}
Vlpl lpl 0 {VOUT}
Vbpu bpu 0 {VOUT}
Vbpl bpl 0 {VOUT}
xdut vdd 0 iu il io iq lpu lpl bpu bpl g1u g2u g1l g2l {sizing.cell}
.control
set num_threads=1
option gmin={gmin:g} abstol=1e-16
{control}
.endc
.end
"""


def op_log(sizing, netlist, folder, name, printed, **conditions):
    control = f"op\nprint {printed}"
    log = spice.run(sizing_deck(sizing, netlist, control=control, **conditions), Path(folder) / name, name)
    if re.search(r"transient op started", log, re.I):
        raise spice.SimulationError(f"{name}: the operating point did not converge")
    return log


def run_op(sizing, netlist, folder, name, vectors, **conditions):
    log = op_log(sizing, netlist, folder, name, " ".join(vectors), **conditions)
    values = {}
    for vector in vectors:
        match = re.search(rf"^{re.escape(vector.lower())}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M | re.I)
        if not match:
            raise spice.SimulationError(f"{name}: no value for {vector}")
        values[vector] = float(match.group(1))
    return values


def admittance(sizing, netlist, folder, frequency):
    """Small-signal admittances of the four capacitor nodes at f, with the other nodes held.

    One run drives each node in turn with an AC current and reads the four node voltages, which gives the
    impedance matrix of the four nodes; its inverse is the admittance. Driving by current leaves the operating
    point that of the free circuit. Forcing the nodes by voltage sources instead found another operating point
    at f6k, with a node conductance 40 times too large, and nodesets from the free run made it fail to converge.
    """
    nodes = ("g1u", "g2u", "g1l", "g2l")
    voltages = " ".join(f"v({node})" for node in nodes)
    sources = "".join(f"Ia{node} 0 {node} dc 0 ac 0\n" for node in nodes)
    runs = "".join(f"alter ia{node} acmag = 1\nac lin 1 {frequency:g} {frequency:g}\nprint {voltages}\n"
                   f"alter ia{node} acmag = 0\n" for node in nodes)
    control = f"set numdgt=12\nop\nprint {voltages}\n{runs}"
    deck = sizing_deck(sizing, netlist, control=control).replace(".control", f"{sources}.control", 1)
    log = spice.run(deck, Path(folder), "admittance")
    if re.search(r"transient op started", log, re.I):
        raise spice.SimulationError("admittance: the operating point did not converge")
    held = {}
    for node in nodes:
        match = re.search(rf"^v\({node}\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if not match:
            raise spice.SimulationError(f"admittance: no operating-point value of v({node}) in the log")
        held[f"v({node})"] = float(match.group(1))
    found = re.findall(r"^v\((g[12][ul])\)\s*=\s*([-+0-9.eE]+),\s*([-+0-9.eE]+)\s*$", log, re.M)
    expected = [node for _ in nodes for node in nodes]
    if [name for name, _, _ in found] != expected:
        raise spice.SimulationError(f"admittance: {len(found)} AC node voltages in the log, expected the four nodes "
                                    "for each of four drives")
    impedance = np.array([complex(float(real), float(imag)) for _, real, imag in found]).reshape(4, 4).T
    if not np.all(np.isfinite(impedance)) or np.linalg.cond(impedance) > 1e9:
        raise spice.SimulationError("admittance: the nodes' impedance matrix is singular")
    return np.linalg.inv(impedance), held


# POLE TABLE

def half_nodes():
    """Loop nodes of one half: (node, what it is, devices and terminals on it, path)."""
    return [
        # the other half's XNA sits on this half's S_A, and is the same as this half's
        ("sa", "shared source of division A", [("xa2", "s"), ("xa3", "s"), ("xna", "s"), ("xaf", "d"), ("xal", "d")],
         "self 1"),
        ("sb", "shared source of division B", [("xb1", "s"), ("xb2", "s"), ("xnb", "s"), ("xbf", "d")], "self 1"),
        ("sc", "shared source of division C", [("xc1", "s"), ("xc2", "s"), ("xnc", "s"), ("xcf", "d")], "self 2"),
        ("za", "cascode source, result of A", [("xa3", "d"), ("xac3", "s")], "input"),
        ("zb", "cascode source, result of B", [("xb2", "d"), ("xbc2", "s")], "d"),
        ("zc", "cascode source, result of C", [("xc2", "d"), ("xcc2", "s")], "a"),
        ("r1", "result mirror of G1, upper diode", [("xac3", "d"), ("xbc2", "d"), ("xr1e", "g"), ("xr1c", "g")], "d"),
        ("rb1", "result mirror of G1, lower diode", [("xr1d", "g"), ("xr1o", "g"), ("xr1e", "s")], "d"),
        ("r2", "result mirror of G2, upper diode", [("xcc2", "d"), ("xr2e", "g"), ("xr2c", "g")], "a"),
        ("rb2", "result mirror of G2, lower diode", [("xr2d", "g"), ("xr2o", "g"), ("xr2e", "s")], "a"),
    ]


def device_vector(instance, quantity):
    """Device vector of an instance of the upper half, or of the top cell when the name starts with '/'."""
    name = instance.lstrip("/")
    kind = "nfet" if name.startswith(("xr", "xas", "xbs", "xcs", "xk", "xal", "xiu", "xil")) else "pfet"
    path = name if instance.startswith("/") else f"xu.{name}"
    return f"@m.xdut.{path}.msky130_fd_pr__{kind}_01v8[{quantity}]"


def input_nodes():
    """Nodes of the upper input mirror, outside the loop; the splitter's copy adds its drain to iu."""
    return [
        ("iu", "input diode, cascode gate", [("/xiu", "g"), ("/xiu", "d"), ("xas", "g")], "input"),
        ("iub", "input diode, mirror gate", [("/xiu", "s"), ("/xiub", "g"), ("/xiub", "d"), ("xas2", "g")], "input"),
    ]


TERMINAL_CAPS = {"g": ("cgg",), "s": ("cgs", "cbs"), "d": ("cgd", "cbd")}


def pole_table(sizing, netlist, folder):
    nodes = half_nodes() + input_nodes()
    instances = sorted({instance for _, _, terms, _ in nodes for instance, _ in terms})
    vectors = [device_vector(instance, quantity) for instance in instances
               for quantity in ("id", "cgg", "cgs", "cgd", "cbs", "cbd")]
    values = run_op(sizing, netlist, folder, "poles", vectors)
    w0 = 2 * math.pi * sizing.f0_hz
    rows = []
    for node, what, terms, path in nodes:
        capacitance = 0.0
        for instance, terminal in terms:
            for quantity in TERMINAL_CAPS[terminal]:
                capacitance += abs(values[device_vector(instance, quantity)])
        # the node's conductance is that of the devices whose source or diode it is
        carriers = [instance for instance, terminal in terms if terminal in ("s",)] or \
                   [instance for instance, terminal in terms if terminal == "g"][:1]
        current = sum(abs(values[device_vector(instance, "id")]) for instance in carriers)
        if node.startswith("r"):
            current = abs(values[device_vector("xr1d" if node.endswith("1") else "xr2d", "id")]) / 2
        if node.startswith("iu"):
            current = abs(values[device_vector("/xiu", "id")])
        pole_hz = current / (sizing.n_state * sizing.ut * capacitance) / (2 * math.pi)
        rows.append(dict(node=node, what=what, path=path, current_a=current, capacitance_f=capacitance,
                         pole_hz=pole_hz, ratio=2 * math.pi * pole_hz / w0))
    return rows


def excess_phase(rows, f0_hz, path):
    return sum(math.degrees(math.atan(f0_hz / row["pole_hz"])) for row in rows if row["path"] == path)


def predicted_q(q, phase_a_deg, phase_d_deg, phase_self_deg, leak_over_io=0.0):
    """Q after the loop's excess phase, the lagging self term of integrator 2 and the clamps' leak.

    The damping IQ is the difference of the division's self term (IQ + W2) and the injected copy W2, so a lag
    of that self term takes (IQ + W2)*(1 - cos(phi)) off it, with W2 = Io at rest. A clamp is a follower whose
    leak grows as W^(np/nn) with the state, so it damps its integrator by (1 + np/nn)*leak/Io, about twice
    its leak over Io since both slopes are near 1.3.
    """
    damping = 1 / q - (1 + 1 / q) * (1 - math.cos(math.radians(phase_self_deg))) + CLAMP_DAMPING * leak_over_io
    loop = math.radians(phase_a_deg + phase_d_deg)
    return 1 / (damping - loop)


def admittance_q(matrix, frequency_hz):
    """Natural frequency and Q of the differential pole pair of the four capacitor nodes.

    The nodes' admittance at f, Y = G + j*w*C, is taken as G + s*C near f, and the pole pair is the complex
    pair of det(G + s*C) = 0 nearest to 2*pi*f. Every loop node's lag then counts through the admittance.
    """
    matrix = np.asarray(matrix, dtype=complex)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1] or not np.all(np.isfinite(matrix)):
        raise ValueError("the admittance must be a finite square matrix")
    if not frequency_hz > 0:
        raise ValueError(f"frequency {frequency_hz!r} must be positive")
    w = 2 * math.pi * frequency_hz
    conductance, capacitance = matrix.real, matrix.imag / w
    if np.linalg.cond(capacitance) > 1e12:
        raise ValueError("the nodes' capacitance matrix is singular")
    poles = np.linalg.eigvals(-np.linalg.solve(capacitance, conductance))
    pairs = [pole for pole in poles if pole.imag > 1e-6 * abs(pole)]
    if not pairs:
        raise ValueError("the capacitor nodes have no complex pole pair: Q is below 0.5 or the loop is open")
    pole = min(pairs, key=lambda pole: abs(abs(pole) - w))
    if pole.real >= 0:
        raise ValueError(f"the pole pair at {abs(pole) / 2 / math.pi:.4g} Hz lies in the right half plane")
    return abs(pole) / (2 * math.pi), abs(pole) / (-2 * pole.real)


def clamp_leak(sizing, netlist, folder):
    """Current of the floor clamps into G1 and G2 at rest."""
    vectors = [device_vector(name, "id") for name in ("xk1", "xk2")]
    values = run_op(sizing, netlist, folder, "clamps", vectors)
    return abs(values[vectors[0]]), abs(values[vectors[1]])


# HEADROOM

def worst_device(values, names):
    return min(names, key=lambda name: abs(values[device_vector(name, "vds")]) - abs(values[device_vector(name, "vdsat")]))


def least_slack(values, names):
    """Least |VDS| - |VDSAT| over the named devices of an operating point."""
    slacks = []
    for name in names:
        vds, vdsat = values.get(device_vector(name, "vds")), values.get(device_vector(name, "vdsat"))
        if vds is None or vdsat is None or not (math.isfinite(vds) and math.isfinite(vdsat)):
            raise spice.SimulationError(f"headroom: no VDS or VDSAT of {name}")
        slacks.append(abs(vds) - abs(vdsat))
    if not slacks:
        raise spice.SimulationError("headroom: no devices")
    return min(slacks)


def headroom(sizing, netlist, folder):
    """Least slack VDS - VDSAT of every saturated device, at the largest state current."""
    groups = {
        "feed": ["xaf", "xbf", "xcf"],
        "translinear": ["xa2", "xa3", "xb1", "xb2", "xc1", "xc2"],
        "cascode": ["xac2", "xac3", "xbc1", "xbc2", "xcc1", "xcc2"],
        "sink": ["xas", "xas2", "xbs", "xbs2", "xcs", "xcs2"],
        "result mirror": ["xr1c", "xr1o", "xr2c", "xr2o"],
        "copy": ["xx1", "xx2", "xob", "xol"],
    }
    iin = STATE_PEAK * sizing.io_top
    vectors = [device_vector(instance, quantity) for names in groups.values() for instance in names
               for quantity in ("vds", "vdsat")]
    points = [(corner, temp_c, vdd, sign) for corner, temp_c, vdd in HEADROOM_POINTS for sign in (1, -1)]

    def rows_of(point):
        corner, temp_c, vdd, sign = point
        name = f"headroom_{corner}_{temp_c:g}_{vdd:g}_{'+' if sign > 0 else '-'}"
        # At f1k and at 8 kHz on 2 pF some points found no operating point from the junction guesses and did with
        # a larger gmin, which moves nothing here by more than 1 pA
        for gmin in HEADROOM_GMIN:
            try:
                values = run_op(sizing, netlist, folder, name, vectors, corner=corner, temp_c=temp_c, vdd=vdd,
                                iin=sign * iin, gmin=gmin)
                break
            except spice.SimulationError as error:
                if "did not converge" not in str(error) or gmin == HEADROOM_GMIN[-1]:
                    raise
        return [dict(corner=corner, temp_c=temp_c, vdd=vdd, iin=sign * iin, group=group,
                     slack_v=least_slack(values, names), worst=worst_device(values, names), gmin=gmin)
                for group, names in groups.items()]

    return [row for rows in parallel(rows_of, points) for row in rows]


# MISMATCH

def kit_sigma_pct(device, vsg, folder, samples=20, seed=11):
    """Spread of the drain current of one device over instances with the kit's mismatch drawn."""
    lines = [f"X{k} d g s s sky130_fd_pr__pfet_01v8 w={device.w / device.fingers:g} l={device.l} m={device.fingers} "
             f"mult={device.fingers}" for k in range(samples)]
    for k in range(samples):
        lines[k] = lines[k].replace(" d g ", f" d{k} g ")
        lines.append(f"V{k} d{k} 0 0.9")
    deck = f"""state device mismatch
.lib {spice.model_library().parent / 'sky130.lib.spice'} tt_mm
.option seed={seed}
Vs s 0 1.8
Vg g 0 {1.8 - vsg:.6g}
{chr(10).join(lines)}
.control
set num_threads=1
op
print {' '.join(f'i(v{k})' for k in range(samples))}
.endc
.end
"""
    log = spice.run(deck, folder, "mismatch")
    log_values = re.findall(r"^i\(v\d+\)\s*=\s*([-+0-9.eE]+)", log, re.M)
    currents = np.array([abs(float(value)) for value in log_values])
    if len(currents) != samples:
        raise spice.SimulationError(f"mismatch: {len(currents)} currents, expected {samples}")
    return 100 * float(np.std(currents, ddof=1) / np.mean(currents))


# AREA

def area_estimate(sizing):
    count = {"translinear": 2 * 14 + 2, "cascode": 2 * 6, "feed": 6, "sink": 2 * 3 + 5, "sink2": 2,
             "sink_cascode": 2 * 4 + 7, "sink_cascode2": 2, "input_sink": 2 + 2, "iq_sink": 2, "iq_mirror": 1 + 2,
             "result": 2 * 4, "result_cascode": 2 * 4, "mirror_p": 2, "clamp": 4, "g2_diode": 1, "g2_cascode": 1,
             "g2_sink": 1,
             "clamp_diode": 1, "replica": 1, "rail_diode": 1, "rail_feed": 1, "cascode_diode": 1}
    devices_um2 = sum(number * getattr(sizing, name).w * (getattr(sizing, name).l + 1.0)
                      for name, number in count.items())
    caps = [(sizing.state_cap, 4), (sizing.miller, 6)]
    caps_um2 = sum(number * cap.units * (cap.side + CAP_MARGIN_UM) ** 2 for cap, number in caps)
    # the capacitors sit over the PMOS arrays, so the larger of the two sets the footprint
    return max(PLACEMENT_FACTOR * devices_um2, caps_um2) + 0.25 * min(PLACEMENT_FACTOR * devices_um2, caps_um2)


# SIZING

def settle_io(channel, length, density_limit, limiting_corner, start, folder, result=RESULT_MIRROR, progress=None):
    """Io, node C and translinear device iterated until the next C moves Io by less than IO_TOLERANCE."""
    cell = f"core_{channel.name}"
    ut = thermal_voltage(27.0)
    w0 = 2 * math.pi * channel.f0_hz
    mim_f = state_cap_for(channel.cap_f).farads
    node_g1, node_g2, translinear = start
    sizing = io_used = None
    correction = 1.0
    for step in range(IO_STEPS + 1):
        sweep = sweep_pfet(translinear.w, translinear.l, folder / f"translinear_{step}", vsd=COPY_VSD)
        io, n_state = io_for(channel.f0_hz, sweep, math.sqrt(node_g1 * node_g2))
        io *= correction
        if io_used is None:
            translinear = translinear_for(STATE_PEAK * IO_TOP * io, density_limit, length)
        else:
            move = io / io_used - 1
            if abs(move) < IO_TOLERANCE:
                following = natural_correction(correction, admittance_q(matrix, channel.f0_hz)[0], channel.f0_hz)
                if following == correction:
                    sizing.io_step_pct = 100 * move
                    if progress:
                        progress(f"core: translinear sweep {step + 1}, Io settled at {io * 1e9:.4f} nA")
                    return sizing, sweep, matrix
                io *= following / correction
                correction = following
            if step == IO_STEPS:
                raise spice.SimulationError(f"{cell}: Io still moved by {100 * move:+.2f} % after {IO_STEPS} "
                                            f"admittance runs, more than {100 * IO_TOLERANCE:g} %")
            io, translinear = settle_width(io, math.sqrt(node_g1 * node_g2), translinear, mim_f, density_limit)
        io_used = io
        io_top = IO_TOP * io
        peak = STATE_PEAK * io_top
        sizing = CoreSizing(
            cell=cell, f0_hz=channel.f0_hz, q=channel.q, cap_f=channel.cap_f, ut=ut, n_state=n_state,
            io=io, iq=io / channel.q, io_top=io_top, state_peak=peak, density_limit=density_limit,
            limiting_corner=limiting_corner, node_g1_f=node_g1, node_g2_f=node_g2,
            sigma_state_pct=0.0, sigma_state_kit_pct=0.0, io_steps=step + 1, natural_correction=correction,
            **devices(translinear, channel.cap_f, result))
        matrix, held = admittance(sizing, render(sizing, probe=True), folder / f"admittance_{step}", channel.f0_hz)
        sizing.state_gate_v = float(np.mean(list(held.values())))
        node_g1, node_g2 = abs(matrix[0, 0].imag) / w0, abs(matrix[1, 1].imag) / w0
        if progress:
            progress(f"core: translinear sweep and admittance run {step + 1} at L = {length:g} um, Io {io * 1e9:.4f} nA, "
                     f"node C {node_g1 * 1e12:.3f} and {node_g2 * 1e12:.3f} pF")


def settle_length(channel, splitter, folder, progress=None):
    """The sizing of settle_io whose loop poles meet the limit, with its pole table.

    The translinear L starts at TRANSLINEAR_L and is cut while a shared source sits under the limit, and the result
    mirrors' bottom pair shrinks while its node does; each change is sized afresh.
    """
    length, result = TRANSLINEAR_L, RESULT_MIRROR
    density_limit, limiting_corner = splitter["loop_density_limit"], splitter["limiting_corner"]
    start = (channel.cap_f + NODE_GUESS_F,) * 2 + (Device(80.0, TRANSLINEAR_L, 16),)
    run_folder = folder = Path(folder)
    while True:
        sizing, sweep, matrix = settle_io(channel, length, density_limit, limiting_corner, start, run_folder, result,
                                          progress)
        sizing.poles = pole_table(sizing, render(sizing, probe=True), run_folder / "poles")
        if progress:
            progress(f"core: pole table, {len(sizing.poles)} nodes")
        following = shorter_length(length, least_loop_pole(sizing.poles, TRANSLINEAR_NODES))
        smaller = smaller_result(result, least_loop_pole(sizing.poles, RESULT_NODES))
        if following is None and smaller is None:
            return sizing, sweep, matrix
        result = smaller or result
        if following is not None:
            length = following
            density_limit, corner, _ = density_limit_at(length, folder / f"length_{length:g}")
            limiting_corner = f"{corner[0]} {corner[1]:g} C, pfet 10/{length:g}"
        run_folder = folder / f"length_{length:g}_result_{result.w:g}_{result.l:g}"
        start = (sizing.node_g1_f, sizing.node_g2_f, translinear_for(sizing.state_peak, density_limit, length))


def size_core(channel, splitter, folder, progress=None):
    folder = Path(folder)
    progress = progress or (lambda text: None)
    ut = thermal_voltage(27.0)

    # IO, NODE C AND L
    sizing, sweep, matrix = settle_length(channel, splitter, folder, progress)
    translinear = sizing.translinear
    io, n_state = sizing.io, sizing.n_state
    netlist = render(sizing, probe=True)

    # MISMATCH OF THE STATE DEVICES
    vsg_io = float(np.interp(np.log(io), np.log(sweep.current), sweep.vsg))
    sizing.sigma_state_pct = pelgrom_pct(AVT_PFET, n_state, ut, translinear.w, translinear.l)
    sizing.sigma_state_kit_pct = kit_sigma_pct(translinear, vsg_io, folder / "mismatch")
    progress("core: kit mismatch of the state device")

    # PREDICTED Q, HEADROOM, AREA
    sizing.phase_a_deg = excess_phase(sizing.poles, channel.f0_hz, "a")
    sizing.phase_d_deg = excess_phase(sizing.poles, channel.f0_hz, "d")
    sizing.phase_self_deg = excess_phase(sizing.poles, channel.f0_hz, "self 2")
    sizing.leak_g1, sizing.leak_g2 = clamp_leak(sizing, netlist, folder / "clamps")
    sizing.q_poles = predicted_q(channel.q, sizing.phase_a_deg, sizing.phase_d_deg, sizing.phase_self_deg,
                                 (sizing.leak_g1 + sizing.leak_g2) / sizing.io)
    progress("core: clamp leak")
    sizing.f_natural_hz, sizing.q_predicted = admittance_q(matrix, channel.f0_hz)
    splitter_netlist = render_splitter(splitter)
    sizing.mismatch, _ = mismatch.sensitivity_table(sizing, render(sizing), folder / "sensitivity",
                                                    (splitter_netlist, splitter["cell"], splitter["ibias"]))
    sizing.sigma_io_ln, sizing.sigma_iq_ln = mismatch.budget(sizing.mismatch)
    progress(f"core: mismatch table, an .ac run for each of {len(sizing.mismatch)} devices")
    sizing.headroom = headroom(sizing, netlist, folder / "headroom")
    progress(f"core: headroom, {2 * len(HEADROOM_POINTS)} operating points")
    corners = (("tt", 27.0), ("ss", 70.0), ("ff", 0.0))
    nodes = ["v(iu)", "v(io)", "v(iq)"]
    voltages = parallel(lambda point: run_op(sizing, netlist, folder / "inputs", f"input_{point[0]}", nodes,
                                             corner=point[0], temp_c=point[1], ibias=splitter["ibias"]), corners)
    sizing.input_voltage = {f"{corner} {temp_c:g} C": values["v(iu)"] for (corner, temp_c), values in zip(corners, voltages)}
    sizing.reference_voltage = {f"{corner} {temp_c:g} C": {"io": values["v(io)"], "iq": values["v(iq)"]}
                                for (corner, temp_c), values in zip(corners, voltages)}
    progress(f"core: input and reference voltages at {len(corners)} corners")
    sizing.area_um2 = area_estimate(sizing)
    return sizing


# REPORT

def report(sizing, splitter):
    s = sizing
    w0 = 2 * math.pi * s.f0_hz
    rows = [
        ("UT", f"{s.ut * 1e3:.3f} mV", "kT/q at 27 C"),
        ("n at Io", f"{s.n_state:.3f}", f".dc sweep of pfet_01v8 {s.translinear.w:g}/{s.translinear.l:g} at VSD = {COPY_VSD} V, tt, 27 C"),
        ("C of G1, effective at f0", f"{s.node_g1_f * 1e12:.3f} pF", f"Im(Y)/w0 of the node at the operating point, others held; MIM {s.state_cap.farads * 1e12:.2f} pF plus gates"),
        ("C of G2, effective at f0", f"{s.node_g2_f * 1e12:.3f} pF", "as for G1"),
        ("Io", f"{s.io * 1e9:.4f} nA", f"2*pi*f0*n*C*UT, C the geometric mean of the two C above"
         + (f", times {s.natural_correction:.4f}, which moves the natural frequency below onto f0 because it missed by more than {100 * NATURAL_TOLERANCE:g} %"
            if s.natural_correction != 1.0 else "")
         + f"; after {s.io_steps} admittance runs the next C moved Io by {s.io_step_pct:+.2f} %"),
        ("IQ", f"{s.iq * 1e9:.4f} nA", f"Io/Q, Q = {s.q:g}"),
        ("top of the Io range", f"{s.io_top * 1e9:.4f} nA", f"{IO_TOP} * Io"),
        ("largest state current", f"{s.state_peak * 1e9:.3f} nA", f"{STATE_PEAK} * top Io, m = 1"),
        ("weak-inversion density limit", f"{s.density_limit * 1e12:.1f} pA/sq", f"gm*n0*UT/ID >= 0.9 at VSD = {LOOP_LEAST_VSD} V, least over tt 27 C, ss 0 C and ff 0 C ({s.limiting_corner}), "
         + ("from the splitter's sizing" if s.translinear.l == TRANSLINEAR_L else "swept at the translinear L")),
        ("translinear PMOS", f"{s.translinear.w:g}/{s.translinear.l:g} um, {s.translinear.fingers} fingers", "largest state current over the density limit, whole 5 um fingers, even count; "
         f"L = {TRANSLINEAR_L:g} um, cut in {LENGTH_STEP:g} um steps while a shared source's pole sits under {POLE_LIMIT:g}*w0"),
        ("state capacitor", f"{s.state_cap.units} x cap_mim_m3_1 {s.state_cap.side:g}/{s.state_cap.side:g} um", f"{s.state_cap.farads * 1e12:.3f} pF at 2 fF/um^2"),
        ("sigma(dI/I) of a state device, Pelgrom", f"{s.sigma_state_pct:.2f} %", "A_VT 5.86 mV*um over n*UT*sqrt(W*L)"),
        ("sigma(dI/I) of a state device, kit", f"{s.sigma_state_kit_pct:.2f} %", "20 instances at the VSG of Io with the kit's mismatch (tt_mm, seed 11)"),
        ("excess phase, W1 to G2 (integrator 2)", f"{s.phase_a_deg:.3f} deg", "sum of atan(f0/fp) over the nodes of path a in the pole table"),
        ("excess phase, W2 to G1 (integrator 1)", f"{s.phase_d_deg:.3f} deg", "path d"),
        ("lag of the self term of integrator 2", f"{s.phase_self_deg:.3f} deg", "node sc"),
        ("clamp leak into G1, G2", f"{s.leak_g1 * 1e12:.2f} pA, {s.leak_g2 * 1e12:.2f} pA", "drain current of XK1, XK2 at rest"),
        ("Q from the pole table", f"{s.q_poles:.3f}", f"1/(1/Q - (1 + 1/Q)*(1 - cos(self lag)) + {CLAMP_DAMPING:g}*(leak G1 + leak G2)/Io - (phase a + phase d)), phases in radians"),
        ("predicted Q", f"{s.q_predicted:.3f}", f"pole pair of det(G + s*C) = 0, with G + j*w0*C the admittance of the four capacitor nodes at f0 from the last run above; natural frequency {s.f_natural_hz:.1f} Hz"),
        ("sigma of ln(io_ratio), predicted", f"{s.sigma_io_ln:.4f}", f"Pelgrom over every device, through the trim (Mismatch below); budget {SIGMA_IO_BUDGET}"),
        ("sigma of ln(iq_ratio), predicted", f"{s.sigma_iq_ln:.4f}", f"as above; budget {SIGMA_IQ_BUDGET}"),
        ("area estimate", f"{s.area_um2:,.0f} um^2", f"core alone; the area row allows {AREA_LIMIT_UM2:,.0f} um^2 for the whole block"),
    ]
    lines = [f"# Sizing of {s.cell}", "",
             "Generated by `kabis size` (kabis/core.py) from ngspice runs of the kit's models; do not edit.", "",
             f"Target: f0 = {s.f0_hz:g} Hz, Q = {s.q:g}, C = {s.cap_f * 1e12:g} pF. Splitter: I_BIAS = {splitter['ibias'] * 1e9:.3f} nA.", "",
             "| Quantity | Value | Source |", "|---|---|---|"]
    lines += [f"| {name} | {value} | {source} |" for name, value, source in rows]
    lines += ["", "## Poles of the loop nodes", "",
              "Each pole is I/(n*UT*C) at the node's quiescent current, with C the sum of the gate, source or drain and junction capacitances of the operating point. Path a carries W1 to the draw from G2, path d carries W2 of the other half to the draw from G1.", "",
              "| Node | What | Path | Current (nA) | C (fF) | Pole (kHz) | Pole / w0 | Limit |", "|---|---|---|---|---|---|---|---|"]
    for row in s.poles:
        verdict = "met" if row["ratio"] >= POLE_LIMIT else "under 40*w0"
        lines.append(f"| {row['node']} | {row['what']} | {row['path']} | {row['current_a'] * 1e9:.3f} | "
                     f"{row['capacitance_f'] * 1e15:.1f} | {row['pole_hz'] / 1e3:.1f} | {row['ratio']:.0f} | {verdict} |")
    lines += ["", "## Headroom", "",
              f"Least VDS - VDSAT of each group of saturated devices, with IIN at plus and minus {STATE_PEAK} times the top Io (the largest state current). The plan asks for {HEADROOM_MARGIN * 1e3:.0f} mV of margin.", "",
              "| Corner | Temperature | VDD | IIN (nA) | Group | Slack (mV) | Least device | Margin |", "|---|---|---|---|---|---|---|---|"]
    for row in s.headroom:
        verdict = "met" if row["slack_v"] >= HEADROOM_MARGIN else "under 150 mV"
        lines.append(f"| {row['corner']} | {row['temp_c']:g} C | {row['vdd']:g} V | {row['iin'] * 1e9:+.2f} | {row['group']} | "
                     f"{row['slack_v'] * 1e3:.0f} | {row.get('worst', '').upper()} | {verdict} |")
    lines += mismatch_report(s)
    lines += ["", "## Input node voltage", "",
              "The core's inputs IU and IL are cascoded NMOS diodes; the splitter's copies see this voltage.", "",
              "| Corner | Voltage |", "|---|---|"]
    lines += [f"| {corner} | {voltage:.3f} V |" for corner, voltage in s.input_voltage.items()]
    lines += ["", "## Reference node voltage", "",
              "IO and IQ are NMOS diodes; the trim DACs' outputs see these voltages.", "",
              "| Corner | IO | IQ |", "|---|---|---|"]
    lines += [f"| {corner} | {values['io']:.3f} V | {values['iq']:.3f} V |" for corner, values in s.reference_voltage.items()]
    lines += ["", "## Devices", "", "| Device | W/L (um) | Fingers |", "|---|---|---|"]
    for name in ("translinear", "cascode", "feed", "sink", "sink2", "sink_cascode", "sink_cascode2", "input_sink",
                 "g2_diode", "g2_cascode", "g2_sink", "iq_sink", "iq_mirror", "result", "result_cascode", "mirror_p", "clamp", "clamp_diode", "replica",
                 "rail_diode", "rail_feed", "cascode_diode"):
        device = getattr(s, name)
        lines.append(f"| {name.replace('_', ' ')} | {device.w:g}/{device.l:g} | {device.fingers} |")
    return "\n".join(lines) + "\n"


MISMATCH_SHOWN = 16
SIGNAL_MIRRORS = (("result mirror, bottom pair", "result", ("xu.xr1d", "xu.xr1o", "xu.xr2d", "xu.xr2o"), ("r1", "rb1", "r2", "rb2")),
                  ("input mirror", "input_sink", ("xiub", "xilb", "xu.xas2"), ("iu", "iub")))


def mismatch_report(s):
    total_io = sum(row["count"] * row["io_part"] ** 2 for row in s.mismatch) or 1.0
    total_iq = sum(row["count"] * row["iq_part"] ** 2 for row in s.mismatch) or 1.0
    lines = ["", "## Mismatch", "",
             f"Each device's threshold was moved by {mismatch.VT_STEP * 1e3:g} mV in one .ac run (tt, 27 C, the core fed by the splitter's schematic), "
             "and the trim's own slopes (f0 and the BP peak over Io and IQ) give the shift of the trimmed Io and IQ that undoes it. "
             "Times Pelgrom's sigma of the threshold, A_VT/sqrt(W*L) with A_VT of 5.86 mV*um (pfet_01v8) and 3.36 mV*um (nfet_01v8), "
             "that is the device's part of the spread. A device of a half counts twice. The root sum gives the predicted sigma of "
             f"ln(io_ratio), {s.sigma_io_ln:.4f} against {SIGMA_IO_BUDGET}, and of ln(iq_ratio), {s.sigma_iq_ln:.4f} against {SIGMA_IQ_BUDGET}. "
             f"The {MISMATCH_SHOWN} largest parts are listed.", "",
             "| Device | W/L (um) | sigma VT (mV) | d ln f0 / dVT (1/mV) | d ln peak / dVT (1/mV) | Io part | IQ part | Share of Io, IQ variance |",
             "|---|---|---|---|---|---|---|---|"]
    largest = sorted(s.mismatch, key=lambda row: -max(row["count"] * row["io_part"] ** 2 / total_io,
                                                     row["count"] * row["iq_part"] ** 2 / total_iq))
    for row in largest[:MISMATCH_SHOWN]:
        lines.append(f"| {row['instance'].upper()} | {row['w']:g}/{row['l']:g} | {row['sigma_vt_mv']:.2f} | "
                     f"{row['f0_per_mv']:+.4f} | {row['peak_per_mv']:+.4f} | {row['io_part']:.4f} | {row['iq_part']:.4f} | "
                     f"{100 * row['count'] * row['io_part'] ** 2 / total_io:.0f} %, {100 * row['count'] * row['iq_part'] ** 2 / total_iq:.0f} % |")
    lines += ["", "The mirrors in the signal path trade their matching against the poles of their nodes:", "",
              "| Mirror | W/L (um) | sigma(dI/I) of a device | Nodes | Least pole / w0 |", "|---|---|---|---|---|"]
    poles = {row["node"]: row["ratio"] for row in s.poles}
    for label, name, instances, nodes in SIGNAL_MIRRORS:
        device = getattr(s, name)
        rows = [row for row in s.mismatch if row["instance"] in instances]
        sigma = max(row["sigma_vt_mv"] for row in rows) * 1e-3 / (s.n_state * s.ut) if rows else float("nan")
        least = min(poles[node] for node in nodes if node in poles) if any(node in poles for node in nodes) else float("nan")
        lines.append(f"| {label} | {device.w:g}/{device.l:g} | {100 * sigma:.2f} % | {', '.join(nodes)} | {least:.0f} |")
    return lines
