"""Tests of the model bench's fits and its comparison."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
import model  # noqa: E402


def test_fine_law_recovers_both_coefficients():
    load_ohm, unit_ff = 350.0, 3.0
    delays = {code: load_ohm * unit_ff * 1e-3 * code * (0.7 - 0.1 * code / 63) for code in (0, 1, 2, 4, 8, 16, 32, 63)}
    first, second = model.fine_law(load_ohm, unit_ff, delays)
    assert first == pytest.approx(0.7, abs=1e-9)
    assert second == pytest.approx(-0.1, abs=1e-9)


def test_fine_law_scales_with_the_load():
    delays = {0: 0.0, 1: 1.0, 63: 63.0}
    first, _ = model.fine_law(500.0, 2.0, delays)
    doubled, _ = model.fine_law(1000.0, 2.0, delays)
    assert first == pytest.approx(2 * doubled)


def test_fine_law_needs_two_codes():
    with pytest.raises(measure.MeasureError):
        model.fine_law(350.0, 3.0, {0: 0.0, 8: 4.0})


def test_fine_ps_matches_the_law():
    params = {"R_LOAD_OHM": 400.0, "C_UNIT_FF": 2.5, "FINE_A": 0.8, "FINE_B": -0.2}
    assert model.fine_ps(params, 63) == pytest.approx(1.0 * 63 * 0.6)
    assert model.fine_ps(params, 0) == 0.0


def test_decision_law_grows_as_the_skew_shrinks():
    settles = [(skew, 200.0 - 20.0 * math.log(skew)) for skew in (40.0, 10.0, 1.0, 0.2)]
    at_one, tau = model.decision_law(settles)
    assert at_one == pytest.approx(200.0)
    assert tau == pytest.approx(20.0)
    backwards = [(skew, 200.0 + 20.0 * math.log(skew)) for skew in (40.0, 10.0, 1.0, 0.2)]
    assert model.decision_law(backwards)[1] == pytest.approx(-20.0)


def test_decision_law_needs_two_skews():
    with pytest.raises(measure.MeasureError):
        model.decision_law([(1.0, 250.0), (1.0, 251.0)])


def test_settle_tau_takes_the_largest_change():
    tau = 500.0
    small = [0.5 * math.exp(-t / tau) + 100.0 for t in (500.0, 1500.0, 2500.0)] + [100.0]
    large = [6.0 * math.exp(-t / 300.0) + 200.0 for t in (500.0, 1500.0, 2500.0)] + [200.0]
    assert model.settle_tau([small, large]) == pytest.approx(300.0, rel=1e-6)
    assert model.settle_tau([large, small]) == pytest.approx(300.0, rel=1e-6)
    falling = [200.0 - 6.0 * math.exp(-t / 300.0) for t in (500.0, 1500.0, 2500.0)] + [200.0]
    assert model.settle_tau([falling]) == pytest.approx(300.0, rel=1e-6)


def test_settle_tau_reads_the_approach_from_an_overshoot_on():
    # 6 ps short, then 2 ps long, then 2/e ps long: the approach from the overshoot takes one cycle
    overshoot = [194.0, 202.0, 200.0 + 2.0 / math.e, 200.0]
    assert model.settle_tau([overshoot]) == pytest.approx(1000.0, rel=1e-6)
    assert model.settle_tau([[206.0, 198.0, 200.0 - 2.0 / math.e, 200.0]]) == pytest.approx(1000.0, rel=1e-6)


def test_settle_tau_fails_without_an_approach():
    with pytest.raises(measure.MeasureError):
        model.settle_tau([[100.0, 100.5, 101.0, 100.0]])
    with pytest.raises(measure.MeasureError):
        model.settle_tau([[100.0, 100.0, 100.0, 100.0]])
    # growing, in either direction, or crossing at every edge
    with pytest.raises(measure.MeasureError):
        model.settle_tau([[101.0, 102.0, 103.0, 100.0]])
    with pytest.raises(measure.MeasureError):
        model.settle_tau([[99.0, 98.0, 97.0, 100.0]])
    with pytest.raises(measure.MeasureError):
        model.settle_tau([[101.0, 99.5, 100.2, 100.0]])


def test_largest_error_in_both_orders():
    transistors = {(1, 21): 300.0, (3, 63): 400.0}
    assert model.largest_error({(1, 21): 300.5, (3, 63): 398.8}, transistors) == (pytest.approx(1.2), (3, 63))
    assert model.largest_error({(1, 21): 298.8, (3, 63): 400.5}, transistors) == (pytest.approx(1.2), (1, 21))


def test_largest_error_needs_the_same_codes():
    with pytest.raises(measure.MeasureError):
        model.largest_error({(1, 21): 300.0}, {(1, 21): 300.0, (4, 0): 350.0})


def test_delay_table_reads_every_code():
    text = "model (3, 63) = 375.250 ps\nmodel (4, 0) = 358.000 ps\n"
    assert model.delay_table(text, [(4, 0), (3, 63)]) == {(4, 0): 358.0, (3, 63): 375.25}


def test_delay_table_fails_on_a_missing_or_repeated_code():
    with pytest.raises(measure.MeasureError):
        model.delay_table("model (3, 63) = 375.250 ps\n", [(3, 63), (4, 0)])
    with pytest.raises(measure.MeasureError):
        model.delay_table("model (3, 63) = 375.250 ps\nmodel (3, 63) = 375.250 ps\n", [(3, 63)])
    with pytest.raises(measure.MeasureError):
        model.delay_table("model (3, 63) = fast ps\n", [(3, 63)])


def test_sequence_reads_every_tap_then_its_check_codes_then_the_fine_fit():
    codes = model.sequence()
    assert [code for code in codes if code[1] == model.TAP_FINE and code not in model.CHECK_CODES] == \
        [(tap, model.TAP_FINE) for tap in range(8)]
    assert sorted(code for code in codes if code in model.CHECK_CODES) == sorted(model.CHECK_CODES)
    # Each check code follows its own tap, so the run takes one coarse change a tap
    for code in model.CHECK_CODES:
        assert codes[codes.index(code) - 1][0] == code[0]
    coarse = [code[0] for code in codes]
    assert coarse == sorted(coarse)
    assert codes[-1] == (7, 10)


def test_schedule_holds_the_first_code_and_every_coarse_change_until_settled():
    codes, changes, edges, drift, early = model.schedule()
    assert edges[0] == model.SETTLE_NS
    for (before, code), hold in zip(zip(codes, codes[1:]), [b - a for a, b in zip(edges, edges[1:])]):
        if before[0] != code[0]:
            assert hold == model.COARSE_SETTLE_NS
        elif code in model.CHECK_CODES:
            assert hold == model.CHECK_HOLD_NS
        else:
            assert hold in (1.0, 2.0)
    assert all(time == edge + 0.5 for (time, _), edge in zip(changes[1:], edges))
    settled = dict(zip(codes, edges))
    assert drift == [settled[code] - model.DRIFT_WINDOW_NS for code in model.CHECK_CODES]
    assert list(early) == [(tap, model.TAP_FINE) for tap in range(1, 8)]
    changed = {code: time for time, code in changes}
    for code, times in early.items():
        assert times == [changed[code] + 0.5 + cycle for cycle in range(model.EARLY_EDGES)]


def test_settle_tau_takes_the_last_entry_as_settled():
    edges = [6.0 * math.exp(-t / 300.0) + 200.0 for t in (500.0, 1500.0, 2500.0, 3500.0)]
    assert model.settle_tau([edges + [200.0]]) == pytest.approx(300.0, rel=1e-6)


def test_check_codes_are_not_fit_codes():
    fit = {(tap, model.TAP_FINE) for tap in range(8)} | {(model.FIT_TAP, fine) for fine in model.FIT_CODES}
    assert not set(model.CHECK_CODES) & fit
    assert (3, 63) in model.CHECK_CODES and (4, 0) in model.CHECK_CODES


def test_largest_change_in_both_orders():
    assert model.largest_change([400.0, 401.0], [399.4, 401.2]) == pytest.approx(0.6)
    assert model.largest_change([400.0, 401.0], [400.2, 400.4]) == pytest.approx(0.6)
    assert model.largest_change([399.4, 401.2], [400.0, 401.0]) == pytest.approx(0.6)


def test_largest_change_needs_the_same_edges():
    with pytest.raises(measure.MeasureError):
        model.largest_change([400.0, 401.0], [400.0])
    with pytest.raises(measure.MeasureError):
        model.largest_change([], [])


def test_step_deck_holds_the_step_code_and_sets_the_maximum_step():
    deck = model.step_deck(10.0)
    assert ".tran 10p 5.8n 0 10p" in deck
    assert model.OPTIONS in deck
    code = model.STEP_CODE[0] << 6 | model.STEP_CODE[1]
    for bit in range(9):
        assert f"vcode{bit} code{bit} 0 pwl(0 {{{(code >> bit) & 1}*vdd}})" in deck
    assert deck.count(".meas tran delay") == len(model.STEP_EDGES_NS)
    assert f"td={model.STEP_EDGES_NS[0] - 0.2:.3f}n" in deck


def test_whole_deck_runs_at_the_coarse_step_between_windows():
    assert f".tran {model.COARSE_STEP_PS:g}p " in model.whole_deck()
    assert f" 0 {model.COARSE_STEP_PS:g}p\n" in model.whole_deck()
    assert model.STEP_PS < model.COARSE_STEP_PS
