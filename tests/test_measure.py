"""Tests of the bench figures."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import spicerun  # noqa: E402


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "1.0"])
def test_finite_rejects_garbled_values(bad):
    with pytest.raises(measure.MeasureError):
        measure.finite("delays", [1.0, bad])


def test_finite_rejects_no_values():
    with pytest.raises(measure.MeasureError):
        measure.finite("delays", [])


def test_fine_figures_of_a_uniform_line():
    line = [10.0 + 0.4 * code for code in range(64)]
    step_min, step_max, span = measure.fine_figures(line)
    assert step_min == pytest.approx(0.4)
    assert step_max == pytest.approx(0.4)
    assert span == pytest.approx(25.2)


@pytest.mark.parametrize("where", [5, 40])
def test_fine_figures_find_a_short_and_a_long_step_in_both_orders(where):
    line = [0.4 * code for code in range(64)]
    # One short step at where, one long step at the other place
    other = 45 - where
    line = [value + (0.3 if code > other else 0.0) - (0.2 if code > where else 0.0) for code, value in enumerate(line)]
    step_min, step_max, _ = measure.fine_figures(line)
    assert step_min == pytest.approx(0.2)
    assert step_max == pytest.approx(0.7)


def test_fine_figures_see_a_backward_step():
    line = [0.4 * code for code in range(64)]
    line[32] -= 1.0
    step_min, _, _ = measure.fine_figures(line)
    assert step_min == pytest.approx(-0.6)


def test_fine_figures_need_64_codes():
    with pytest.raises(measure.MeasureError):
        measure.fine_figures([0.4 * code for code in range(63)])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_coarse_step_in_both_orders(order):
    steps = [13.0, 15.5, 12.0, 13.0, 13.0, 14.0, 13.0][::order]
    taps = [sum(steps[:tap]) for tap in range(8)]
    assert measure.largest_coarse_step(taps) == pytest.approx(15.5)


def test_largest_coarse_step_needs_8_taps():
    with pytest.raises(measure.MeasureError):
        measure.largest_coarse_step([0.0, 13.0, 26.0])


def test_total_range_is_longest_less_shortest():
    assert measure.total_range(55.0, 171.0) == pytest.approx(116.0)
    assert measure.total_range(171.0, 55.0) == pytest.approx(-116.0)


def test_mean_keeps_sign():
    assert measure.mean([0.4e-12, 0.6e-12]) == pytest.approx(0.5e-12)
    assert measure.mean([-0.4e-12, -0.6e-12]) == pytest.approx(-0.5e-12)


def test_mean_rejects_missing_values():
    with pytest.raises(measure.MeasureError):
        measure.mean([])
    with pytest.raises(measure.MeasureError):
        measure.mean([1e-12, float("nan")])


def test_cycles_round_up_whole_periods():
    assert measure.cycles(5e-9, 135.4e-9, 1e-9) == 131
    assert measure.cycles(5e-9, 135.0e-9, 1e-9) == 130


def test_cycles_reject_done_before_start():
    with pytest.raises(measure.MeasureError):
        measure.cycles(5e-9, 4e-9, 1e-9)


def test_root_sum_square_of_known_parts():
    assert measure.root_sum_square([30.0, 40.0]) == pytest.approx(50.0)
    assert measure.root_sum_square([30.0] * 4) == pytest.approx(60.0)


def test_root_sum_square_rejects_missing_parts():
    with pytest.raises(measure.MeasureError):
        measure.root_sum_square([])
    with pytest.raises(measure.MeasureError):
        measure.root_sum_square([30.0, math.nan])


def test_values_read_measure_lines():
    text = "tin0                =  4.002e-09 targ=...\nno value here\ntout0 = -1.5e-12\n"
    assert spicerun.values(text) == {"tin0": 4.002e-09, "tout0": -1.5e-12}


def test_values_skip_garbled_numbers():
    assert spicerun.values("tin0 = failed\ntout0 = 1.0e-9x\n") == {}
