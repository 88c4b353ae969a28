"""Tests of the windowed-step runner and of the check that every measure was read inside a window."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import spicerun  # noqa: E402
import stepped  # noqa: E402

PS = 1e-12
NS = 1e-9
WINDOWS = [(10 * NS, 11 * NS), (20 * NS, 20.5 * NS)]


def test_parse_windows_reads_ns_and_sorts():
    found = stepped.parse_windows("20:20.5,10:11")
    assert [time for window in found for time in window] == pytest.approx([time for window in WINDOWS for time in window])


@pytest.mark.parametrize("text", ["", "10-11", "11:10", "10:10", "-1:2", "10:12,11:13", "10:11,x"])
def test_parse_windows_fails_on_garbled_reversed_or_overlapping_windows(text):
    with pytest.raises(stepped.WindowError):
        stepped.parse_windows(text)


def test_limit_holds_the_fine_step_inside_a_window():
    assert stepped.limit(10.2 * NS, 10 * PS, WINDOWS, 1 * PS, 30 * NS) == pytest.approx(1 * PS)
    assert stepped.limit(10.2 * NS, 0.3 * PS, WINDOWS, 1 * PS, 30 * NS) == pytest.approx(0.3 * PS)


def test_limit_leaves_a_step_between_windows_alone():
    assert stepped.limit(12 * NS, 10 * PS, WINDOWS, 1 * PS, 30 * NS) == pytest.approx(10 * PS)
    assert stepped.limit(11 * NS, 10 * PS, WINDOWS, 1 * PS, 30 * NS) == pytest.approx(10 * PS)


def test_limit_ends_a_step_at_the_next_window_or_takes_the_fine_step_into_it():
    # 4 ps from the window: end on its start
    assert stepped.limit(9.996 * NS, 10 * PS, WINDOWS, 1 * PS, 30 * NS) == pytest.approx(4 * PS)
    # 0.5 ps from it: at most the fine step
    assert stepped.limit(9.9995 * NS, 10 * PS, WINDOWS, 1 * PS, 30 * NS) == pytest.approx(1 * PS)


def test_limit_ends_the_last_step_on_the_final_time_never_past_it():
    for time in (29.995 * NS, 29.99 * NS + 3e-21, 2.9993e-8):
        delta = stepped.limit(time, 10 * PS, WINDOWS, 1 * PS, 30 * NS)
        assert time + delta <= 30 * NS
        assert math.isclose(time + delta, 30 * NS, rel_tol=1e-15)


def test_longest_step_reads_only_steps_that_overlap_a_window():
    times = [9.98 * NS, 9.99 * NS, 10.0 * NS, 10.001 * NS, 10.003 * NS, 11.0 * NS, 11.02 * NS]
    # 10.003 to 11.0 overlaps the first window and is the longest
    assert stepped.longest_step(times, WINDOWS) == pytest.approx(0.997 * NS)
    assert stepped.longest_step(times[:5], WINDOWS) == pytest.approx(2 * PS)
    assert stepped.longest_step([1 * NS, 2 * NS], WINDOWS) == 0.0


def test_final_time_reads_the_tran_stop_with_its_unit():
    assert stepped.final_time("* t\n.tran 10p 249.8n 0 10p\n.end\n") == pytest.approx(249.8 * NS)
    assert stepped.final_time(".TRAN 1p 5.8N\n") == pytest.approx(5.8 * NS)
    assert stepped.final_time(".tran 1p 2e-9\n") == pytest.approx(2 * NS)


@pytest.mark.parametrize("text", ["* no analysis\n", ".tran 1p\n", ".tran 1p 5n\n.tran 1p 6n\n", ".tran 1p fast\n"])
def test_final_time_fails_without_one_readable_tran(text):
    with pytest.raises(stepped.WindowError):
        stepped.final_time(text)


@pytest.mark.parametrize("arguments", [["deck.sp", "1"], ["missing.sp", "1", "1:2"], ["deck.sp", "0", "1:2"],
                                       ["deck.sp", "1", "2:1"]])
def test_runner_refuses_missing_or_garbled_arguments(tmp_path, arguments):
    (tmp_path / "deck.sp").write_text("* t\nr1 a 0 1k\nv1 a 0 1\n.tran 1p 2n\n.end\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "stepped.py"), *arguments], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_runner_holds_the_step_inside_its_window_and_times_an_rc_edge(tmp_path):
    # A 1 kohm, 1 pF low-pass driven by a 1 ps step at 1 ns crosses half way 0.693 ns later
    (tmp_path / "rc.sp").write_text("* rc\nv1 a 0 pwl(0 0 1n 0 1.001n 1)\nr1 a b 1k\nc1 b 0 1p\n"
                                    ".tran 50p 4n 0 50p\n"
                                    ".meas tran rc_delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1\n.end\n")
    text = spicerun.run_text((tmp_path / "rc.sp").read_text(), tmp_path, "rc",
                             command=[sys.executable, str(ROOT / "benches" / "stepped.py"), "rc.sp", "1", "0.9:2.5"])
    assert "longest step overlapping a window 1.0000 ps" in text
    assert spicerun.values(text)["rc_delay"] == pytest.approx(0.6931e-9, rel=2e-3)
    assert spicerun.measures_outside(text, [(0.9, 2.5)]) == []


def test_measures_outside_names_a_measure_whose_trigger_or_target_missed_every_window():
    text = ("delay0              =  4.059534e-10 targ=  9.432077e-09 trig=  9.026124e-09\n"
            "delay1              =  4.060239e-10 targ=  1.043215e-08 trig=  1.002612e-08\n"
            "load_ohm = 332.2\n")
    assert spicerun.measures_outside(text, [(8.9, 9.7), (9.9, 10.7)]) == []
    assert spicerun.measures_outside(text, [(8.9, 9.7), (10.1, 10.7)]) == ["delay1"]
    assert spicerun.measures_outside(text, [(9.1, 9.7)]) == ["delay0", "delay1"]


def test_merged_joins_touching_windows_in_either_order():
    assert model.merged([(3.0, 4.0), (1.0, 2.0), (2.0, 2.5)]) == [(1.0, 2.5), (3.0, 4.0)]
    assert model.merged([(1.0, 3.0), (2.0, 2.5)]) == [(1.0, 3.0)]


def test_every_edge_of_the_whole_deck_is_read_inside_a_window():
    _, _, edges, drift, early = model.schedule()
    windows = model.whole_windows()
    for edge in edges + drift:
        assert any(start <= edge - model.READ_BEFORE_NS and edge + model.READ_AFTER_NS <= stop for start, stop in windows)
    # The first edge also times ctrl_clk, and an edge just after a coarse change can come late
    for edge in [edges[0]] + [time for times in early.values() for time in times]:
        assert any(start <= edge - model.READ_BEFORE_NS and edge + model.LATE_READ_AFTER_NS <= stop for start, stop in windows)
    # The windows are a small part of the run
    assert sum(stop - start for start, stop in windows) < 0.25 * edges[-1]


def test_step_windows_hold_both_step_edges():
    assert model.step_windows() == [(edge - model.READ_BEFORE_NS, edge + model.READ_AFTER_NS) for edge in model.STEP_EDGES_NS]
