import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from kabis.layout import assembly, check, rings, splitter

SIZING = {"cell": "splitter_check", **json.loads((Path(__file__).parent / "cases" / "splitter_sizing.json").read_text())}
ROWS = {"bias": 1, "mirror": 2, "feed": 3, "loop": 4}
RING_LAYERS = ["tap", "psdm", "licon", "li", "mcon", "met1"]
RING_WIDTH = 410


@pytest.fixture(scope="module")
def built():
    return splitter.build_splitter(SIZING)


@pytest.fixture(scope="module")
def clean(built, tmp_path_factory):
    return assembly.write_gds(built.top, tmp_path_factory.mktemp("clean") / "splitter_check.gds")


def fingers(built):
    """Gates of each row, bottom row first, as the generator placed them."""
    return [sum(one.device.fingers for one in built.rows[row].array.placed) for row in ROWS]


def edited(clean, folder, edit):
    layout = db.Layout()
    layout.read(str(clean))
    top = layout.top_cell()
    edit(layout, top)
    return assembly.write_gds(top, folder / "faulty.gds")


def ring_tap(layout, row):
    """The outer edges of a row's ring tap, in nm; ring cells are placed without a move."""
    cell = layout.cell(f"{row}_ring")
    return db.Region(cell.begin_shapes_rec(assembly.layer(layout, "tap"))).bbox()


def cleared(layout, top, box, names):
    top.flatten(-1, True)
    for name in names:
        shapes = top.shapes(assembly.layer(layout, name))
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)


def gap_in(row, side, length, names=RING_LAYERS):
    """An edit that clears a gap of length nm across the middle of one side of a row's ring."""
    def edit(layout, top):
        outer = ring_tap(layout, row)
        middle = outer.center()
        half = length // 2
        boxes = {
            "bottom": db.Box(middle.x - half, outer.bottom, middle.x - half + length, outer.bottom + RING_WIDTH),
            "top": db.Box(middle.x - half, outer.top - RING_WIDTH, middle.x - half + length, outer.top),
            "left": db.Box(outer.left, middle.y - half, outer.left + RING_WIDTH, middle.y - half + length),
            "right": db.Box(outer.right - RING_WIDTH, middle.y - half, outer.right, middle.y - half + length),
        }
        edit.box = boxes[side]
        cleared(layout, top, boxes[side], names)
    return edit


def without_ring(row):
    def edit(layout, top):
        ring = layout.cell(f"{row}_ring")
        for instance in [one for one in top.each_inst() if one.cell_index == ring.cell_index()]:
            instance.delete()
    return edit


def without_dummies(row, *ends):
    def edit(layout, top):
        array = layout.cell(f"{row}_array")
        dummies = sorted((one for one in array.each_inst() if one.cell.name.endswith("_dummy")), key=lambda one: one.trans.disp.x)
        for end in ends:
            dummies[0 if end == "left" else -1].delete()
    return edit


def faults(path):
    return check.check(path).faults


# CLEAN
def test_clean_splitter_passes(built, clean, capsys):
    assert check.main([str(clean)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith(f"layout check passed: {clean}: 4 rows, {sum(fingers(built))} transistors")


def test_clean_rows(built, clean):
    result = check.check(clean)
    assert [len(row.transistors) for row in result.rows] == fingers(built)
    assert all(row.hole is not None for row in result.rows)
    for row in result.rows:
        assert row.transistors[0].dummy and row.transistors[-1].dummy
        assert not all(transistor.dummy for transistor in row.transistors)


def test_command_runs(clean):
    done = subprocess.run([sys.executable, "-m", "kabis.layout.check", str(clean)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.startswith("layout check passed")


# GUARD RINGS
@pytest.mark.parametrize("row, side, length", [
    ("mirror", "bottom", 3000),
    ("loop", "left", 3000),
    ("feed", "right", 2000),
    ("bias", "top", 5),
])
def test_cut_ring_fails(clean, tmp_path, row, side, length):
    edit = gap_in(row, side, length)
    found = faults(edited(clean, tmp_path, edit))
    assert len(found) == 1, found
    assert found[0].startswith(f"guard ring open around row {ROWS[row]} of 4")
    box = edit.box
    assert f"gap at x {box.left / 1000:.3f} to {box.right / 1000:.3f} um, y {box.bottom / 1000:.3f} to {box.top / 1000:.3f} um" in found[0]


def test_ring_without_implant_fails(clean, tmp_path):
    found = faults(edited(clean, tmp_path, gap_in("feed", "top", 1000, ["psdm"])))
    assert len(found) == 1 and found[0].startswith("guard ring open around row 3 of 4"), found


def test_n_plus_ring_fails(clean, tmp_path):
    def edit(layout, top):
        psdm, nsdm = assembly.layer(layout, "psdm"), assembly.layer(layout, "nsdm")
        for strip in ("bias_ring_along", "bias_ring_across"):
            shapes = layout.cell(strip).shapes(psdm)
            layout.cell(strip).shapes(nsdm).insert(shapes)
            shapes.clear()

    found = faults(edited(clean, tmp_path, edit))
    assert len(found) == 1 and found[0].startswith("guard ring missing around row 1 of 4"), found


@pytest.mark.parametrize("row", ["mirror", "loop"])
def test_removed_ring_fails(clean, tmp_path, row):
    found = faults(edited(clean, tmp_path, without_ring(row)))
    assert len(found) == 1, found
    assert found[0].startswith(f"guard ring missing around row {ROWS[row]} of 4")


def with_outer_ring(layout, top):
    box = top.dbbox().enlarged(3, 3)
    box = db.DBox(round(box.left, 1), round(box.bottom, 1), round(box.right, 1), round(box.top, 1))
    ring = rings.guard_ring(box, name="outer_ring", layout=layout)
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))


def test_outer_ring_passes(clean, tmp_path):
    assert faults(edited(clean, tmp_path, with_outer_ring)) == []


def test_outer_ring_does_not_stand_for_a_removed_one(clean, tmp_path):
    def edit(layout, top):
        without_ring("mirror")(layout, top)
        with_outer_ring(layout, top)

    found = faults(edited(clean, tmp_path, edit))
    assert len(found) == 1, found
    assert found[0].startswith("guard ring missing around row 2 of 4")
    assert found[0].endswith("also holds 3 other rings")


# DUMMIES
@pytest.mark.parametrize("row, end", [("bias", "left"), ("bias", "right"), ("loop", "left"), ("mirror", "right"), ("feed", "left")])
def test_deleted_dummy_fails(clean, tmp_path, row, end):
    found = faults(edited(clean, tmp_path, without_dummies(row, end)))
    assert len(found) == 1, found
    assert found[0].startswith(f"dummy missing at the {end} end of row {ROWS[row]} of 4")


def test_both_dummies_deleted(clean, tmp_path, capsys):
    path = edited(clean, tmp_path, without_dummies("mirror", "left", "right"))
    assert check.main([str(clean), str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" (")[0] for line in lines[:-1]] == [
        f"{path}: dummy missing at the left end of row 2 of 4",
        f"{path}: dummy missing at the right end of row 2 of 4",
    ]
    assert lines[-1] == "layout check failed: 2 faults in 2 files"


def test_half_tied_dummy_fails(clean, tmp_path):
    def edit(layout, top):
        array = layout.cell("mirror_array")
        dummy = next(one.cell for one in array.each_inst() if one.cell.name.endswith("_dummy"))
        metal = dummy.shapes(assembly.layer(layout, "met1"))
        right = max(shape.box.right for shape in metal.each())
        source, drain, gate = sorted((shape.box for shape in metal.each() if shape.box.left == 0 and shape.box.right == right), key=lambda box: box.bottom)
        tie = next(shape for shape in metal.each() if shape.box.bottom == source.bottom and shape.box.top == gate.top)
        tie.box = db.Box(tie.box.left, drain.bottom, tie.box.right, tie.box.top)

    found = faults(edited(clean, tmp_path, edit))
    assert [fault.split(" (")[0] for fault in found] == [
        "dummy missing at the left end of row 2 of 4",
        "dummy missing at the right end of row 2 of 4",
    ]
    assert all(fault.endswith("has gate, source and drain on 2 nets") for fault in found)


# FILES THAT CAN'T BE CHECKED
def test_no_transistors(clean, tmp_path):
    path = edited(clean, tmp_path, lambda layout, top: cleared(layout, top, top.bbox(), ["poly"]))
    with pytest.raises(check.Unreadable, match="no transistors"):
        check.check(path)


def test_no_top_cell(tmp_path):
    path = tmp_path / "empty_layout.gds"
    assembly.new_layout().write(str(path))
    with pytest.raises(check.Unreadable, match="no top cell"):
        check.check(path)


def test_two_top_cells(clean, tmp_path):
    layout = db.Layout()
    layout.read(str(clean))
    assembly.add_box(layout.create_cell("stray"), "met1", 0, 0, 500, 500)
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    with pytest.raises(check.Unreadable, match="2 top cells"):
        check.check(path)


@pytest.mark.parametrize("content, says", [
    (b"", "not a GDS stream"),
    (b"GDS\n", "not a GDS stream"),
    (bytes(range(256)) * 4, "not a GDS stream"),
    (b"\x00\x06\x00\x02\x00\x03\x00\x01\x07", "cannot read"),
])
def test_garbled_files_fail(tmp_path, capsys, content, says):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(check.Unreadable, match=says):
        check.check(path)
    assert check.main([str(path)]) == 2
    assert capsys.readouterr().out.splitlines()[-1] == "layout check could not run: 1 of 1 file unreadable"


def test_truncated_gds_fails(clean, tmp_path):
    path = tmp_path / "truncated.gds"
    path.write_bytes(clean.read_bytes()[: clean.stat().st_size // 2])
    with pytest.raises(check.Unreadable, match="cannot read"):
        check.check(path)


def test_missing_file_fails(tmp_path):
    assert check.main([str(tmp_path / "none.gds")]) == 2
