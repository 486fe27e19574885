import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from . import rules

GDS_HEADER = b"\x00\x06\x00\x02"
TERMINALS = {"gate": "G", "source": "S", "drain": "D"}

# LAYERS
# The kit's numbers above met3, which kabis does not draw; a dummy may still be tied up there.
UPPER = {"via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20)}
STACK = ["li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]


class Unreadable(Exception):
    """A file the check cannot read as a layout with one top cell and transistors in it."""


@dataclasses.dataclass
class Transistor:
    """One gate: poly over diffusion. Boxes in database units; nets: {terminal: net key}."""

    kind: str
    gate: db.Box
    diffusion: db.Box
    nets: dict

    @property
    def dummy(self):
        return len(set(self.nets.values())) == 1


@dataclasses.dataclass
class Row:
    """Transistors sharing a y band inside one ring hole, or outside every ring; left to right."""

    transistors: list
    hole: db.Region = None

    @property
    def box(self):
        box = db.Box()
        for transistor in self.transistors:
            box += transistor.diffusion
        return box


@dataclasses.dataclass
class Result:
    path: Path
    rows: list
    transistors: int
    faults: list


# READING
def read(path):
    """The layout and its one top cell; raises Unreadable for anything else."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise Unreadable(f"cannot open: {error.strerror}") from None
    if head != GDS_HEADER:
        raise Unreadable("not a GDS stream: it does not start with a HEADER record")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"cannot read: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if not tops:
        raise Unreadable("no top cell")
    if len(tops) > 1:
        raise Unreadable(f"{len(tops)} top cells ({', '.join(cell.name for cell in tops)}); the check reads one")
    return layout, tops[0]


def drawn(layout, top, name):
    numbers = rules.LAYERS.get(name) or UPPER[name]
    index = layout.find_layer(*numbers)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# TRANSISTORS
def holding(polygons, point):
    """The box of the polygon that holds point, else of the first whose box holds it.

    The extractor puts a transistor at the centre of its gate's box, which a bent gate may not hold.
    """
    for polygon in polygons:
        if polygon.inside(point):
            return polygon.bbox()
    return next((polygon.bbox() for polygon in polygons if polygon.bbox().contains(point)), None)


def transistors(layout, top):
    """Every gate of the flattened top cell with the nets of its gate, source and drain."""
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, numbers in (rules.LAYERS | UPPER).items():
        layers[name] = l2n.make_layer(layout.layer(*numbers), name)

    # Devices
    well, diffusion, poly = layers["nwell"], layers["diff"], layers["poly"]
    kinds = {"pfet": diffusion & well, "nfet": diffusion - well}
    sources = {}
    for kind, active in kinds.items():
        gates = active & poly
        sources[kind] = active - poly
        l2n.register(gates, f"{kind}_gate")
        l2n.register(sources[kind], f"{kind}_terminals")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": sources[kind], "G": gates, "P": poly})

    # Connectivity
    for name in ["poly", "licon", "tap"] + STACK:
        l2n.connect(layers[name])
    for terminals in sources.values():
        l2n.connect(terminals)
        l2n.connect(terminals, layers["licon"])
    l2n.connect(layers["poly"], layers["licon"])
    l2n.connect(layers["tap"], layers["licon"])
    l2n.connect(layers["licon"], layers["li"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()

    # Gates and their diffusion
    dbu = layout.dbu
    gates = list((drawn(layout, top, "diff") & drawn(layout, top, "poly")).merged().each())
    actives = list(drawn(layout, top, "diff").merged().each())
    circuit = l2n.netlist().circuit_by_name(top.name)
    found = []
    for device in circuit.each_device() if circuit else []:
        centre = device.trans.disp
        point = db.Point(round(centre.x / dbu), round(centre.y / dbu))
        gate, active = holding(gates, point), holding(actives, point)
        if gate is None or active is None:
            raise Unreadable(f"the transistor at x {centre.x:.3f} um, y {centre.y:.3f} um lies on no gate")
        device_class = device.device_class()
        nets = {}
        for terminal, letter in TERMINALS.items():
            net = device.net_for_terminal(device_class.terminal_id(letter))
            nets[terminal] = net.cluster_id if net else (device.id(), terminal)
        found.append(Transistor(device_class.name, gate, active, nets))
    return found


# RINGS
def p_taps(layout, top):
    """Merged p+ substrate tap: tap under psdm and outside any n-well."""
    return ((drawn(layout, top, "tap") & drawn(layout, top, "psdm")) - drawn(layout, top, "nwell")).merged()


def holes(taps):
    """The hole of every closed p+ tap ring, smallest first, each as a db.Region."""
    found = []
    for polygon in taps.each():
        for number in range(polygon.holes()):
            found.append(db.Region(db.Polygon(list(polygon.each_point_hole(number)))))
    return sorted(found, key=lambda hole: hole.area())


def band_width(polygon):
    """The width of a ring's tap, from the edges nearest its outer left and bottom edges."""
    box = polygon.bbox()
    steps = []
    for edge in polygon.each_edge():
        if edge.dx() == 0 and edge.p1.x > box.left:
            steps.append(edge.p1.x - box.left)
        if edge.dy() == 0 and edge.p1.y > box.bottom:
            steps.append(edge.p1.y - box.bottom)
    return min(steps)


def gaps(row, taps):
    """Gaps, as boxes, in the smallest piece of tap whose outline holds the row; None when no piece does."""
    around = [polygon for polygon in taps.each() if row.box.inside(polygon.bbox())]
    if not around:
        return None
    piece = min(around, key=lambda polygon: polygon.bbox().area())
    outline = piece.bbox()
    width = band_width(piece)
    frame = db.Region(outline) - db.Region(outline.enlarged(-width, -width))
    return [polygon.bbox() for polygon in (frame - db.Region(piece)).merged().each()]


# ROWS
def rows(found, ring_holes):
    """Transistors grouped by the smallest ring hole that holds them, then by overlapping y bands; bottom row first."""
    groups = {}
    for transistor in found:
        inside = None
        for number, hole in enumerate(ring_holes):
            if (db.Region(transistor.diffusion) - hole).is_empty():
                inside = number
                break
        groups.setdefault(inside, []).append(transistor)

    grouped = []
    for inside, members in groups.items():
        members.sort(key=lambda transistor: transistor.diffusion.bottom)
        bands = []
        for transistor in members:
            if bands and transistor.diffusion.bottom < max(one.diffusion.top for one in bands[-1]):
                bands[-1].append(transistor)
            else:
                bands.append([transistor])
        hole = ring_holes[inside] if inside is not None else None
        for band in bands:
            band.sort(key=lambda transistor: transistor.gate.center().x)
            grouped.append(Row(band, hole))
    return sorted(grouped, key=lambda row: (row.box.bottom, row.box.left))


# CHECKS
def span(box, dbu):
    return f"x {box.left * dbu:.3f} to {box.right * dbu:.3f} um, y {box.bottom * dbu:.3f} to {box.top * dbu:.3f} um"


def ring_faults(found_rows, taps, ring_holes, dbu):
    """A row's own ring is the innermost closed one around it: a ring that also holds other rings is not its own."""
    faults = []
    for number, row in enumerate(found_rows, 1):
        name = f"row {number} of {len(found_rows)} ({span(row.box, dbu)})"
        if row.hole is not None:
            inner = [hole for hole in ring_holes if hole is not row.hole and (hole - row.hole).is_empty()]
            if inner:
                faults.append(f"guard ring missing around {name}: the closed p+ tap ring around it "
                              f"({span(row.hole.bbox(), dbu)}) also holds {plural(len(inner), 'other ring')}")
            continue
        openings = gaps(row, taps)
        if openings is None:
            faults.append(f"guard ring missing around {name}: no closed p+ tap ring holds it")
        elif openings:
            where = "; ".join(span(box, dbu) for box in openings)
            faults.append(f"guard ring open around {name}: gap at {where}")
        else:
            faults.append(f"guard ring open around {name}: its p+ tap does not close")
    return faults


def dummy_faults(found_rows, dbu):
    faults = []
    for number, row in enumerate(found_rows, 1):
        ends = {"left": row.transistors[0], "right": row.transistors[-1]}
        for end, transistor in ends.items():
            if transistor.dummy:
                continue
            nets = len(set(transistor.nets.values()))
            centre = transistor.gate.center()
            faults.append(f"dummy missing at the {end} end of row {number} of {len(found_rows)} ({span(row.box, dbu)}): "
                          f"the {transistor.kind} gate at x {centre.x * dbu:.3f} um, y {centre.y * dbu:.3f} um "
                          f"has gate, source and drain on {nets} nets")
    return faults


def check(path):
    """The rows of one GDS and the faults found in them; raises Unreadable when it can't be checked."""
    layout, top = read(path)
    found = transistors(layout, top)
    if not found:
        raise Unreadable(f"no transistors (poly over diffusion) in {top.name}")
    taps = p_taps(layout, top)
    ring_holes = holes(taps)
    found_rows = rows(found, ring_holes)
    faults = ring_faults(found_rows, taps, ring_holes, layout.dbu) + dummy_faults(found_rows, layout.dbu)
    return Result(Path(path), found_rows, len(found), faults)


# COMMAND
def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def main(argv=None):
    """Exit 0 when every file passes, 1 on a layout fault, and 2 when a file can't be read, so a broken input never reads as a faulty layout."""
    parser = argparse.ArgumentParser(prog="python3 -m kabis.layout.check",
                                     description="Check that every device row lies in its own closed p+ tap ring and ends in a dummy at each side")
    parser.add_argument("gds", nargs="+", help="GDS files, each with one top cell")
    args = parser.parse_args(argv)

    results, faults, unreadable = [], [], []
    for path in args.gds:
        try:
            result = check(path)
        except Unreadable as error:
            unreadable.append(f"{path}: not checked: {error}")
            continue
        results.append(result)
        faults.extend(f"{path}: {fault}" for fault in result.faults)

    for line in faults + unreadable:
        print(line)
    if unreadable:
        checked = f"; {plural(len(faults), 'fault')} in the others" if results else ""
        print(f"layout check could not run: {len(unreadable)} of {plural(len(args.gds), 'file')} unreadable{checked}")
        return 2
    if faults:
        print(f"layout check failed: {plural(len(faults), 'fault')} in {plural(len(args.gds), 'file')}")
        return 1
    names = str(results[0].path) if len(results) == 1 else plural(len(results), "file")
    row_count = sum(len(result.rows) for result in results)
    transistor_count = sum(result.transistors for result in results)
    print(f"layout check passed: {names}: {row_count} rows, {transistor_count} transistors; "
          f"every row in its own closed p+ tap ring with a dummy at each end")
    return 0


if __name__ == "__main__":
    sys.exit(main())
