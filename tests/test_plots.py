"""Tests of the datasheet plots' log reading."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bench_logs  # noqa: E402
import plot_delay  # noqa: E402
import plot_fine_steps  # noqa: E402
import plot_jitter  # noqa: E402

RUN = ROOT / "tests/cases/signoff_run"


@pytest.fixture
def run(tmp_path):
    """A copy of the fixture run folder that a test may damage."""
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


# Fine steps

def test_fine_steps_known_answer_at_both_corners():
    result, netlists = plot_fine_steps.read_run(RUN, ["tt", "ss_hot"])
    steps, fine_range = result["tt"]
    assert len(steps) == 63
    assert steps[2] == pytest.approx(0.3, abs=1e-6)
    assert steps[39] == pytest.approx(0.9, abs=1e-6)
    assert steps[0] == pytest.approx(0.5, abs=1e-6)
    assert fine_range == pytest.approx(31.7, abs=1e-6)
    assert result["ss_hot"][1] == pytest.approx(50.6, abs=1e-6)
    assert netlists == "fine_delay extracted, other blocks schematic"


def test_fine_steps_are_taken_at_coarse_code_7_and_not_across_the_taps():
    # The fixture's taps are 20 ps apart, so a sweep read from the wrong codes shows a 20 ps step
    steps, _ = plot_fine_steps.corner_steps(RUN / "spec/delay/tt")
    assert max(steps) < 1.0
    assert min(steps) > 0.0


def test_extremes_in_both_orders():
    # tt has its smallest step first, ss_hot its largest
    steps, _ = plot_fine_steps.corner_steps(RUN / "spec/delay/tt")
    assert plot_fine_steps.extremes(steps) == (pytest.approx((0.3, 3)), pytest.approx((0.9, 40)))
    steps, _ = plot_fine_steps.corner_steps(RUN / "spec/delay/ss_hot")
    assert plot_fine_steps.extremes(steps) == (pytest.approx((0.6, 63)), pytest.approx((1.2, 1)))
    assert plot_fine_steps.extremes([0.4, 0.2, 0.9]) == ((0.2, 2), (0.9, 3))
    assert plot_fine_steps.extremes([0.9, 0.2, 0.4]) == ((0.2, 2), (0.9, 1))


def test_a_repeated_measure_block_is_read_once():
    text = (RUN / "spec/delay/tt/whole_path.log").read_text()
    assert text.count("\ndelay40 ") == 2
    assert plot_fine_steps.fine_delays(RUN / "spec/delay/tt")[40] == pytest.approx(420.0 + 0.5 * 38 + 0.3 + 0.9)


def test_fine_steps_fail_on_a_missing_corner_or_log(run):
    with pytest.raises(bench_logs.LogError, match="ff_cold"):
        plot_fine_steps.read_run(run, ["tt", "ff_cold"])
    (run / "spec/delay/ss_hot/whole_path.log").unlink()
    with pytest.raises(bench_logs.LogError, match="whole_path.log is missing"):
        plot_fine_steps.read_run(run, ["ss_hot"])


# The tt log prints its measures twice, so a measure is lost only where both copies go
@pytest.mark.parametrize("old, new, count, message", [
    ("delay12             =  4.223000e-10", "delay12             =  4.22300Oe-10", 1, "unparsed value"),
    ("delay12             =  4.223000e-10", "delay12             =  failed", 1, "unparsed value"),
    ("delay70             =", "delay7O             =", -1, "delay70"),
    ("delay40             =  4.363000e-10", "delay40             =  4.373000e-10", 1, "given as"),
    ("\n* stderr\n", "\n", 1, "cut"),
])
def test_fine_steps_fail_on_a_garbled_whole_path_log(run, old, new, count, message):
    edit(run / "spec/delay/tt/whole_path.log", old, new, count)
    with pytest.raises(bench_logs.LogError, match=message):
        plot_fine_steps.corner_steps(run / "spec/delay/tt")


def test_fine_steps_fail_where_the_bench_printed_other_figures(run):
    edit(run / "spec/delay/ss_hot/command.log", "fine_step_max_ps = 1.2", "fine_step_max_ps = 0.6")
    with pytest.raises(bench_logs.LogError, match="fine_step_max_ps"):
        plot_fine_steps.corner_steps(run / "spec/delay/ss_hot")
    (run / "spec/delay/tt/command.log").unlink()
    with pytest.raises(bench_logs.LogError, match="missing"):
        plot_fine_steps.corner_steps(run / "spec/delay/tt")


def test_main_fails_before_drawing_when_a_corner_is_missing(tmp_path, capsys):
    output = tmp_path / "steps.png"
    assert plot_fine_steps.main([str(RUN), "--output", str(output)]) == 1
    assert "ss_cold" in capsys.readouterr().err
    assert not output.exists()


# Jitter by stage

def test_jitter_known_answer_at_both_corners():
    result, netlists = plot_jitter.read_run(RUN, ["tt", "ss_hot"])
    parts, total = result["tt"]
    assert len(parts) == 15
    assert parts[0] == pytest.approx(30.0)
    assert parts[11] == pytest.approx(100.0)
    assert total == pytest.approx(276.405, abs=1e-3)
    assert plot_jitter.groups(parts) == pytest.approx({"line": 140.0, "fine_delay": 100.0, "out_stage": 216.333}, abs=1e-3)
    ss_hot = plot_jitter.groups(result["ss_hot"][0])
    assert ss_hot == pytest.approx({"line": 204.756, "fine_delay": 150.0, "out_stage": 318.748}, abs=1e-3)
    assert netlists == "fine_delay extracted, other blocks schematic"


def test_jitter_keeps_the_bench_order_of_stages():
    parts, _ = plot_jitter.stage_jitter((RUN / "spec/jitter/ss_hot/command.log").read_text(), "log")
    assert [part for part in parts[12:]] == pytest.approx([300.0, 100.0, 40.0])
    assert [name for name, _ in plot_jitter.STAGES][12:] == ["out_stage pair and mirror", "out_stage inverter 1",
                                                            "out_stage inverter 2"]


@pytest.mark.parametrize("old, new, message", [
    ("mux2 level 2 at xcoarse.m21: 250.0 uV over 5.000 mV/ps is 50.0 fs\n", "", "mux2 level 2"),
    ("is 100.0 fs", "is 1OO.0 fs", "unparsed value"),
    ("1000.0 uV over 12.500 mV/ps is 80.0 fs", "1000.0 uV over 12.500 mV/ps is 40.0 fs", "is not 40"),
    ("fine_delay at fine", "fine_delay at coarse", "not at fine"),
    ("jitter_fs = 276.405", "jitter_fs = 552.81", "add to"),
    ("jitter_fs = 276.405", "jitter_fs =", "unparsed value"),
    ("jitter_fs = 276.405\n", "", "jitter_fs"),
    ("jitter is an estimate", "jitter is", "estimate"),
    ("input_buffer at t0", "input buffer at t0", "unknown stage"),
])
def test_jitter_fails_on_a_garbled_log(run, old, new, message):
    path = run / "spec/jitter/tt/command.log"
    edit(path, old, new)
    with pytest.raises(bench_logs.LogError, match=message):
        plot_jitter.stage_jitter(path.read_text(), str(path))


def test_jitter_fails_on_a_repeated_stage(run):
    path = run / "spec/jitter/tt/command.log"
    line = "fine_delay at fine: 200.0 uV over 2.000 mV/ps is 100.0 fs\n"
    edit(path, line, line + line)
    with pytest.raises(bench_logs.LogError, match="twice"):
        plot_jitter.stage_jitter(path.read_text(), str(path))


def test_jitter_fails_on_a_missing_corner_or_log(run):
    with pytest.raises(bench_logs.LogError, match="ss_cold"):
        plot_jitter.read_run(run, ["ss_cold"])
    (run / "spec/jitter/tt/command.log").unlink()
    with pytest.raises(bench_logs.LogError, match="command.log is missing"):
        plot_jitter.read_run(run, ["tt"])
    (run / "spec/jitter/ss_hot/command.log").write_text("\n")
    with pytest.raises(bench_logs.LogError, match="empty"):
        plot_jitter.read_run(run, ["ss_hot"])


# Netlists and the run's name

def test_netlist_kind_tells_extracted_from_schematic(run):
    folder = run / "spec/jitter/tt"
    assert bench_logs.netlist_kind(folder) == "extracted"
    edit(folder / "cells.spice", "* fine_delay, extracted by Magic\n", "")
    assert bench_logs.netlist_kind(folder) == "schematic"
    assert bench_logs.blocks(["schematic", "schematic"]) == "every block schematic"
    with pytest.raises(bench_logs.LogError, match="disagree"):
        bench_logs.blocks(["schematic", "extracted"])
    edit(folder / "cells.spice", ".subckt fine_delay", ".subckt other")
    with pytest.raises(bench_logs.LogError, match="no subcircuit"):
        bench_logs.netlist_kind(folder)
    (folder / "cells.spice").unlink()
    with pytest.raises(bench_logs.LogError, match="missing"):
        bench_logs.netlist_kind(folder)


def test_run_name_uses_the_label_or_the_folder(tmp_path):
    assert bench_logs.run_name(RUN, "clean-clone CI run") == "clean-clone CI run"
    assert "tests/cases/signoff_run" in bench_logs.run_name(RUN)
    assert bench_logs.run_name(tmp_path) == f"run folder {tmp_path.resolve()}"


def test_limits_come_from_the_locked_rows():
    assert bench_logs.limit("fine_step_min", "min") == 0.2
    assert bench_logs.limit("fine_step_max", "max") == 1.0
    assert bench_logs.limit("jitter", "max") == 150
    with pytest.raises(bench_logs.LogError):
        bench_logs.limit("jitter", "min")


# Delay against code

def test_delay_taps_and_sweep_known_answer():
    result, _ = plot_delay.read_run(RUN, ["tt", "ss_hot"])
    taps, fine = result["tt"]
    assert taps == pytest.approx([280.0 + 20.0 * tap for tap in range(8)], abs=1e-4)
    assert fine[0] == pytest.approx(taps[7], abs=1e-4)
    assert fine[63] - fine[0] == pytest.approx(31.7, abs=1e-4)
    slow_taps, _ = result["ss_hot"]
    assert slow_taps[1] - slow_taps[0] == pytest.approx(22.0, abs=1e-4)


def test_delay_missing_corner_fails():
    with pytest.raises(bench_logs.LogError):
        plot_delay.read_run(RUN, ["tt", "ss_cold"])


def test_delay_garbled_value_fails(run):
    edit(run / "spec/delay/tt/whole_path.log", "=  3.400000e-10 targ", "=  3.4OOOOOe-10 targ", count=2)
    with pytest.raises(bench_logs.LogError):
        plot_delay.read_run(run, ["tt"])
