import math
from pathlib import Path

import numpy as np
import pytest

from kabis import mismatch

HALF = """.subckt core_x_half VDD VSS G1
XA2 ya G1 sa sa sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=16 mult=16
XR1D rb1 rb1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=2.0 m=2 mult=2
.ends
"""
TOP = """.subckt core_x VDD VSS
XIOB iob iob VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16.0 m=2 mult=2
XU VDD VSS g1u core_x_half
XL VDD VSS g1l core_x_half
.ends
"""


# DEVICES
def test_devices_of_reads_total_width():
    assert mismatch.devices_of(HALF) == [("xa2", "pfet", 80.0, 0.5), ("xr1d", "nfet", 3.36, 2.0)]


def test_devices_of_fails_without_devices():
    with pytest.raises(mismatch.MismatchError, match="no sky130 MOS"):
        mismatch.devices_of("R1 a b 1k\n")


def test_sigma_vt_against_hand_value():
    # 3.36 mV*um over sqrt(4 um * 16 um) = 0.42 mV; 5.86 over sqrt(40) = 0.927 mV
    assert mismatch.sigma_vt_v("nfet", 4.0, 16.0) == pytest.approx(0.42e-3, rel=1e-9)
    assert mismatch.sigma_vt_v("pfet", 80.0, 0.5) == pytest.approx(5.86e-3 / math.sqrt(40.0), rel=1e-9)


@pytest.mark.parametrize("size", [(0.0, 1.0), (1.0, -1.0)])
def test_sigma_vt_fails_on_a_bad_size(size):
    with pytest.raises(mismatch.MismatchError, match="positive"):
        mismatch.sigma_vt_v("nfet", *size)


# HALVES
def test_split_halves_moves_only_the_upper_instance():
    netlist, half, top = mismatch.split_halves(HALF + TOP, "core_x")
    assert ".subckt core_x_upper VDD VSS G1" in netlist and ".subckt core_x_half VDD VSS G1" in netlist
    assert "XU VDD VSS g1u core_x_upper" in netlist and "XL VDD VSS g1l core_x_half" in netlist
    assert [name for name, *_ in half] == ["xa2", "xr1d"]
    assert [name for name, *_ in top] == ["xiob"]


def test_split_halves_fails_without_the_half():
    with pytest.raises(mismatch.MismatchError, match="no subcircuits"):
        mismatch.split_halves(TOP, "core_x")


def test_split_halves_fails_without_one_upper_instance():
    with pytest.raises(mismatch.MismatchError, match="0 instances XU"):
        mismatch.split_halves(HALF + TOP.replace("XU VDD", "XQ VDD"), "core_x")


# RESULTS OF THE RUN
def test_read_sensitivity(tmp_path):
    path = tmp_path / "sensitivity.txt"
    path.write_text("\nnominal 1933.2 7.14\nxu.xa2 1935.0 7.20\n")
    assert mismatch.read_sensitivity(path, ["nominal", "xu.xa2"]) == {"nominal": (1933.2, 7.14), "xu.xa2": (1935.0, 7.2)}


@pytest.mark.parametrize("text, message", [
    ("nominal 1933.2\n", "2 fields"),
    ("nominal 1933.2 seven\n", "not a number"),
    ("nominal 0 7.1\n", "positive"),
    ("nominal 1933.2 7.1\n", "no result for xu.xa2"),
])
def test_read_sensitivity_fails_on_garbled_results(tmp_path, text, message):
    path = tmp_path / "sensitivity.txt"
    path.write_text(text)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.read_sensitivity(path, ["nominal", "xu.xa2"])


# TRIM
def test_trim_shifts_against_hand_values():
    # f0 goes as Io, the peak as Io/IQ. A move that raises f0 by 1 % and leaves the peak is undone by
    # 1 % less Io and then 1 % less IQ, so that Io/IQ is back.
    shifts = mismatch.trim_shifts([0.01, 0.0], [[1.0, 0.0], [1.0, -1.0]])
    assert shifts == pytest.approx([-0.01, -0.01], abs=1e-12)
    # a pure gain error of the BP output is undone by IQ alone
    shifts = mismatch.trim_shifts([0.0, 0.02], [[1.0, 0.0], [1.0, -1.0]])
    assert shifts == pytest.approx([0.0, 0.02], abs=1e-12)


@pytest.mark.parametrize("reference", [[[1.0, 2.0], [0.5, 1.0]], [[1.0, np.nan], [1.0, -1.0]], [[1.0, 0.0]]])
def test_trim_shifts_fail_on_a_bad_reference(reference):
    with pytest.raises(mismatch.MismatchError):
        mismatch.trim_shifts([0.01, 0.0], reference)


# BUDGET
def test_budget_is_the_root_sum_with_counts():
    rows = [dict(count=2, io_part=0.03, iq_part=0.01), dict(count=1, io_part=0.04, iq_part=0.05)]
    io, iq = mismatch.budget(rows)
    assert io == pytest.approx(math.sqrt(2 * 0.03 ** 2 + 0.04 ** 2))
    assert iq == pytest.approx(math.sqrt(2 * 0.01 ** 2 + 0.05 ** 2))
    assert mismatch.budget(list(reversed(rows))) == pytest.approx((io, iq))


def test_budget_fails_without_devices():
    with pytest.raises(mismatch.MismatchError, match="no devices"):
        mismatch.budget([])


# DECK
def test_sensitivity_deck_starts_the_state_nodes_at_rest():
    moves = [("nominal", "", ""), ("xu.xa2", "alter a = 1", "alter a = 0")]
    deck = mismatch.sensitivity_deck("t", "lib", "", "core_x", "", (200.0, 20e3), moves, 0.81)
    assert ".nodeset v(xdut.g1u)=0.81 v(xdut.g2u)=0.81 v(xdut.g1l)=0.81 v(xdut.g2l)=0.81\n.ac dec 100 200 20000" in deck
    assert ".nodeset" not in mismatch.sensitivity_deck("t", "lib", "", "core_x", "", (200.0, 20e3), moves)


# MOVES RUN AGAIN ALONE
MOVES = [("nominal", "", ""), ("xu.xa2", "alter a = 1", "alter a = 0"), ("xu.xb1", "alter b = 1", "alter b = 0")]


def fake_moves(monkeypatch, shared, alone=None, fail=True):
    calls = []

    def run(deck, folder, name):
        calls.append(Path(folder).name)
        Path(folder).mkdir(parents=True, exist_ok=True)
        text = shared if len(calls) == 1 else alone[Path(folder).name]
        (Path(folder) / "sensitivity.txt").write_text(text)
        if len(calls) == 1 and fail:
            raise mismatch.spice.SimulationError("sensitivity.sp: Error: measure f0_found out of interval")
        return ""
    monkeypatch.setattr(mismatch.spice, "run", run)
    return calls


def test_a_move_that_failed_in_the_shared_run_is_run_alone(monkeypatch, tmp_path):
    shared = "\nnominal 972.3 15.52\nxu.xa2  52736.5\nxu.xb1 972.1 15.37\n"
    calls = fake_moves(monkeypatch, shared, {"alone_xu.xa2": "\nxu.xa2 972.5 15.68\n"})
    rows = mismatch.run_moves(lambda moves, fallback=False: str(moves), MOVES, tmp_path)
    assert rows == {"nominal": (972.3, 15.52), "xu.xa2": (972.5, 15.68), "xu.xb1": (972.1, 15.37)}
    assert calls[1:] == ["alone_xu.xa2"]


def test_a_move_that_fails_alone_too_fails_the_table(monkeypatch, tmp_path):
    shared = "\nnominal 972.3 15.52\nxu.xa2  52736.5\nxu.xb1 972.1 15.37\n"
    fake_moves(monkeypatch, shared, {"alone_xu.xa2": "\nxu.xa2  4.9\n"})
    with pytest.raises(mismatch.MismatchError, match="line 2: 2 fields"):
        mismatch.run_moves(lambda moves, fallback=False: str(moves), MOVES, tmp_path)


def test_more_failed_moves_than_the_limit_fail(monkeypatch, tmp_path):
    moves = [("nominal", "", "")] + [(f"x{index}", "", "") for index in range(mismatch.RERUN_LIMIT + 1)]
    fake_moves(monkeypatch, "\nnominal 972.3 15.52\n")
    with pytest.raises(mismatch.MismatchError, match=f"{mismatch.RERUN_LIMIT + 1} of {mismatch.RERUN_LIMIT + 2} moves"):
        mismatch.run_moves(lambda chosen: str(chosen), moves, tmp_path)


def test_a_clean_shared_run_reads_every_move_once(monkeypatch, tmp_path):
    calls = fake_moves(monkeypatch, "\nnominal 972.3 15.52\nxu.xa2 972.5 15.68\nxu.xb1 972.1 15.37\n", fail=False)
    assert len(mismatch.run_moves(lambda moves: str(moves), MOVES, tmp_path)) == 3 and len(calls) == 1


def test_a_shared_run_without_its_file_fails(monkeypatch, tmp_path):
    def run(deck, folder, name):
        raise mismatch.spice.SimulationError("ngspice is not on PATH")
    monkeypatch.setattr(mismatch.spice, "run", run)
    with pytest.raises(mismatch.spice.SimulationError, match="not on PATH"):
        mismatch.run_moves(lambda moves: str(moves), MOVES, tmp_path)


def test_every_move_runs_on_a_fresh_plot():
    deck = mismatch.sensitivity_deck("t", "lib", "", "core_x", "", (200.0, 20e3), MOVES, 0.81)
    assert deck.count("destroy all\nrun\n") == len(MOVES)
    assert "optran 1 1 1 0 2n 0" in deck
    assert "optran" not in mismatch.sensitivity_deck("t", "lib", "", "core_x", "", (200.0, 20e3), MOVES, 0.81, fallback=True)


@pytest.mark.parametrize("alone, ok", [("972.5 15.68", True), ("1075.0 15.52", False), ("879.0 15.52", False),
                                       ("972.3 17.2", False), ("972.3 14.0", False), ("1070.0 17.1", True)])
def test_a_move_run_alone_must_lie_near_the_nominal(monkeypatch, tmp_path, alone, ok):
    # ALONE_LIMIT is 0.1 in ln: 1075 and 879 against 972.3, 17.2 and 14.0 against 15.52 lie just past it
    shared = "\nnominal 972.3 15.52\nxu.xa2  52736.5\nxu.xb1 972.1 15.37\n"
    fake_moves(monkeypatch, shared, {"alone_xu.xa2": f"\nxu.xa2 {alone}\n"})
    if ok:
        assert mismatch.run_moves(lambda moves, fallback=False: str(moves), MOVES, tmp_path)["xu.xa2"][0] > 0
    else:
        with pytest.raises(mismatch.MismatchError, match="another state"):
            mismatch.run_moves(lambda moves, fallback=False: str(moves), MOVES, tmp_path)


def test_a_failed_nominal_run_fails_the_table(monkeypatch, tmp_path):
    fake_moves(monkeypatch, "\nnominal  4.9\nxu.xa2 972.5 15.68\nxu.xb1 972.1 15.37\n")
    with pytest.raises(mismatch.MismatchError, match="nominal run"):
        mismatch.run_moves(lambda moves, fallback=False: str(moves), MOVES, tmp_path)


def test_a_stale_file_of_an_earlier_run_is_not_read(monkeypatch, tmp_path):
    (tmp_path / "sensitivity.txt").write_text("\nnominal 972.3 15.52\nxu.xa2 972.5 15.68\nxu.xb1 972.1 15.37\n")

    def run(deck, folder, name):
        raise mismatch.spice.SimulationError("sensitivity.sp: Error on line 3")
    monkeypatch.setattr(mismatch.spice, "run", run)
    with pytest.raises(mismatch.spice.SimulationError, match="line 3"):
        mismatch.run_moves(lambda moves: str(moves), MOVES, tmp_path)


def test_a_move_that_fails_alone_is_run_with_the_opposite_step(monkeypatch, tmp_path):
    moves = [("nominal", "", ""), ("xu.xr1c", "alter @m.xdut.xu.xr1c.msky130_fd_pr__nfet_01v8[delvto] = 0.001", "alter x = 0")]
    runs = []

    def run(deck, folder, name):
        runs.append((Path(folder).name, deck))
        Path(folder).mkdir(parents=True, exist_ok=True)
        if len(runs) == 1:
            (Path(folder) / "sensitivity.txt").write_text("\nnominal 972.0 15.5\nxu.xr1c  \n")
            raise mismatch.spice.SimulationError("Error: measure f0_found out of interval")
        if Path(folder).name == "alone_xu.xr1c":
            raise mismatch.spice.SimulationError("Error: The operating point could not be simulated successfully.")
        (Path(folder) / "sensitivity.txt").write_text("\nxu.xr1c 972.5 15.6\n")
        return ""
    monkeypatch.setattr(mismatch.spice, "run", run)
    rows = mismatch.run_moves(lambda chosen, fallback=False: repr(chosen), moves, tmp_path, mismatch.opposite_move)
    assert rows["xu.xr1c"] == pytest.approx((972.0 ** 2 / 972.5, 15.5 ** 2 / 15.6))
    assert runs[-1][0] == "alone_xu.xr1c_opposite" and "[delvto] = -0.001" in runs[-1][1]


def test_only_threshold_moves_have_an_opposite():
    move = ("xu.xa2", "alter @m.xdut.xu.xa2.msky130_fd_pr__pfet_01v8[delvto] = 0.001", "alter @m.xdut.xu.xa2.msky130_fd_pr__pfet_01v8[delvto] = 0")
    assert mismatch.opposite_move(move)[1].endswith("[delvto] = -0.001")
    assert mismatch.opposite_move(move)[2] == move[2]
    assert mismatch.opposite_move(("io", "alter iio dc = 1.01e-09", "alter iio dc = 1e-09")) is None
