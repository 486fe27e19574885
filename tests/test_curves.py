import math
import re
from pathlib import Path

import numpy as np
import pytest
import sympy as sp
from scipy import signal

from kabis import cli, curves, responses

ROOT = Path(__file__).resolve().parents[1]


def linear(one):
    return math.exp(one.peak.log_gain)


@pytest.fixture
def folder(tmp_path, monkeypatch):
    target = tmp_path / "curves"
    monkeypatch.setattr(curves, "FOLDER", target)
    return target


# HAND VALUES
@pytest.mark.parametrize("q", [0.5, 2.0, 5.0, 40.0])
def test_dapgf_order_one_is_the_bandpass_biquad(q):
    one = curves.row("dapgf", 1, q)
    assert one.peak.frequency == pytest.approx(1.0, abs=1e-7)
    assert linear(one) == pytest.approx(q, rel=1e-12)
    assert one.gain_at_f0_db == pytest.approx(20 * math.log10(q), abs=1e-12)
    # the bandpass biquad's 3 dB band is w0/Q, with its edges at a geometric mean of w0
    assert one.bandwidth == pytest.approx(1.0 / q, rel=1e-9)
    assert one.low_edge * one.high_edge == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("order, q", [(1, 0.7), (4, 1.0), (4, 10.0)])
def test_ozgf_tail_at_dc_is_one_over_q(order, q):
    assert math.exp(float(responses.log_magnitude("ozgf", order, q, 0.0))) == pytest.approx(1.0 / q, rel=1e-12)
    assert math.exp(float(responses.log_magnitude("ozgf", order, q, 1e-6))) == pytest.approx(1.0 / q, rel=1e-6)


def test_dapgf_tail_is_first_order():
    # K s over w0^(2N) at low frequency: 1/100 of the input at f0/100, for every N and Q
    for order, q in [(1, 5.0), (4, 1.0), (4, 10.0)]:
        assert curves.row("dapgf", order, q).tail_db == pytest.approx(-40.0, abs=0.005)


@pytest.mark.parametrize("order, q", [(4, 10.0), (4, 1.0), (2, 3.0)])
def test_dapgf_peak_hand_value(order, q):
    # d|H|^2/du = 0 with u = (w/w0)^2 and c = 1/Q^2 gives (2N-1)u^2 - (N-1)(2-c)u - 1 = 0
    c = 1.0 / q ** 2
    b = (order - 1) * (2 - c)
    u = (b + math.sqrt(b * b + 4 * (2 * order - 1))) / (2 * (2 * order - 1))
    gain = math.sqrt(u) / ((1 - u) ** 2 + c * u) ** (order / 2)
    one = curves.row("dapgf", order, q)
    assert one.peak.frequency == pytest.approx(math.sqrt(u), rel=1e-7)
    assert linear(one) == pytest.approx(gain, rel=1e-10)


def test_2p1z_peak_hand_value():
    # (1.13) with the zero at w0/Q: |H|^2 = (u + c)/((1 - u)^2 + c u), greatest at u = sqrt(1 + 2c) - c
    q = 5.0
    c = 1.0 / q ** 2
    u = math.sqrt(1 + 2 * c) - c
    gain = math.sqrt((u + c) / ((1 - u) ** 2 + c * u))
    one = curves.row("2p1z", 1, q)
    assert one.peak.frequency == pytest.approx(math.sqrt(u), rel=1e-7)
    assert linear(one) == pytest.approx(gain, rel=1e-10)
    assert one.gain_at_f0_db == pytest.approx(20 * math.log10(math.sqrt(q * q + 1)), abs=1e-12)
    assert one.peak_db - 20 * math.log10(q) == pytest.approx(0.1704, abs=5e-5)


def test_lowpass_hand_values():
    q = 5.0
    one = curves.row("lowpass", 1, q)
    assert one.peak.frequency == pytest.approx(math.sqrt(1 - 1 / (2 * q * q)), rel=1e-7)
    assert linear(one) == pytest.approx(q / math.sqrt(1 - 1 / (4 * q * q)), rel=1e-10)
    assert one.tail_db == pytest.approx(0.0, abs=1e-3)

    # below Q = 1/sqrt(2) the peak is at DC and the band is the Butterworth-like lowpass band from DC
    flat = curves.row("lowpass", 1, 0.5)
    assert flat.peak.frequency == 0.0 and flat.low_edge == 0.0
    assert flat.peak_db == 0.0
    assert flat.high_edge == pytest.approx(math.sqrt(math.sqrt(2) - 1), rel=1e-9)


# SECOND COMPUTATION
def expanded(kind, order, q):
    """Numerator and denominator coefficients of H(s) with w0 = 1, multiplied out with numpy."""
    denominator = [1.0]
    for _ in range(order):
        denominator = np.polymul(denominator, [1.0, 1.0 / q, 1.0])
    numerator = {"dapgf": [1.0, 0.0], "ozgf": [1.0, 1.0 / q], "lowpass": [1.0], "2p1z": [1.0, 1.0 / q]}[kind]
    return numerator, denominator


@pytest.mark.parametrize("kind, order", [("dapgf", 3), ("ozgf", 3), ("lowpass", 1), ("2p1z", 1)])
def test_against_freqs_on_the_expanded_polynomials(kind, order):
    q = 3.7
    numerator, denominator = expanded(kind, order, q)
    gain_db = lambda frequencies: 20 * np.log10(np.abs(signal.freqs(numerator, denominator, worN=np.atleast_1d(frequencies))[1]))

    frequencies = np.geomspace(1e-2, 1e2, 301)
    ours = curves.decibels(1.0) * responses.log_magnitude(kind, order, q, frequencies)
    assert np.max(np.abs(ours - gain_db(frequencies))) < 1e-9

    one = curves.row(kind, order, q)
    around = np.linspace(one.peak.frequency * 0.98, one.peak.frequency * 1.02, 4001)
    assert one.peak_db == pytest.approx(np.max(gain_db(around)), abs=1e-6)
    assert one.peak_db >= np.max(gain_db(around)) - 1e-9
    for edge in (one.low_edge, one.high_edge):
        assert gain_db(edge)[0] == pytest.approx(one.peak_db - 10 * math.log10(2), abs=1e-8)
    assert one.gain_at_f0_db == pytest.approx(gain_db(1.0)[0], abs=1e-9)
    assert one.tail_db == pytest.approx(gain_db(0.01)[0], abs=1e-9)


@pytest.mark.parametrize("kind, order", [("dapgf", 4), ("ozgf", 4), ("lowpass", 1), ("2p1z", 1)])
def test_numeric_magnitude_matches_sympy(kind, order):
    q = 2.5
    s = sp.Symbol("s")
    expression = responses.transfer(kind, order, sp.Rational(5, 2), s, sp.Integer(1))
    for frequency in (0.1, 0.9, 1.0, 1.3, 7.0):
        exact = abs(complex(expression.subs(s, sp.I * sp.Float(frequency, 30)).evalf(30)))
        assert float(responses.log_magnitude(kind, order, q, frequency)) == pytest.approx(math.log(exact), abs=1e-12)


# SYMPY IDENTITIES
def test_every_identity_is_proved():
    found = curves.proofs()
    assert len(found) == 4
    assert all(proved for _, proved in found), found


def test_transcribed_exponent_of_1_10_is_not_the_ozgf():
    # The copied text writes w0^(2^(N-1)); it matches (1.8) at N = 1 and at no higher order
    s, n = sp.Symbol("s"), sp.Symbol("N", integer=True, positive=True)
    w0, q = sp.symbols("omega_0 Q", positive=True)
    denominator = s ** 2 + w0 / q * s + w0 ** 2
    printed = w0 ** (2 ** (n - 1)) * (s + w0 / q) / denominator ** n
    used = w0 ** (2 * n - 1) * (s + w0 / q) / denominator ** n
    assert sp.simplify((printed - used).subs(n, 1)) == 0
    assert sp.simplify((printed - used).subs(n, 3)) != 0


@pytest.mark.parametrize("order, q, value", [(4, 10.0, 10000), (4, 2.5, sp.Rational(625, 16)), (3, 0.5, sp.Rational(1, 8))])
def test_exact_gain_at_f0(order, q, value):
    assert curves.exact_gain_at_f0("dapgf", order, q) == value


def test_exact_gain_of_ozgf_and_2p1z_at_f0():
    assert curves.exact_gain_at_f0("ozgf", 4, 10.0) == 1000 * sp.sqrt(101)
    assert curves.exact_gain_at_f0("2p1z", 1, 5.0) == sp.sqrt(26)


def test_failed_proof_fails_the_command(folder, monkeypatch, capsys):
    monkeypatch.setattr(curves, "proofs", lambda: [("a made-up identity", False)] * 4)
    assert cli.main(["curves", "--kind", "dapgf", "--order", "2", "--q", "3"]) == 1
    assert "NOT PROVED" in capsys.readouterr().out


# PEAK SEARCH
def two_resonances(low_height, high_height):
    """Two narrow bandpass resonances at 0.3 and 3 f0, of the given heights."""
    def bandpass(x, centre):
        y = x / centre
        return (y / 20.0) / np.sqrt((1 - y * y) ** 2 + (y / 20.0) ** 2)
    return lambda x: np.log(low_height * bandpass(np.asarray(x, dtype=float), 0.3) + high_height * bandpass(np.asarray(x, dtype=float), 3.0))


@pytest.mark.parametrize("low_height, high_height, where", [(2.0, 3.0, 3.0), (3.0, 2.0, 0.3), (2.0, 2.2, 3.0), (2.2, 2.0, 0.3)])
def test_peak_search_takes_the_greater_of_two_peaks(low_height, high_height, where):
    function = two_resonances(low_height, high_height)
    grid = np.geomspace(curves.SEARCH_LOW, curves.SEARCH_HIGH, 1601)
    peak = curves.find_peak(function, grid, -np.inf)
    assert peak.frequency == pytest.approx(where, rel=1e-3)

    # each resonance adds a little of its tail to the other's peak, so the height is taken by brute force
    dense = np.linspace(where * 0.99, where * 1.01, 200001)
    assert peak.log_gain == pytest.approx(np.max(function(dense)), abs=1e-9)
    assert math.exp(peak.log_gain) == pytest.approx(max(low_height, high_height), rel=5e-3)


def test_peak_search_refines_between_grid_points():
    grid = np.geomspace(0.1, 10, 41)
    peak = curves.find_peak(lambda x: -(np.log(np.asarray(x)) - math.log(1.2345)) ** 2, grid, -np.inf)
    assert peak.frequency == pytest.approx(1.2345, rel=1e-8)
    assert peak.log_gain == pytest.approx(0.0, abs=1e-12)


def lowpass_and_resonance(height):
    """A lowpass of 2 at DC plus a resonance of the given height at 3 f0 that rises as f^2."""
    def function(x):
        x = np.asarray(x, dtype=float)
        y = x / 3.0
        resonance = (y / 20.0) ** 2 / ((1 - y * y) ** 2 + (y / 20.0) ** 2)
        return np.log(2.0 / (1 + x * x) + height * resonance)
    return function


@pytest.mark.parametrize("height, where, greatest", [(1.7, 0.0, 2.0), (1.9, 3.0, 2.1)])
def test_peak_at_dc_against_a_resonance(height, where, greatest):
    grid = np.geomspace(curves.SEARCH_LOW, curves.SEARCH_HIGH, 1601)
    peak = curves.find_peak(lowpass_and_resonance(height), grid, math.log(2.0))
    assert peak.frequency == pytest.approx(where, rel=1e-3)
    assert math.exp(peak.log_gain) == pytest.approx(greatest, rel=1e-3)


def test_peak_search_fails_on_a_rising_response():
    grid = np.geomspace(curves.SEARCH_LOW, curves.SEARCH_HIGH, 1601)
    with pytest.raises(curves.CurveError, match="still rises"):
        curves.find_peak(lambda x: np.log(np.asarray(x)), grid, -np.inf)


def test_peak_search_fails_below_the_band():
    grid = np.geomspace(curves.SEARCH_LOW, curves.SEARCH_HIGH, 1601)
    with pytest.raises(curves.CurveError, match="below"):
        curves.find_peak(lambda x: -np.log(np.asarray(x)), grid, 0.0)


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_peak_search_fails_on_a_garbled_response(value):
    grid = np.geomspace(curves.SEARCH_LOW, curves.SEARCH_HIGH, 1601)
    with pytest.raises(curves.CurveError, match="not finite"):
        curves.find_peak(lambda x: np.where(np.asarray(x) > 1, value, -np.log(np.asarray(x)) ** 2), grid, -np.inf)


def test_band_edges_fail_when_the_response_never_falls():
    grid = np.geomspace(1e-2, 1e2, 401)
    peak = curves.Peak(1.0, 0.0)
    with pytest.raises(curves.CurveError, match="does not fall 3 dB"):
        curves.band_edges(lambda x: -0.01 * np.abs(np.log(np.asarray(x))), grid, peak, -np.inf)


# PEAK CHECK
def family_with_peak(offset_db, order=4, q=10.0):
    nominal = order * math.log(q)
    peak = curves.Peak(0.998, nominal + offset_db * math.log(10) / 20)
    row = curves.Row(q, peak, 80.0, 0.97, 1.02, -40.0)
    return curves.Family("dapgf", order, [row])


@pytest.mark.parametrize("offset_db, verdict", [(0.0999, "within"), (0.1001, "not within"), (-0.0999, "within")])
def test_peak_tolerance_edges(offset_db, verdict):
    lines, held = curves.peak_checks(family_with_peak(offset_db))
    assert lines[2].endswith(f", {verdict} 0.1 dB of Q^4")
    assert held == (offset_db >= 0)


def test_peak_below_the_exact_gain_fails():
    lines, held = curves.peak_checks(family_with_peak(-0.01))
    assert not held
    assert lines[-1] == "check Q 10: the peak search found less than the gain at w0"


def test_exact_gain_other_than_q_to_the_n_fails(monkeypatch):
    monkeypatch.setattr(curves, "exact_gain_at_f0", lambda kind, order, q: sp.Integer(9999))
    lines, held = curves.peak_checks(family_with_peak(0.02))
    assert not held
    assert lines == ["check Q 10: the exact |H(j w0)| = 9999 is not Q^4 = 10000"]


# 80 DB CHECK
def test_dapgf_order_four_q_ten_peaks_at_80_db(folder, capsys):
    assert cli.main(["curves", "--kind", "dapgf", "--order", "4", "--q", "10"]) == 0
    out = capsys.readouterr().out
    assert "check Q 10: exact gain at w0 |H(j w0)| = Q^4 = 10000 (80.000 dB)" in out
    assert "numerical peak 10028.2 (80.0244 dB) at 0.998124 f0" in out
    assert "the peak lies 0.0244 dB above Q^4 and 0.188 % below f0, within 0.1 dB of Q^4" in out
    assert sorted(path.name for path in folder.iterdir()) == ["dapgf_order4.csv", "dapgf_order4.png"]


def test_2p1z_peak_above_the_gain_row_reference(folder, capsys):
    assert cli.main(["curves", "--kind", "2p1z", "--q", "5"]) == 0
    assert "check Q 5: peak 14.1498 dB at 0.999615 f0, 0.1704 dB above 20*log10(Q) = 13.9794 dB" in capsys.readouterr().out


# TABLE AND FILES
def test_ozgf_family_table_and_csv(folder, capsys):
    assert cli.main(["curves", "--kind", "ozgf", "--order", "4", "--q", "1:10"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "ozgf, order 4, frequency over f0"
    rows = [line.split() for line in lines[2:12]]
    assert [float(fields[0]) for fields in rows] == list(range(1, 11))
    assert float(rows[0][1]) == pytest.approx(6.846, abs=5e-4)
    assert float(rows[-1][1]) == pytest.approx(80.068, abs=5e-4)

    text = (folder / "ozgf_order4.csv").read_text().splitlines()
    assert text[0] == "f_over_f0," + ",".join(f"gain_db_q{q}" for q in range(1, 11))
    assert len(text) == 1 + curves.CURVE_POINTS
    first = [float(value) for value in text[1].split(",")]
    assert first[0] == pytest.approx(0.01)
    assert first[1:] == pytest.approx([curves.decibels(float(responses.log_magnitude("ozgf", 4, q, 0.01))) for q in range(1, 11)], abs=1e-6)
    assert (folder / "ozgf_order4.png").read_bytes().startswith(b"\x89PNG\r\n\x1a\n")


def test_f0_scales_only_the_frequency(folder, capsys):
    assert cli.main(["curves", "--kind", "dapgf", "--order", "1", "--q", "5", "--f0", "2k"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "dapgf, order 1, f0 = 2000 Hz"
    assert re.split(r"\s{2,}", lines[1].strip())[2] == "peak (Hz)"
    # the bandpass edges lie at f0*(sqrt(1 + 1/(4Q^2)) -/+ 1/(2Q))
    assert lines[2].split() == ["5.0", "13.979", "2000.00", "13.979", "1809.98", "2209.98", "400.00", "-39.999"]
    csv = (folder / "dapgf_order1.csv").read_text().splitlines()
    assert csv[0] == "frequency_hz,gain_db_q5"
    assert float(csv[1].split(",")[0]) == pytest.approx(20.0)


def cells(lines):
    """The header's names and the rows' cells of a printed table, whose columns are two or more spaces apart."""
    names = re.split(r"\s{2,}", lines[1].strip())
    rows = []
    for line in lines[2:]:
        fields = line.split()
        if len(fields) != len(names):
            break
        rows.append(fields)
    return names, rows


def decimals(text):
    return len(text.split(".")[1]) if "." in text else 0


FAMILIES = [
    (["--kind", "ozgf", "--order", "4", "--q", "1:10"], 10),
    (["--kind", "dapgf", "--order", "4", "--q", "1,2,5,10", "--f0", "2k"], 4),
    # at Q = 0.7 the lowpass gain at f0/100 lies a few micro-dB below zero
    (["--kind", "lowpass", "--q", "0.5,0.7,1,5,40"], 5),
    (["--kind", "2p1z", "--q", "0.25:2:0.25"], 8),
    (["--kind", "dapgf", "--order", "1", "--q", "0.01,1000", "--f0", "150"], 2),
]


@pytest.mark.parametrize("arguments, count", FAMILIES, ids=[" ".join(arguments) for arguments, _ in FAMILIES])
def test_every_column_has_one_precision_and_no_negative_zero(folder, capsys, arguments, count):
    assert cli.main(["curves", *arguments]) == 0
    names, rows = cells(capsys.readouterr().out.splitlines())
    assert len(rows) == count
    for name, column in zip(names, zip(*rows)):
        numbers = [text for text in column if text != "DC"]
        assert len({decimals(text) for text in numbers}) == 1, (name, column)
        assert not [text for text in numbers if re.fullmatch(r"-0\.?0*", text)], (name, column)


@pytest.mark.parametrize("value, decimals_, text", [
    (-0.0, 3, "0.000"), (-1e-12, 3, "0.000"), (-0.0004, 3, "0.000"), (-0.0006, 3, "-0.001"), (0.0004, 3, "0.000"),
    (-0.4, 0, "0"), (-0.6, 0, "-1"), (2.5e-6, 5, "0.00000"), (-39.9985, 3, "-39.998"),
])
def test_fixed_drops_the_sign_of_zero_only(value, decimals_, text):
    assert curves.fixed(value, decimals_) == text


@pytest.mark.parametrize("qs, expected", [([0.5, 1.0, 5.0], 1), ([1.0, 1.25], 2), ([0.01, 1000.0], 2), ([10.0], 1),
                                          ([1.0, 0.123456789], 9)])
def test_q_column_takes_the_fewest_decimals_that_show_every_q(qs, expected):
    assert curves.q_decimals(qs) == expected


def test_columns_are_named_for_what_they_hold(folder, capsys):
    assert cli.main(["curves", "--kind", "lowpass", "--q", "0.5,5"]) == 0
    names, rows = cells(capsys.readouterr().out.splitlines())
    assert names == ["Q", "peak (dB)", "peak (f/f0)", "gain at f0 (dB)", "3 dB low edge (f/f0)", "3 dB high edge (f/f0)",
                     "3 dB bandwidth (f/f0)", "gain at f0/100 (dB)"]

    # a lowpass band runs from DC at low Q, so its bandwidth is its high edge
    low_q, high_q = rows
    assert low_q[2] == "DC" and low_q[4] == "DC" and low_q[5] == low_q[6]
    assert float(high_q[4]) > 0.8 and float(high_q[6]) == pytest.approx(float(high_q[5]) - float(high_q[4]), abs=2e-5)


@pytest.mark.parametrize("text, kind", [("DAPGF", "dapgf"), ("Ozgf", "ozgf"), ("LOWPASS", "lowpass"), ("2P1Z", "2p1z"),
                                        (" dapgf ", "dapgf")])
def test_kind_in_any_case(text, kind):
    assert curves.parse_kind(text) == kind


@pytest.mark.parametrize("text", ["dapg", "", "dap gf", "2p1", None])
def test_garbled_kind_fails(text):
    with pytest.raises(curves.CurveError, match="unknown kind"):
        curves.parse_kind(text)


def test_command_takes_the_kind_in_capitals(folder, capsys):
    assert cli.main(["curves", "--kind", "DAPGF", "--order", "4", "--q", "10"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("dapgf, order 4, frequency over f0\n")
    assert sorted(path.name for path in folder.iterdir()) == ["dapgf_order4.csv", "dapgf_order4.png"]


# BIQUAD CHECK VERDICT
def biquad_with_peak(kind, offset_db, q=5.0):
    reference = math.log(q)
    row = curves.Row(q, curves.Peak(0.99, reference + offset_db * math.log(10) / 20), -100.0, 0.9, 1.1, 0.0)
    return curves.Family(kind, 1, [row])


@pytest.mark.parametrize("kind", ["lowpass", "2p1z"])
@pytest.mark.parametrize("offset_db, verdict", [(0.4999, "within"), (0.5001, "not within"), (-0.4999, "within"),
                                                (-0.5001, "not within"), (0.0, "within")])
def test_biquad_check_has_a_verdict_at_the_window_edges(kind, offset_db, verdict):
    lines, held = curves.peak_checks(biquad_with_peak(kind, offset_db))
    assert lines == [f"check Q 5: peak {curves.fixed(13.9794 + offset_db, 4)} dB at 0.990000 f0, "
                     f"{abs(offset_db):.4f} dB {'above' if offset_db >= 0 else 'below'} 20*log10(Q) = 13.9794 dB, "
                     f"{verdict} 0.5 dB of 20*log10(Q)"]
    assert held


@pytest.mark.parametrize("arguments", [["--kind", "lowpass", "--q", "0.5,1,5"], ["--kind", "2p1z", "--q", "0.5,5"]])
def test_every_biquad_check_line_has_a_verdict(folder, capsys, arguments):
    assert cli.main(["curves", *arguments]) == 0
    checks = [line for line in capsys.readouterr().out.splitlines() if line.startswith("check ")]
    assert len(checks) == len(arguments[-1].split(","))
    assert all(re.search(r", (not )?within 0\.5 dB of 20\*log10\(Q\)$", line) for line in checks), checks
    assert checks[-1].endswith(", within 0.5 dB of 20*log10(Q)")
    assert checks[0].endswith(", not within 0.5 dB of 20*log10(Q)")


@pytest.mark.parametrize("text", ["2k", "2000", "2e3", "2.0k", "0.002M"])
def test_f0_forms(text):
    assert curves.channels.parse_number(text, "--f0") == 2000.0


@pytest.mark.parametrize("spec, values", [
    ("10", [10.0]),
    ("1,2,5,10", [1.0, 2.0, 5.0, 10.0]),
    ("1:10", [float(q) for q in range(1, 11)]),
    ("1:2:0.25", [1.0, 1.25, 1.5, 1.75, 2.0]),
    ("0.1:0.3:0.1", [0.1, 0.2, 0.3]),
    ("1:4:2", [1.0, 3.0]),
    ("3:3", [3.0]),
    ("1:3,5", [1.0, 2.0, 3.0, 5.0]),
    ("0.01,1000", [0.01, 1000.0]),
    ("1:100", [float(q) for q in range(1, 101)]),
])
def test_q_forms(spec, values):
    assert curves.parse_q(spec) == values


def test_curves_go_to_build_curves_by_default():
    assert curves.FOLDER != ROOT / "build" / "curves", "the tests must not write into the project's build/"
    assert curves.BUILD == ROOT / "build" and curves.BUILD / "curves" == ROOT / "build" / "curves"


def test_command_names_the_files_it_writes(folder, capsys, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", folder.parent)
    assert cli.main(["curves", "--kind", "dapgf", "--order", "4", "--q", "10"]) == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    for suffix in ("csv", "png"):
        assert f"wrote {folder.name}/dapgf_order4.{suffix}" in captured.out.splitlines()
        assert (folder / f"dapgf_order4.{suffix}").stat().st_size > 0


# BAD INPUT
BAD = [
    (["--kind", "nokit", "--order", "4", "--q", "5"], "unknown kind 'nokit'"),
    (["--kind", "dapgf", "--order", "0", "--q", "5"], "1 or more"),
    (["--kind", "ozgf", "--order=-1", "--q", "5"], "1 or more"),
    (["--kind", "dapgf", "--order", "17", "--q", "5"], "16 or less"),
    (["--kind", "dapgf", "--order", "2.5", "--q", "5"], "whole number"),
    (["--kind", "dapgf", "--order", "four", "--q", "5"], "whole number"),
    (["--kind", "dapgf", "--q", "5"], "--order is needed"),
    (["--kind", "lowpass", "--order", "2", "--q", "5"], "order 1 only"),
    (["--kind", "2p1z", "--order", "2", "--q", "5"], "order 1 only"),
    (["--kind", "dapgf", "--order", "4", "--q", "0"], "greater than zero"),
    (["--kind", "dapgf", "--order", "4", "--q=-1"], "greater than zero"),
    (["--kind", "dapgf", "--order", "4", "--q", "0.0099"], "outside 0.01 to 1000"),
    (["--kind", "dapgf", "--order", "4", "--q", "1000.1"], "outside 0.01 to 1000"),
    (["--kind", "dapgf", "--order", "4", "--q", "10:1"], "reversed"),
    (["--kind", "dapgf", "--order", "4", "--q", "2:1.999"], "reversed"),
    (["--kind", "dapgf", "--order", "4", "--q", "0:10"], "greater than zero"),
    (["--kind", "dapgf", "--order", "4", "--q", "1:10:0"], "greater than zero"),
    (["--kind", "dapgf", "--order", "4", "--q", "1:2:3:4"], "garbled"),
    (["--kind", "dapgf", "--order", "4", "--q", "1:"], "not a number"),
    (["--kind", "dapgf", "--order", "4", "--q", "a:b"], "not a number"),
    (["--kind", "dapgf", "--order", "4", "--q", "1,,2"], "not a number"),
    (["--kind", "dapgf", "--order", "4", "--q", "five"], "not a number"),
    (["--kind", "dapgf", "--order", "4", "--q", "1,1"], "twice"),
    (["--kind", "dapgf", "--order", "4", "--q", "1:101"], "more than 100"),
    (["--kind", "dapgf", "--order", "4", "--q", "5", "--f0", "0"], "greater than zero"),
    (["--kind", "dapgf", "--order", "4", "--q", "5", "--f0=-2k"], "greater than zero"),
    (["--kind", "dapgf", "--order", "4", "--q", "5", "--f0", "nan"], "not a number"),
    (["--kind", "dapgf", "--order", "4", "--q", "5", "--f0", "1e400"], "not finite"),
    (["--kind", "dapgf", "--order", "4", "--q", "5", "--f0", "2kHz"], "not a number"),
    (["--kind", "dapgf", "--order", "4"], "required: --q"),
]


@pytest.mark.parametrize("arguments, says", BAD, ids=[" ".join(arguments) for arguments, _ in BAD])
def test_bad_input_fails_in_one_line_and_writes_nothing(folder, capsys, arguments, says):
    try:
        status = cli.main(["curves", *arguments])
    except SystemExit as exit:
        status = exit.code
    assert status != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1
    assert says in captured.err
    assert not folder.exists()


def test_unknown_kind_leaves_earlier_curves_alone(folder, capsys):
    assert cli.main(["curves", "--kind", "dapgf", "--order", "4", "--q", "5"]) == 0
    listing = lambda: sorted((path.name, path.stat().st_mtime_ns) for path in folder.iterdir())
    before = listing()
    capsys.readouterr()
    assert cli.main(["curves", "--kind", "nokit", "--order", "4", "--q", "5"]) == 2
    assert capsys.readouterr().err == "kabis: unknown kind 'nokit': choose dapgf, ozgf, lowpass or 2p1z\n"
    assert listing() == before and len(before) == 2
