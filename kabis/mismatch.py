import math
import re
from pathlib import Path

import numpy as np

from . import spice

# KIT MISMATCH, mV*um
AVT_MV_UM = {"pfet": 5.86, "nfet": 3.36}

VT_STEP = 1e-3               # V, the delvto given to one device at a time
REFERENCE_STEP = 0.01        # relative step of IO and IQ for the trim's own slopes
RERUN_LIMIT = 10             # moves that may be run again alone after the shared run failed them
ALONE_LIMIT = 0.1            # largest |ln| change of f0 or peak that a move run alone may give
DEVICE_LINE = re.compile(r"^(X\w+) (?:\S+ ){4}sky130_fd_pr__(pfet|nfet)_01v8 w=(\S+) l=(\S+) m=(\d+)", re.M)


class MismatchError(ValueError):
    pass


def devices_of(text):
    """Instance name, kind, total width and length of every MOS line of a netlist fragment."""
    found = []
    for name, kind, width, length, fingers in DEVICE_LINE.findall(text):
        found.append((name.lower(), kind, float(width) * int(fingers), float(length)))
    if not found:
        raise MismatchError("no sky130 MOS lines in the netlist")
    return found


def sigma_vt_v(kind, width_um, length_um):
    """Pelgrom's sigma of the threshold of one device."""
    if width_um <= 0 or length_um <= 0:
        raise MismatchError(f"{kind} {width_um:g}/{length_um:g}: size must be positive")
    return AVT_MV_UM[kind] * 1e-3 / math.sqrt(width_um * length_um)


def split_halves(netlist, cell):
    """The cell's netlist with its half subcircuit written twice, so that the upper half's devices can be
    moved alone; returns the netlist, the upper half's devices and the top cell's devices."""
    half = re.search(rf"^\.subckt {cell}_half .*?^\.ends\n", netlist, re.S | re.M)
    top = re.search(rf"^\.subckt {cell} .*?^\.ends", netlist, re.S | re.M)
    if not half or not top:
        raise MismatchError(f"no subcircuits {cell}_half and {cell} in the netlist")
    text = half.group(0)
    netlist = netlist.replace(text, text.replace(f"{cell}_half", f"{cell}_upper") + text)
    netlist, count = re.subn(rf"^(XU .*) {cell}_half$", rf"\1 {cell}_upper", netlist, flags=re.M)
    if count != 1:
        raise MismatchError(f"{count} instances XU of {cell}_half, expected 1")
    return netlist, devices_of(text), devices_of(top.group(0))


def sensitivity_deck(title, library, netlist, cell, sources, frequencies, moves, state_gate_v=None, fallback=False):
    """One ngspice run: a nominal .ac, then one per move, each printing f0 and the BP peak.

    Each run's operating point starts from the one before, and at f1k with Q = 10 one move then fell back to a
    transient operating point in another state, so the state nodes are started near their voltage at rest.
    """
    blocks = []
    for tag, change, undo in moves:
        blocks.append(f"""{change}
destroy all
run
let lp = i(vlpu) - i(vlpl)
let bp = i(vbpu) - i(vbpl)
let phase = cph(lp)
meas ac f0_found when phase=-1.5707963 cross=1
let peak = vecmax(mag(bp))
echo "{tag} $&f0_found $&peak" >> sensitivity.txt
{undo}
""")
    start, stop = frequencies
    # a zero step turns off the transient fallback, so that a move without an operating point fails alone
    optran = "" if fallback else "optran 1 1 1 0 2n 0\n"
    nodeset = ""
    if state_gate_v is not None:
        nodeset = ".nodeset " + " ".join(f"v(xdut.{node})={state_gate_v:.6g}" for node in ("g1u", "g2u", "g1l", "g2l")) + "\n"
    return f"""{title}
.lib {library} tt
.temp 27
{netlist}
{sources}
Vlpu lpu 0 0.9
Vlpl lpl 0 0.9
Vbpu bpu 0 0.9
Vbpl bpl 0 0.9
xdut vdd 0 iu il io iq lpu lpl bpu bpl {cell}
{nodeset}.ac dec 100 {start:g} {stop:g}
.control
set num_threads=1
option gmin=1e-15 abstol=1e-16
{optran}echo "" > sensitivity.txt
{''.join(blocks)}
.endc
.end
"""


def read_sensitivity(path, tags, partial=False):
    """f0 and peak of each tag; with partial, a garbled line is left out instead of failing the read."""
    rows = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 3:
                raise MismatchError(f"{Path(path).name} line {number}: {len(fields)} fields, expected 3")
            try:
                f0, peak = float(fields[1]), float(fields[2])
            except ValueError:
                raise MismatchError(f"{Path(path).name} line {number}: not a number: {line.strip()!r}") from None
            if not (f0 > 0 and peak > 0 and math.isfinite(f0) and math.isfinite(peak)):
                raise MismatchError(f"{Path(path).name} line {number}: f0 and peak must be positive: {line.strip()!r}")
        except MismatchError:
            if partial:
                continue
            raise
        rows[fields[0]] = (f0, peak)
    if partial:
        return rows
    missing = [tag for tag in tags if tag not in rows]
    if missing:
        raise MismatchError(f"{Path(path).name}: no result for {', '.join(missing[:3])}")
    return rows


def run_moves(deck_of, moves, folder, mirror=None):
    """f0 and peak of every move, from one run; a move whose operating point failed there is run again alone.

    Each run's operating point starts from the last one, and at f1k with Q = 10 two moves of 95 found none
    that way. Alone, a move may fall back to a transient from rest, the way the circuit starts, and its figures
    must then lie near the nominal ones. One of them still found none at +1 mV and converged at -1, +0.5 and
    +2 mV, so a move that fails alone is run once more with the opposite step (mirror), and its figures are
    reflected about the nominal ones in ln.
    """
    tags = [tag for tag, _, _ in moves]
    (folder / "sensitivity.txt").unlink(missing_ok=True)
    try:
        spice.run(deck_of(moves), folder, "sensitivity")
        return read_sensitivity(folder / "sensitivity.txt", tags)
    except (spice.SimulationError, MismatchError):
        if not (folder / "sensitivity.txt").is_file():
            raise
        rows = read_sensitivity(folder / "sensitivity.txt", tags, partial=True)
    failed = [move for move in moves if move[0] not in rows]
    if len(failed) > RERUN_LIMIT:
        raise MismatchError(f"{len(failed)} of {len(moves)} moves found no operating point, more than {RERUN_LIMIT} "
                            f"to run again alone: {', '.join(move[0] for move in failed[:3])}")
    if failed and "nominal" not in rows:
        raise MismatchError("the nominal run found no operating point")
    f0_nominal, peak_nominal = rows.get("nominal", (None, None))
    for move in failed:
        try:
            f0, peak = run_alone(deck_of, move, folder / f"alone_{move[0]}")
        except (spice.SimulationError, MismatchError):
            opposite = mirror(move) if mirror else None
            if opposite is None:
                raise
            f0, peak = run_alone(deck_of, opposite, folder / f"alone_{move[0]}_opposite")
            f0, peak = f0_nominal ** 2 / f0, peak_nominal ** 2 / peak
        if abs(math.log(f0 / f0_nominal)) > ALONE_LIMIT or abs(math.log(peak / peak_nominal)) > ALONE_LIMIT:
            raise MismatchError(f"move {move[0]} run alone gives f0 {f0:g} Hz and peak {peak:g}, against {f0_nominal:g} Hz "
                                f"and {peak_nominal:g} nominal; its operating point is another state")
        rows[move[0]] = (f0, peak)
    return rows


def run_alone(deck_of, move, folder):
    spice.run(deck_of([move], fallback=True), folder, "sensitivity")
    return read_sensitivity(folder / "sensitivity.txt", [move[0]])[move[0]]


def opposite_move(move):
    """The threshold move with the opposite step, or None for a move that is not one."""
    tag, change, undo = move
    step = f"[delvto] = {VT_STEP}"
    return (tag, change.replace(step, f"[delvto] = {-VT_STEP}"), undo) if change.endswith(step) else None


def trim_shifts(slopes, reference):
    """Shift of ln Io and ln IQ that the trim makes to undo a move.

    slopes is (d ln f0, d ln peak) of the move; reference is the 2x2 matrix of d ln f0 and d ln peak over
    d ln Io (first column) and d ln IQ (second column). The trim sets f0 and the peak back, so the shifts
    solve reference @ shifts = -slopes.
    """
    matrix = np.asarray(reference, dtype=float)
    if matrix.shape != (2, 2) or not np.all(np.isfinite(matrix)):
        raise MismatchError("the trim's slopes must be a finite 2x2 matrix")
    if abs(np.linalg.det(matrix)) < 1e-6:
        raise MismatchError("f0 and the peak do not move independently with Io and IQ")
    return np.linalg.solve(matrix, -np.asarray(slopes, dtype=float))


def budget(rows):
    """Sigma of ln(io_ratio) and ln(iq_ratio): the root sum of every row's part."""
    if not rows:
        raise MismatchError("no devices")
    io = math.sqrt(sum(row["count"] * row["io_part"] ** 2 for row in rows))
    iq = math.sqrt(sum(row["count"] * row["iq_part"] ** 2 for row in rows))
    return io, iq


def sensitivity_table(sizing, netlist, folder, splitter=None):
    """Each device's part of the spread of the trimmed Io and IQ, from one .ac per device with its
    threshold moved by VT_STEP, and Pelgrom's sigma of that threshold.

    The lower half mirrors the upper one, so each device of the half is moved once and counted twice.
    splitter is (its netlist, its cell name, I_BIAS); without it the core is fed by ideal branch currents.
    """
    netlist, half, top = split_halves(netlist, sizing.cell)
    devices = [(f"xu.{name}", kind, width, length, 2) for name, kind, width, length in half]
    devices += [(name, kind, width, length, 1) for name, kind, width, length in top]
    sources = f"Vdd vdd 0 1.8\nIio 0 io dc {sizing.io:.6g}\nIiq 0 iq dc {sizing.iq:.6g}\n"
    if splitter:
        splitter_netlist, splitter_cell, bias = splitter
        netlist += "\n" + splitter_netlist
        devices += [(f"xsplit.{name}", kind, width, length, 1) for name, kind, width, length in devices_of(splitter_netlist)]
        sources += f"Ibias 0 ibias dc {bias:.6g}\nIin 0 iin dc 0 ac 1\nxsplit vdd 0 iin ibias iu il {splitter_cell}"
    else:
        bias = 0.25 * sizing.io_top
        sources += f"Iu 0 iu dc {bias:.6g} ac 0.5\nIl 0 il dc {bias:.6g} ac -0.5"
    moves = [("nominal", "", ""),
             ("io", f"alter iio dc = {sizing.io * (1 + REFERENCE_STEP):.6g}", f"alter iio dc = {sizing.io:.6g}"),
             ("iq", f"alter iiq dc = {sizing.iq * (1 + REFERENCE_STEP):.6g}", f"alter iiq dc = {sizing.iq:.6g}")]
    for name, kind, _, _, _ in devices:
        vector = f"@m.xdut.{name}.msky130_fd_pr__{kind}_01v8[delvto]".replace("xdut.xsplit.", "xsplit.")
        moves.append((name, f"alter {vector} = {VT_STEP}", f"alter {vector} = 0"))
    def deck_of(chosen, fallback=False):
        return sensitivity_deck(f"{sizing.cell} threshold sensitivities", spice.model_library(), netlist, sizing.cell,
                                sources, (sizing.f0_hz / 10, sizing.f0_hz * 10), chosen, sizing.state_gate_v or None,
                                fallback)

    results = run_moves(deck_of, moves, Path(folder), opposite_move)

    f0_nominal, peak_nominal = results["nominal"]

    def slopes(tag, step):
        f0, peak = results[tag]
        return math.log(f0 / f0_nominal) / step, math.log(peak / peak_nominal) / step

    step = math.log(1 + REFERENCE_STEP)
    reference = np.column_stack([slopes("io", step), slopes("iq", step)])
    rows = []
    for name, kind, width, length, count in devices:
        per_volt = slopes(name, VT_STEP)
        shift_io, shift_iq = trim_shifts(per_volt, reference)
        sigma = sigma_vt_v(kind, width, length)
        rows.append(dict(instance=name, kind=kind, w=width, l=length, count=count, sigma_vt_mv=sigma * 1e3,
                         f0_per_mv=per_volt[0] * 1e-3, peak_per_mv=per_volt[1] * 1e-3,
                         io_part=abs(shift_io) * sigma, iq_part=abs(shift_iq) * sigma))
    return rows, reference.tolist()
