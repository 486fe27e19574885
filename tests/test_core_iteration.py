import math

import numpy as np
import pytest

from kabis import channels, core, spice
from kabis.sizing import Device

MIM_F = core.state_cap_for(4e-12).farads
GATE_F_PER_UM = 4e-15        # about what the admittance gave at f6k, 300 um translinear devices
DENSITY = 32.3e-12


class Sweep:
    n0 = 1.33
    ut = 0.025865
    current = np.array([1e-12, 1e-6])
    vsg = np.array([0.2, 0.8])

    @staticmethod
    def n_at(current):
        return 1.33


def loop_matrix(g, cap, frequency, q=5.0):
    """Admittance of two class-A loops with integrator transconductance g on nodes of capacitance cap."""
    conductance = np.array([[0, g, 0, 0], [-g, g / q, 0, 0], [0, 0, 0, g], [0, 0, -g, g / q]], dtype=complex)
    return conductance + 1j * 2 * math.pi * frequency * cap * np.eye(4)


def fake_runs(monkeypatch, capacitance_of, slow=0.0):
    """Sweeps and admittance runs replaced by a node C that follows the translinear width; slow lowers the
    natural frequency of the loop below that of the node C, as the coupling between the halves does."""
    calls = []
    monkeypatch.setattr(core, "sweep_pfet", lambda *args, **kwargs: Sweep)

    def admittance(sizing, netlist, folder, frequency):
        calls.append(sizing.translinear.w)
        cap = capacitance_of(sizing, len(calls))
        matrix = loop_matrix(sizing.io / (Sweep.n0 * Sweep.ut) * (1 - slow), cap, frequency)
        return matrix, {f"v({node})": 0.8 for node in ("g1u", "g2u", "g1l", "g2l")}

    monkeypatch.setattr(core, "admittance", admittance)
    return calls


def settle(tmp_path, f0_hz=6000.0):
    channel = channels.Channel("f6k", f0_hz, 5.0, 4e-12)
    start = (4.6e-12, 4.6e-12, Device(80.0, 0.5, 16))
    return core.settle_io(channel, 0.5, DENSITY, "ff 0 C", start, tmp_path)


# IO AND NODE C
def test_io_settles_where_the_width_follows_io(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, lambda sizing, _: MIM_F + GATE_F_PER_UM * sizing.translinear.w)
    sizing, _, _ = settle(tmp_path)
    cap = MIM_F + GATE_F_PER_UM * sizing.translinear.w
    assert sizing.io == pytest.approx(2 * math.pi * 6000.0 * 1.33 * cap * Sweep.ut, rel=core.IO_TOLERANCE)
    assert sizing.translinear == core.translinear_for(core.STATE_PEAK * core.IO_TOP * sizing.io, DENSITY)
    assert len(calls) <= 3


def test_io_that_keeps_moving_fails_with_its_last_move(monkeypatch, tmp_path):
    fake_runs(monkeypatch, lambda sizing, count: 4e-12 * 1.03 ** count)
    with pytest.raises(spice.SimulationError, match=rf"moved by \+\d\.\d\d % after {core.IO_STEPS} admittance runs") as error:
        settle(tmp_path)
    move = float(str(error.value).split("moved by ")[1].split(" %")[0])
    assert move > 100 * core.IO_TOLERANCE


def test_natural_frequency_just_inside_the_tolerance_keeps_io(monkeypatch, tmp_path):
    fake_runs(monkeypatch, lambda sizing, _: MIM_F + GATE_F_PER_UM * sizing.translinear.w, slow=0.0299)
    sizing, _, matrix = settle(tmp_path)
    assert sizing.natural_correction == 1.0
    assert core.admittance_q(matrix, 6000.0)[0] == pytest.approx(6000.0 * 0.9701, rel=2 * core.IO_TOLERANCE)


def test_natural_frequency_past_the_tolerance_is_moved_onto_f0(monkeypatch, tmp_path):
    fake_runs(monkeypatch, lambda sizing, _: MIM_F + GATE_F_PER_UM * sizing.translinear.w, slow=0.0301)
    sizing, _, matrix = settle(tmp_path)
    assert sizing.natural_correction == pytest.approx(1 / 0.9699, rel=2 * core.IO_TOLERANCE)
    assert core.admittance_q(matrix, 6000.0)[0] == pytest.approx(6000.0, rel=core.NATURAL_SETTLED)


@pytest.mark.parametrize("natural, expected", [(6000 * 1.031, 1 / 1.031), (6000 * 0.969, 1 / 0.969), (6000 * 1.029, 1.0)])
def test_natural_correction_in_both_directions(natural, expected):
    assert core.natural_correction(1.0, natural, 6000.0) == pytest.approx(expected)


def test_natural_correction_once_moved_is_held_closer():
    assert core.natural_correction(1.07, 6000 * 1.006, 6000.0) == pytest.approx(1.07 / 1.006)
    assert core.natural_correction(1.07, 6000 * 1.004, 6000.0) == 1.07


@pytest.mark.parametrize("natural", [0.0, -1.0, float("nan")])
def test_natural_correction_of_a_garbled_frequency_fails(natural):
    with pytest.raises(ValueError):
        core.natural_correction(1.0, natural, 6000.0)


def test_unchanged_width_takes_the_plain_step():
    io, device = core.settle_width(1.8e-9, 4.2e-12, Device(80.0, 0.5, 16), MIM_F, DENSITY)
    assert io == 1.8e-9 and device.w == 80.0


def test_width_and_io_settle_together():
    io, device = core.settle_width(6.6e-9, 5.18e-12, Device(270.0, 0.5, 54), MIM_F, DENSITY)
    assert device == core.translinear_for(core.STATE_PEAK * core.IO_TOP * io, DENSITY)
    per_um = (5.18e-12 - MIM_F) / 270.0
    assert io == pytest.approx(6.6e-9 * (5.18e-12 + per_um * (device.w - 270.0)) / 5.18e-12, rel=1e-12)
    assert device.w > 270.0


@pytest.mark.parametrize("io, cap, width", [(0.0, 4e-12, 80.0), (1e-9, float("nan"), 80.0), (1e-9, 4e-12, 0.0)])
def test_settle_width_fails_on_garbled_input(io, cap, width):
    with pytest.raises(ValueError):
        core.settle_width(io, cap, Device(width, 0.5, 2), MIM_F, DENSITY)


# L FROM THE POLE PER SQUARE
def pole_rows(pairs):
    return [dict(node=node, path=path, ratio=ratio) for node, path, ratio in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_least_loop_pole_skips_the_input_path_in_both_orders(order):
    rows = pole_rows([("sa", "self 1", 22.0), ("rb1", "d", 59.0), ("iub", "input", 10.0)])[::order]
    assert core.least_loop_pole(rows) == 22.0


@pytest.mark.parametrize("rows", [[], pole_rows([("sa", "self 1", float("nan"))]), pole_rows([("iub", "input", 10.0)])])
def test_least_loop_pole_of_a_garbled_table_fails(rows):
    with pytest.raises(ValueError):
        core.least_loop_pole(rows)


def test_length_stays_at_the_limit_and_is_cut_just_under_it():
    assert core.shorter_length(0.5, core.POLE_LIMIT) is None
    assert core.shorter_length(0.5, core.POLE_LIMIT * 0.999) == 0.45


def test_length_cut_by_the_square_root_of_the_shortfall():
    # 22*w0 against 40*1.15: 0.5*sqrt(22/46) = 0.346 um, rounded down to 0.3
    assert core.shorter_length(0.5, 22.0) == 0.3


def test_length_stops_at_the_shortest():
    assert core.shorter_length(0.3, 5.0) == core.SHORTEST_L
    assert core.shorter_length(core.SHORTEST_L, 5.0) is None


def test_translinear_width_follows_its_length():
    device = core.translinear_for(18.94e-9, DENSITY, 0.3)
    assert device.l == 0.3 and device.fingers % 2 == 0
    assert 18.94e-9 / (device.w / device.l) <= DENSITY


# ADMITTANCE FROM ONE RUN
NODES = ("g1u", "g2u", "g1l", "g2l")


def admittance_log(impedance, order=NODES, drop=0):
    """Log of the admittance run for a known impedance matrix, columns in the order of the drives."""
    lines = [f"v({node}) = 8.000000000e-01" for node in NODES]
    for column in range(4):
        for row, node in enumerate(order):
            value = impedance[NODES.index(node), column]
            lines.append(f"v({node}) = {value.real:.12e},{value.imag:.12e}")
    return "\n".join(lines[:len(lines) - drop]) + "\n"


def known_impedance():
    admittance = core_loop_admittance()
    return np.linalg.inv(admittance), admittance


def core_loop_admittance():
    g = 2 * math.pi * 2000.0 * 4e-12
    conductance = np.array([[0, g, 0, 0], [-g, g / 5, 0, 0], [0, 0, 0, g], [0, 0, -g, g / 5]], dtype=complex)
    return conductance + 1j * 2 * math.pi * 2000.0 * 4e-12 * np.eye(4)


def test_admittance_inverts_the_node_impedances(monkeypatch, tmp_path):
    impedance, admittance = known_impedance()
    decks = []
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: decks.append(deck) or admittance_log(impedance))
    matrix, held = core.admittance(stub(), "", tmp_path, 2000.0)
    assert held == {f"v({node})": 0.8 for node in NODES}
    assert np.allclose(matrix, admittance, rtol=1e-9, atol=1e-20)
    # the drives are currents, so the operating point is that of the free circuit
    assert "Iag1u 0 g1u dc 0 ac 0" in decks[0] and "Vf" not in decks[0]
    _, q = core.admittance_q(matrix, 2000.0)
    assert q == pytest.approx(5.0, rel=1e-6)


def test_admittance_fails_on_a_short_log(monkeypatch, tmp_path):
    impedance, _ = known_impedance()
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: admittance_log(impedance, drop=1))
    with pytest.raises(spice.SimulationError, match="15 AC node voltages"):
        core.admittance(stub(), "", tmp_path, 2000.0)


def test_admittance_fails_on_nodes_out_of_order(monkeypatch, tmp_path):
    impedance, _ = known_impedance()
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: admittance_log(impedance, order=("g2u", "g1u", "g1l", "g2l")))
    with pytest.raises(spice.SimulationError, match="expected the four nodes"):
        core.admittance(stub(), "", tmp_path, 2000.0)


def test_admittance_fails_without_the_operating_point(monkeypatch, tmp_path):
    impedance, _ = known_impedance()
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: admittance_log(impedance).replace("v(g2l) = 8.000000000e-01\n", ""))
    with pytest.raises(spice.SimulationError, match="v\\(g2l\\)"):
        core.admittance(stub(), "", tmp_path, 2000.0)


def test_admittance_fails_on_a_transient_operating_point(monkeypatch, tmp_path):
    impedance, _ = known_impedance()
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "Note: Transient op started\n" + admittance_log(impedance))
    with pytest.raises(spice.SimulationError, match="did not converge"):
        core.admittance(stub(), "", tmp_path, 2000.0)


def test_admittance_fails_on_a_singular_impedance(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: admittance_log(np.ones((4, 4), dtype=complex)))
    with pytest.raises(spice.SimulationError, match="singular"):
        core.admittance(stub(), "", tmp_path, 2000.0)


def stub():
    return core.CoreSizing(cell="core_f2k", f0_hz=2000.0, q=5.0, cap_f=4e-12, ut=0.02586, n_state=1.33, io=1.8e-9,
                           iq=0.36e-9, io_top=2.5e-9, state_peak=5e-9, density_limit=32e-12, limiting_corner="ff 0 C",
                           node_g1_f=4.1e-12, node_g2_f=4.2e-12, sigma_state_pct=2.7, sigma_state_kit_pct=8.5,
                           **core.devices(Device(80.0, 0.5, 16), 4e-12))


def test_render_of_the_json_matches_the_sizing():
    sizing = stub()
    from dataclasses import asdict
    assert core.render(asdict(sizing)) == core.render(sizing)


# DENSITY LIMIT AT ANOTHER L
class Limit:
    def __init__(self, value):
        self.value = value

    def weak_inversion_density(self):
        return self.value


@pytest.mark.parametrize("limits", [{"tt": 40e-12, "ss": 25e-12, "ff": 23.7e-12}, {"tt": 23.7e-12, "ss": 25e-12, "ff": 40e-12}])
def test_density_limit_is_the_least_over_the_corners_in_both_orders(monkeypatch, tmp_path, limits):
    from kabis import sizing
    lengths = []

    def sweep(w, l, folder, corner="tt", temp_c=27.0, vsd=0.9):
        lengths.append(l)
        return Limit(limits[corner])
    monkeypatch.setattr(sizing, "sweep_pfet", sweep)
    value, corner, typical = sizing.density_limit_at(0.3, tmp_path)
    assert value == 23.7e-12 and corner == min(sizing.WEAK_INVERSION_CORNERS, key=lambda point: limits[point[0]])
    assert typical.value == limits["tt"] and set(lengths) == {0.3}


def test_density_limit_of_a_sweep_that_stays_in_weak_inversion_fails(monkeypatch, tmp_path):
    from kabis import sizing

    class Never:
        def weak_inversion_density(self):
            raise ValueError("pfet 10/0.3: stays above 0.9 over the whole sweep")
    monkeypatch.setattr(sizing, "sweep_pfet", lambda *args, **kwargs: Never())
    with pytest.raises(ValueError, match="stays above"):
        sizing.density_limit_at(0.3, tmp_path)


# L AND RESULT MIRROR FROM THE POLE TABLE
SPLITTER = {"loop_density_limit": 32.3e-12, "limiting_corner": "ff 0 C"}


def fake_passes(monkeypatch, ratio_at, mirror_ratio=lambda device: 55.0):
    visited = []

    def settle_io(channel, length, density_limit, limiting_corner, start, folder, result, progress=None):
        visited.append(dict(length=length, density=density_limit, folder=str(folder), result=result))
        sizing = stub()
        sizing.translinear, sizing.result = Device(100.0, length, 20), result
        return sizing, Sweep, None
    monkeypatch.setattr(core, "settle_io", settle_io)
    monkeypatch.setattr(core, "render", lambda sizing, probe=False: "")
    monkeypatch.setattr(core, "pole_table", lambda sizing, netlist, folder: pole_rows(
        [("sa", "self 1", ratio_at(sizing.translinear.l)), ("rb1", "d", mirror_ratio(sizing.result)),
         ("iub", "input", 1.0)]))
    monkeypatch.setattr(core, "density_limit_at", lambda length, folder: (20e-12 * length / 0.3, ("ff", 0.0), Sweep))
    return visited


def test_length_is_cut_until_the_shared_sources_meet_the_limit(monkeypatch, tmp_path):
    visited = fake_passes(monkeypatch, lambda length: 22.0 * (0.5 / length) ** 2)
    sizing, _, _ = core.settle_length(channels.Channel("f6k", 6000.0, 5.0, 4e-12), SPLITTER, tmp_path)
    assert [run["length"] for run in visited] == [0.5, 0.3]
    assert visited[0]["density"] == 32.3e-12 and visited[1]["density"] == pytest.approx(20e-12)
    assert visited[1]["folder"].endswith("length_0.3_result_3.36_2") and sizing.translinear.l == 0.3
    assert all(run["result"] == core.RESULT_MIRROR for run in visited)


def test_length_and_mirror_stay_where_the_poles_meet_the_limit(monkeypatch, tmp_path):
    visited = fake_passes(monkeypatch, lambda length: 55.0)
    core.settle_length(channels.Channel("f2k", 2000.0, 5.0, 4e-12), SPLITTER, tmp_path)
    assert len(visited) == 1 and visited[0]["folder"] == str(tmp_path)


def test_length_stops_at_the_shortest_and_keeps_that_sizing(monkeypatch, tmp_path):
    visited = fake_passes(monkeypatch, lambda length: 5.0)
    sizing, _, _ = core.settle_length(channels.Channel("f8k", 8000.0, 5.0, 2e-12), SPLITTER, tmp_path)
    assert visited[-1]["length"] == core.SHORTEST_L and sizing.translinear.l == core.SHORTEST_L
    assert len(visited) <= 4


def test_a_slow_result_mirror_shrinks_and_leaves_l(monkeypatch, tmp_path):
    # at f1k, 2 pF the bottom pair's node sat at 30*w0; its pole goes as 1/(W*L)
    visited = fake_passes(monkeypatch, lambda length: 284.0, lambda device: 30.0 * 6.72 / (device.w * device.l))
    sizing, _, _ = core.settle_length(channels.Channel("f1k", 1000.0, 10.0, 2e-12), SPLITTER, tmp_path)
    assert [run["length"] for run in visited] == [0.5, 0.5]
    assert visited[1]["result"] == core.Device(1.68, 2.0, 1) and sizing.result == core.Device(1.68, 2.0, 1)


@pytest.mark.parametrize("ratio, expected", [(40.0, None), (39.9, core.Device(1.68, 2.0, 1)), (30.0, core.Device(1.68, 2.0, 1)),
                                             (20.0, core.Device(1.68, 1.0, 1)), (1.0, core.Device(0.84, 1.0, 1))])
def test_result_mirror_steps(ratio, expected):
    assert core.smaller_result(core.RESULT_MIRROR, ratio) == expected


def test_result_mirror_stops_at_the_least():
    assert core.smaller_result(core.RESULT_STEPS[-1], 10.0) is None
    with pytest.raises(ValueError):
        core.smaller_result(core.RESULT_MIRROR, float("nan"))


@pytest.mark.parametrize("order", [1, -1])
def test_least_pole_of_named_nodes_in_both_orders(order):
    rows = pole_rows([("sa", "self 1", 45.0), ("rb1", "d", 30.0), ("rb2", "a", 31.0), ("sb", "self 1", 60.0)])[::order]
    assert core.least_loop_pole(rows, core.TRANSLINEAR_NODES) == 45.0
    assert core.least_loop_pole(rows, core.RESULT_NODES) == 30.0
    assert core.least_loop_pole(rows) == 30.0


# SWEEP OF A WIDE DEVICE
@pytest.mark.parametrize("width, line", [(80.0, "w=80.0 l=0.5\n"), (100.0, "w=100.0 l=0.5\n"), (100.5, "w=50.25 l=0.5 m=2\n"),
                                         (1020.0, "w=92.7273 l=0.5 m=11\n")])
def test_wide_devices_are_swept_in_pieces(monkeypatch, tmp_path, width, line):
    from kabis import sizing
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        raise spice.SimulationError("stop")
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        sizing.sweep_pfet(width, 0.5, tmp_path)
    assert f"X1 d g s s sky130_fd_pr__pfet_01v8 {line}" in decks[0]


# HEADROOM RUNS THAT NEED A LARGER GMIN
def headroom_values(vectors):
    return {vector: (-0.4 if vector.endswith("[vds]") else -0.1) for vector in vectors}


def test_headroom_point_that_does_not_converge_is_run_with_a_larger_gmin(monkeypatch, tmp_path):
    tried = []

    def run_op(sizing, netlist, folder, name, vectors, gmin=1e-15, **conditions):
        tried.append((name, gmin))
        if name == "headroom_ss_0_1.62_-" and gmin < 1e-12:
            raise spice.SimulationError(f"{name}: the operating point did not converge")
        return headroom_values(vectors)
    monkeypatch.setattr(core, "run_op", run_op)
    rows = core.headroom(stub(), "", tmp_path)
    assert [gmin for name, gmin in tried if name == "headroom_ss_0_1.62_-"] == list(core.HEADROOM_GMIN)
    assert {row["gmin"] for row in rows if (row["corner"], row["vdd"], row["iin"] < 0) == ("ss", 1.62, True)} == {1e-12}
    assert {row["gmin"] for row in rows if row["corner"] == "ff"} == {1e-15}
    assert all(row["slack_v"] == pytest.approx(0.3) for row in rows)


def test_headroom_point_that_never_converges_fails(monkeypatch, tmp_path):
    def run_op(sizing, netlist, folder, name, vectors, gmin=1e-15, **conditions):
        raise spice.SimulationError(f"{name}: the operating point did not converge")
    monkeypatch.setattr(core, "run_op", run_op)
    with pytest.raises(spice.SimulationError, match="did not converge"):
        core.headroom(stub(), "", tmp_path)


def test_headroom_point_with_another_failure_is_not_run_again(monkeypatch, tmp_path):
    tried = []

    def run_op(sizing, netlist, folder, name, vectors, gmin=1e-15, **conditions):
        tried.append(gmin)
        raise spice.SimulationError(f"{name}: no value for @m.xdut.xu.xaf")
    monkeypatch.setattr(core, "run_op", run_op)
    with pytest.raises(spice.SimulationError, match="no value"):
        core.headroom(stub(), "", tmp_path)
    assert set(tried) == {1e-15}


def test_sizing_deck_takes_its_gmin():
    assert "option gmin=1e-15 abstol=1e-16" in core.sizing_deck(stub(), "")
    assert "option gmin=1e-12 abstol=1e-16" in core.sizing_deck(stub(), "", gmin=1e-12)
