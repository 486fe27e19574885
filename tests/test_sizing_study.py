import math

import numpy as np
import pytest

from kabis import channels, rules, sizing_study
from kabis.measure import MeasureError

TARGET = sizing_study.Target("study99", 2000.0, 5.0, 4e-12)


def outcome(**changes):
    values = {"q_predicted": 6.0, "q_reach": (3.0, 7.0), "f0_error_pct": -2.0, "q_measured": 6.3}
    return sizing_study.Outcome(TARGET, **{**values, **changes})


# GRID
def test_grid_holds_the_range_ends_and_both_channels():
    grid = {(target.f0_hz, target.q, target.cap_f) for target in sizing_study.targets()}
    assert len(grid) >= 12
    assert (2000.0, 5.0, 4e-12) in grid and (6000.0, 5.0, 4e-12) in grid
    for key, values in (("f0_hz", {f0 for f0, _, _ in grid}), ("q", {q for _, q, _ in grid}),
                        ("cap_f", {cap for _, _, cap in grid})):
        low, high = channels.RANGE[key][:2]
        assert min(values) == pytest.approx(low) and max(values) == pytest.approx(high)
    assert set(sizing_study.MONTE_CARLO) <= grid


# VERDICTS
def test_a_target_inside_every_figure_lands():
    assert sizing_study.misses(outcome()) == []


@pytest.mark.parametrize("error, lands", [(4.99, True), (5.01, False), (-4.99, True), (-5.01, False)])
def test_untrimmed_f0_just_either_side_of_five_percent(error, lands):
    assert (sizing_study.misses(outcome(f0_error_pct=error)) == []) == lands


@pytest.mark.parametrize("measured, lands", [(6.59, True), (6.61, False), (5.41, True), (5.39, False)])
def test_q_just_either_side_of_ten_percent_of_the_predicted(measured, lands):
    assert (sizing_study.misses(outcome(q_measured=measured)) == []) == lands


@pytest.mark.parametrize("reach, lands", [((5.0, 7.0), True), ((5.01, 7.0), False), ((3.0, 5.0), True), ((3.0, 4.99), False)])
def test_target_q_just_inside_and_outside_the_iq_dac_reach(reach, lands):
    assert (sizing_study.misses(outcome(q_reach=reach)) == []) == lands


@pytest.mark.parametrize("sigma, lands", [({"io": 0.05, "iq": 0.06}, True), ({"io": 0.0501, "iq": 0.03}, False),
                                          ({"io": 0.03, "iq": 0.0601}, False)])
def test_monte_carlo_sigma_against_the_budget(sigma, lands):
    assert (sizing_study.misses(outcome(sigma_ln=sigma)) == []) == lands


@pytest.mark.parametrize("changes, says", [({"f0_error_pct": math.nan}, "untrimmed f0 not measured"),
                                           ({"q_measured": math.nan}, "Q not measured"),
                                           ({"q_predicted": -1.0}, "no positive predicted Q"),
                                           ({"q_reach": (math.nan, 7.0)}, "IQ DAC reach not known")])
def test_a_missing_figure_is_a_miss(changes, says):
    assert says in sizing_study.misses(outcome(**changes))


def test_sigma_of_ln_by_hand():
    values = [1.0, math.e]
    assert sizing_study.sigma_ln(values) == pytest.approx(math.sqrt(0.5))
    assert sizing_study.sigma_ln(values[::-1]) == pytest.approx(math.sqrt(0.5))


@pytest.mark.parametrize("values", [[1.0], [1.0, -1.0], [1.0, math.nan], []])
def test_sigma_of_ln_refuses_bad_values(values):
    with pytest.raises(MeasureError):
        sizing_study.sigma_ln(values)


# TABLE
def test_table_rows_name_broken_rules_and_misses():
    broken = rules.Check("headroom", "least VDS - VDSAT", "-41 mV", "150 mV", "core", False)
    lines = sizing_study.table([outcome(broken=[broken], f0_error_pct=-6.0), outcome(f0_error_pct=-0.0004)])
    assert len(lines) == 4
    assert "| headroom | untrimmed f0 -6.0 % |" in lines[2]
    assert "| -0.0 |" not in lines[3] and "| 0.0 |" in lines[3]
    assert lines[3].endswith("| none | none |")


def test_section_replaces_only_between_its_markers():
    text = f"# Sizing\n\nbefore\n{sizing_study.BEGIN}\nold\n{sizing_study.END}\nafter\n"
    new = sizing_study.replace_section(text, sizing_study.section([outcome()], "abc1234", "2026-12-21"))
    assert new.startswith("# Sizing\n\nbefore\n") and new.endswith(f"{sizing_study.END}\nafter\n")
    assert "old" not in new and "commit abc1234, 2026-12-21" in new and "1 of 1 targets landed" in new


@pytest.mark.parametrize("text", ["no markers\n", f"{sizing_study.END}\n{sizing_study.BEGIN}\n",
                                  f"{sizing_study.BEGIN}\n{sizing_study.BEGIN}\n{sizing_study.END}\n"])
def test_section_needs_its_markers_once_and_in_order(text):
    with pytest.raises(channels.InputError):
        sizing_study.replace_section(text, "x")


@pytest.mark.parametrize("error", [channels.InputError, ValueError])
def test_study_of_a_broken_target_records_the_error(monkeypatch, tmp_path, error):
    def fails(*arguments, **keywords):
        raise error("no sizing")

    monkeypatch.setattr(sizing_study.build, "size", fails)
    result = sizing_study.study(TARGET, tmp_path)
    assert result.error == "no sizing"
    assert "no sizing" not in sizing_study.misses(result)
    row = sizing_study.table([result])[2]
    assert "| not checked | untrimmed f0 not measured;" in row and row.endswith("; no sizing |")
