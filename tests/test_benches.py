"""Tests of the delay bench's code schedule, the jitter bench's noise reading and the passives' header."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import delay  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402


def test_schedule_holds_taps_four_cycles_the_last_tap_until_settled_and_fine_codes_one_or_two():
    codes, changes, edges = delay.schedule()
    assert codes[:8] == [tap << 6 for tap in range(8)]
    assert codes[8:] == [(7 << 6) | fine for fine in range(1, 64)]
    holds = [later - earlier for earlier, later in zip(edges, edges[1:])]
    assert holds[:6] == [4.0] * 6
    assert holds[6] == delay.SWEEP_START_HOLD_NS
    # The sweep starts once the replica loop and the mux tails have settled
    assert edges[7] >= 50.0 and holds[6] >= 20.0
    fine = holds[7:]
    # A fine code is held two cycles exactly where the change opens three or more units
    assert [fine[code - 1] for code in (4, 8, 16, 32, 48)] == [2.0] * 5
    assert [fine[code - 1] for code in (1, 2, 3, 5, 6, 31, 33)] == [1.0] * 7
    assert fine.count(2.0) == 15


@pytest.mark.parametrize("before, after, opened", [(3, 4, 3), (31, 32, 31), (1, 2, 1), (4, 5, 0), (32, 31, 32), (63, 0, 63)])
def test_opened_units_counts_the_switches_that_open(before, after, opened):
    assert delay.opened_units(before, after) == opened


def test_tail_finger_finds_the_drain_on_tail_in_either_netlist():
    schematic = ".subckt fine_delay in_p in_n\nXM1 out_n in_p tail vss sg13_lv_nmos w=16u\nXM3 tail vbn vss vss sg13_lv_nmos w=144u\n.ends\n"
    extracted = (".subckt other a b\nX9 tail vbn vss vss sg13_lv_nmos w=4u\n.ends\n"
                 ".subckt fine_delay in_p in_n\nX5 vss vbn tail vss sg13_lv_nmos w=16u\n"
                 "X26 tail vbn vss vss sg13_lv_nmos w=16u\n.ends\n")
    assert delay.tail_finger(schematic) == "xm3"
    assert delay.tail_finger(extracted) == "x26"


@pytest.mark.parametrize("netlist", ["", ".subckt fine_delay a\nX5 vss vbn tail vss sg13_lv_nmos w=16u\n.ends\n"])
def test_tail_finger_fails_without_a_tail_device(netlist):
    with pytest.raises(measure.MeasureError):
        delay.tail_finger(netlist)


def test_schedule_changes_each_code_half_a_cycle_after_the_last_edge_of_the_one_before():
    _, changes, edges = delay.schedule()
    assert changes[0] == (0.0, 0)
    for (time, _), edge in zip(changes[1:], edges):
        assert time == pytest.approx(edge + 0.5)


def test_reference_step_compares_the_sweep_with_the_held_codes_in_either_order():
    fine = [500.0 + 0.9 * code for code in range(64)]
    fine[4] += 0.2
    schedule_step, settled_step, error = delay.reference_step(fine, [502.7, 503.6])
    assert schedule_step == pytest.approx(1.1)
    assert settled_step == pytest.approx(0.9)
    assert error == pytest.approx(0.2)
    fine[4] -= 0.4
    assert delay.reference_step(fine, [502.7, 503.6])[2] == pytest.approx(0.2)


def test_reference_step_fails_on_a_garbled_delay():
    fine = [500.0 + 0.9 * code for code in range(64)]
    with pytest.raises(measure.MeasureError):
        delay.reference_step(fine, [502.7, float("nan")])


def generator(device, name, value):
    return f"onoise_total_n.xdut.xcore.{device}_{name} = {value:.6e}"


def noise_log(stage_values):
    """A noise log with one section a stage; each stage's first owner gets the given generators."""
    lines = []
    for index, (_, _, _, owners) in enumerate(jitter.STAGES):
        device = f"{owners[0]}.xm1.nsg13_lv_nmos"
        idid, igig = stage_values.get(index, (1e-4, 0.0))
        lines += [f"stage {index} noise",
                  # The device's total overstates its generators and must be skipped
                  f"onoise_total_n.xdut.xcore.{device} = {10 * (idid + igig):.6e}",
                  generator(device, "idid", idid), generator(device, "igig", igig),
                  # A device of no stage is skipped
                  "onoise_total_n.xdut.xbias.xm1.nsg13_lv_nmos_idid = 9.0e-03",
                  "onoise_total_n.xdut.xcore.xref.xm1.nsg13_lv_nmos_idid = 9.0e-03",
                  f"stage {index} done"]
    return "\n".join(lines)


def test_stage_noise_sums_the_generators_of_its_own_devices():
    noise = jitter.stage_noise(noise_log({0: (3e-4, 4e-4), 3: (6e-4, 8e-4)}))
    assert noise[0] == pytest.approx(5e-4)
    assert noise[3] == pytest.approx(1e-3)
    assert noise[1] == pytest.approx(1e-4)


def test_stage_noise_fails_on_a_missing_section():
    text = noise_log({}).replace("stage 5 done", "")
    with pytest.raises(measure.MeasureError):
        jitter.stage_noise(text)


def test_stage_noise_fails_when_a_stage_has_no_generators():
    text = "\n".join(line for line in noise_log({}).splitlines() if "xcoarse.xd4." not in line)
    with pytest.raises(measure.MeasureError):
        jitter.stage_noise(text)


HEADER = """* ss_hot
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.temp 85
.param vdd=1.08
.param passives=bcs
"""


def test_passives_header_sets_the_three_passive_sections_and_leaves_the_devices():
    text = spicerun.passives_header(HEADER, "bcs")
    assert ".lib /kit/models/cornerRES.lib res_bcs" in text
    assert ".lib /kit/models/cornerCAP.lib cap_bcs" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_bcs" in text
    assert ".lib /kit/models/cornerMOSlv.lib mos_ss" in text and "dio_ss" in text
    assert "wcs" not in text and "passives" not in text


def test_passives_header_keeps_the_mismatch_sections():
    text = spicerun.passives_header(HEADER.replace("res_wcs", "res_wcs_mismatch").replace("passives=bcs", "passives=typ"), "typ")
    assert "res_typ_mismatch" in text and "cap_typ" in text


@pytest.mark.parametrize("header, passives", [
    (HEADER, "nokit"),
    (HEADER.replace(".lib /kit/models/cornerCAP.lib cap_wcs\n", ""), "bcs"),
    (HEADER.replace("hbt_wcs", "hbt_fast"), "bcs"),
    (HEADER + ".lib /kit/models/cornerRES.lib res_typ\n", "bcs"),
    (HEADER, "wcs"),
])
def test_passives_header_fails_on_a_missing_garbled_or_unlike_section(header, passives):
    with pytest.raises(spicerun.SimulationError):
        spicerun.passives_header(header, passives)
