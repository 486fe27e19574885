import math

import numpy as np
import pytest

from kabis import core, spice
from kabis.sizing import Device


# TRANSLINEAR WIDTH
def test_translinear_width_covers_the_largest_current_in_whole_even_fingers():
    device = core.translinear_for(5.066e-9, 32.3e-12)
    assert device.l == 0.5 and device.fingers % 2 == 0
    assert device.w == device.fingers * 5.0
    assert 5.066e-9 / (device.w / device.l) <= 32.3e-12


def test_translinear_width_grows_just_past_the_limit():
    at_limit = core.translinear_for(32.3e-12 * 160, 32.3e-12)
    past = core.translinear_for(32.3e-12 * 160 * 1.001, 32.3e-12)
    assert at_limit.w == 80.0
    assert past.w > at_limit.w


# STATE CAPACITOR
@pytest.mark.parametrize("target", [1e-12, 4e-12, 10e-12])
def test_state_capacitor_units_give_the_target(target):
    cap = core.state_cap_for(target)
    assert cap.units == 4
    assert cap.farads == pytest.approx(target, rel=2e-3)


# PREDICTED Q
def test_predicted_q_without_excess_phase_is_q():
    assert core.predicted_q(5.0, 0.0, 0.0, 0.0) == pytest.approx(5.0)


def test_predicted_q_against_hand_value():
    # 1/Q = 0.2 - 0.0349 (2 deg of loop phase) = 0.1651
    assert core.predicted_q(5.0, 1.0, 1.0, 0.0) == pytest.approx(1 / (0.2 - math.radians(2.0)), rel=1e-9)
    # a 10 deg self lag takes 1.2*(1 - cos 10 deg) = 0.01823 off the damping at Q = 5
    assert core.predicted_q(5.0, 0.0, 0.0, 10.0) == pytest.approx(1 / (0.2 - 1.2 * (1 - math.cos(math.radians(10)))), rel=1e-9)


def test_self_lag_factor_follows_q():
    # at Q = 10 the self term is 1.1 Io, so the same lag takes 1.1*(1 - cos 10 deg) = 0.01671 off 0.1
    assert core.predicted_q(10.0, 0.0, 0.0, 10.0) == pytest.approx(1 / (0.1 - 1.1 * (1 - math.cos(math.radians(10)))), rel=1e-9)
    assert core.predicted_q(1.0, 0.0, 0.0, 10.0) == pytest.approx(1 / (1.0 - 2.0 * (1 - math.cos(math.radians(10)))), rel=1e-9)


def test_clamp_leak_damps():
    # 1 % of Io leaking into the nodes adds twice that to 1/Q: 1/(0.2 + 0.02)
    assert core.predicted_q(5.0, 0.0, 0.0, 0.0, 0.01) == pytest.approx(1 / 0.22, rel=1e-9)
    assert core.predicted_q(5.0, 0.0, 0.0, 0.0, 0.01) < core.predicted_q(5.0, 0.0, 0.0, 0.0, 0.0)


# Q FROM THE ADMITTANCE
def loop_admittance(f0, q, frequency, cap=4e-12, lag_deg=0.0):
    """Two integrators in a loop, the second damped, and two passive nodes; lag_deg delays the loop term."""
    g = 2 * math.pi * f0 * cap
    w = 2 * math.pi * frequency
    lag = np.exp(-1j * math.radians(lag_deg) * frequency / f0)
    conductance = np.array([[0, g * lag, 0, 0], [-g, g / q, 0, 0], [0, 0, g, 0], [0, 0, 0, 2 * g]], dtype=complex)
    return conductance + 1j * w * np.eye(4) * cap


@pytest.mark.parametrize("q", [0.7, 1.0, 5.0, 10.0])
def test_admittance_q_of_a_known_loop(q):
    frequency, found = core.admittance_q(loop_admittance(2000.0, q, 2000.0), 2000.0)
    assert frequency == pytest.approx(2000.0, rel=1e-9)
    assert found == pytest.approx(q, rel=1e-9)


def test_admittance_q_counts_a_loop_lag():
    # a lag phi of the loop term at f0 gives 1/Q = 1/5 - phi, as the pole table's sum does
    _, found = core.admittance_q(loop_admittance(2000.0, 5.0, 2000.0, lag_deg=1.0), 2000.0)
    assert found == pytest.approx(1 / (0.2 - math.radians(1.0)), rel=2e-3)


def test_admittance_q_picks_the_pair_nearest_f():
    matrix = loop_admittance(2000.0, 5.0, 2000.0)
    # a second, faster resonance on the passive nodes
    g = 2 * math.pi * 20e3 * 4e-12
    matrix[2, 3], matrix[3, 2] = g, -g
    matrix[2, 2] = matrix[3, 3] = g / 20 + 1j * 2 * math.pi * 2000.0 * 4e-12
    frequency, found = core.admittance_q(matrix, 2000.0)
    assert frequency == pytest.approx(2000.0, rel=1e-6) and found == pytest.approx(5.0, rel=1e-6)


def test_admittance_q_fails_without_a_pair():
    with pytest.raises(ValueError, match="no complex pole pair"):
        core.admittance_q(loop_admittance(2000.0, 0.3, 2000.0), 2000.0)


def test_admittance_q_fails_on_a_growing_pair():
    with pytest.raises(ValueError, match="right half plane"):
        core.admittance_q(loop_admittance(2000.0, -5.0, 2000.0), 2000.0)


@pytest.mark.parametrize("matrix", [np.zeros((4, 3)), np.full((4, 4), np.nan), np.zeros((4, 4))])
def test_admittance_q_fails_on_garbled_input(matrix):
    with pytest.raises(ValueError):
        core.admittance_q(matrix, 2000.0)


def test_excess_phase_sums_only_its_path():
    rows = [dict(path="a", pole_hz=200e3), dict(path="a", pole_hz=100e3), dict(path="d", pole_hz=1e3)]
    expected = math.degrees(math.atan(2e3 / 200e3) + math.atan(2e3 / 100e3))
    assert core.excess_phase(rows, 2e3, "a") == pytest.approx(expected)
    assert core.excess_phase(list(reversed(rows)), 2e3, "a") == pytest.approx(expected)
    assert core.excess_phase(rows, 2e3, "self 2") == 0.0


# HEADROOM
def slack_values(pairs):
    values = {}
    for name, (vds, vdsat) in pairs.items():
        values[core.device_vector(name, "vds")] = vds
        values[core.device_vector(name, "vdsat")] = vdsat
    return values


@pytest.mark.parametrize("order", [("xa2", "xb1"), ("xb1", "xa2")])
def test_least_slack_picks_the_least_in_both_orders(order):
    pairs = {"xa2": (-0.30, -0.10), "xb1": (-0.25, -0.12)}
    values = slack_values({name: pairs[name] for name in order})
    assert core.least_slack(values, list(order)) == pytest.approx(0.13)


def test_least_slack_of_a_missing_device_fails():
    with pytest.raises(spice.SimulationError, match="xc1"):
        core.least_slack(slack_values({"xa2": (-0.3, -0.1)}), ["xa2", "xc1"])


def test_least_slack_of_a_garbled_value_fails():
    values = slack_values({"xa2": (float("nan"), -0.1)})
    with pytest.raises(spice.SimulationError):
        core.least_slack(values, ["xa2"])


def test_least_slack_just_past_the_margin():
    values = slack_values({"xa2": (-0.2505, -0.1)})
    assert core.least_slack(values, ["xa2"]) >= core.HEADROOM_MARGIN
    values = slack_values({"xa2": (-0.2495, -0.1)})
    assert core.least_slack(values, ["xa2"]) < core.HEADROOM_MARGIN


# OPERATING-POINT RUNS
def sizing_stub():
    parts = core.devices(Device(80.0, 0.5, 16), 4e-12)
    return core.CoreSizing(cell="core_f2k", f0_hz=2000.0, q=5.0, cap_f=4e-12, ut=0.02586, n_state=1.33, io=1.8e-9,
                           iq=0.36e-9, io_top=2.5e-9, state_peak=5e-9, density_limit=32e-12, limiting_corner="ff 0 C",
                           node_g1_f=4.1e-12, node_g2_f=4.2e-12, sigma_state_pct=2.7, sigma_state_kit_pct=8.5, **parts)


def test_run_op_fails_on_a_missing_value(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "v(g1u) = 8.9e-01\n")
    with pytest.raises(spice.SimulationError, match="v\\(g2u\\)"):
        core.run_op(sizing_stub(), "", tmp_path, "held", ["v(g1u)", "v(g2u)"])


def test_run_op_fails_when_the_operating_point_came_from_a_transient(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "Note: Transient op started\nv(g1u) = 0.89\n")
    with pytest.raises(spice.SimulationError, match="did not converge"):
        core.run_op(sizing_stub(), "", tmp_path, "held", ["v(g1u)"])


def test_run_op_reads_every_value(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "v(g1u) = 8.9e-01\nv(g2u) = 9.0e-01\n")
    assert core.run_op(sizing_stub(), "", tmp_path, "held", ["v(g1u)", "v(g2u)"]) == {"v(g1u)": 0.89, "v(g2u)": 0.9}


def test_kit_sigma_fails_on_a_short_log(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "i(v0) = -1e-9\ni(v1) = -1.1e-9\n")
    with pytest.raises(spice.SimulationError, match="2 currents, expected 20"):
        core.kit_sigma_pct(Device(80.0, 0.5, 16), 0.5, tmp_path)


# NETLIST AND REPORT
def test_netlist_has_the_ports_and_no_ideal_elements():
    text = core.render(sizing_stub())
    assert ".subckt core_f2k VDD VSS IU IL IO IQ LPU LPL BPU BPL\n" in text
    for line in text.splitlines():
        assert not line[:1].upper() in ("R", "C", "L", "V", "I", "E", "G", "F", "H", "B"), line
    assert text.count("sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21") == 8


def test_probe_netlist_adds_the_capacitor_nodes():
    assert ".subckt core_f2k VDD VSS IU IL IO IQ LPU LPL BPU BPL g1u g2u g1l g2l\n" in core.render(sizing_stub(), probe=True)


def test_report_has_its_tables():
    text = core.report(sizing_stub(), {"ibias": 0.64e-9})
    for heading in ("| Io |", "## Poles of the loop nodes", "## Headroom", "## Input node voltage", "## Devices"):
        assert heading in text


# IO FROM THE SLOPE
class FlatSweep:
    n0 = 1.30
    ut = 0.025865

    @staticmethod
    def n_at(current):
        return 1.30 + 0.05 * current / 2e-9


def test_io_follows_the_slope_at_io_itself():
    from kabis.sizing import io_for
    io, n = io_for(2000.0, FlatSweep, 4.2e-12)
    assert n == pytest.approx(FlatSweep.n_at(io), rel=1e-9)
    # hand value: 2*pi*2 kHz*4.2 pF*25.865 mV = 1.3652 nA per unit n, so n = 1.30 + 0.05*0.6826*n
    n_hand = 1.30 / (1 - 0.05 * 1.3652e-9 / 2e-9)
    assert n == pytest.approx(n_hand, rel=1e-3)
    assert io == pytest.approx(2 * math.pi * 2000.0 * n_hand * 4.2e-12 * 0.025865, rel=1e-3)
