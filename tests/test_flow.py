"""Tests of the flow bench's report parsing."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def path(start, end, corner, arrival, slack):
    state = "VIOLATED" if slack < 0 else "MET"
    return f"""Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)
Endpoint: {end} (output port clocked by clk)
Path Group: clk
Path Type: max
Corner: {corner}

   Delay     Time   Description
-----------------------------------------------------------
   0.000    0.000   clock clk (rise edge)
   0.799    0.799   clock network delay (propagated)
   0.408    1.207 v {start}/Q (sg13g2_dfrbpq_2)
   0.127  {arrival:7.3f} v {end} (out)
          {arrival:7.3f}   data arrival time

   1.170    1.170   max_delay
            1.170   data required time
-----------------------------------------------------------
            1.170   data required time
          {-arrival:7.3f}   data arrival time
-----------------------------------------------------------
          {slack:7.3f}   slack ({state})

"""


GATING_PATH = """Startpoint: load_sync[2]$_DFF_PN0_
            (rising edge-triggered flip-flop clocked by clk)
Endpoint: trial_gate (rising clock gating-check end-point clocked by clk)
Path Group: clk
Path Type: max
Corner: slow

Fanout      Cap     Slew    Delay     Time   Description
---------------------------------------------------------------------------------
                            0.000    0.000   clock clk (rise edge)
                            0.000    0.000   clock source latency
     1    0.014    0.048    0.019    0.019 ^ clk (in)
     4    0.027    0.067    0.167    0.186 ^ clkbuf_0_clk/X (sg13g2_buf_4)
     5    0.037    0.081    0.193    0.379 ^ clkbuf_2_1__f_clk/X (sg13g2_buf_4)
     8    0.031    0.209    0.298    0.677 ^ sync_gate/GCLK (sg13g2_lgcp_1)
                   0.209    0.003    0.680 ^ load_sync[2]$_DFF_PN0_/CLK (sg13g2_dfrbpq_1)
     2    0.006    0.047    0.370    1.050 v load_sync[2]$_DFF_PN0_/Q (sg13g2_dfrbpq_1)
     2    0.006    0.055    0.171    1.220 v _243_/Y (sg13g2_nand2b_2)
     2    0.009    0.043    0.133    1.354 v place126/X (sg13g2_buf_2)
     3    0.021    0.091    0.253    1.607 v _333_/X (sg13g2_a21o_2)
     2    0.014    0.073    0.092    1.699 ^ _341_/Y (sg13g2_nand2_2)
                   0.073    0.001    1.700 ^ trial_gate/GATE (sg13g2_lgcp_1)
                                     1.700   data arrival time

                            1.000    1.000   clock clk (rise edge)
                            0.000    1.000   clock source latency
     1    0.014    0.048    0.018    1.018 ^ clk (in)
     4    0.027    0.067    0.151    1.168 ^ clkbuf_0_clk/X (sg13g2_buf_4)
     5    0.036    0.079    0.172    1.340 ^ clkbuf_2_0__f_clk/X (sg13g2_buf_4)
                   0.080    0.003    1.343 ^ trial_gate/CLK (sg13g2_lgcp_1)
                           -0.020    1.323   clock uncertainty
                            0.018    1.341   clock reconvergence pessimism
                           -0.131    1.210   library setup time
                                     1.210   data required time
---------------------------------------------------------------------------------
                                     1.210   data required time
                                    -1.700   data arrival time
---------------------------------------------------------------------------------
                                    -0.490   slack (VIOLATED)
"""


POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           6.000000e-04 2.000000e-05 5.000000e-08 6.200500e-04  50.0%
Combinational        2.000000e-04 1.000000e-04 1.000000e-07 3.001000e-04  25.0%
Clock                2.000000e-04 1.000000e-04 1.000000e-08 3.000100e-04  25.0%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.000000e-03 2.200000e-04 1.600000e-07 1.220160e-03 100.0%
                            82.0%        18.0%         0.0%
"""

DRC = """violation type: Metal Spacing
\tsrcs: net:VDD net:clk
\tbbox = (1.0600, 128.6200) - (1.3600, 128.8400) on Layer Metal3
violation type: Short
\tsrcs: net:a net:b
\tbbox = (2.0000, 1.0000) - (2.1000, 1.2000) on Layer Metal2
"""


def test_slack_of_one_path_is_read_with_its_sign():
    worst = flow.worst_slack(path("fine[2]", "code[2]", "slow", 1.210, -0.040), "slow", "test")
    assert worst["slack"] == pytest.approx(-0.040)
    assert worst["arrival"] == pytest.approx(1.210)
    assert worst["endpoint"].startswith("code[2]")


def test_a_clock_gating_check_from_the_flow_is_read():
    worst = flow.worst_slack(GATING_PATH, "slow", "test")
    assert worst["slack"] == pytest.approx(-0.490)
    assert worst["arrival"] == pytest.approx(1.700)
    assert worst["startpoint"] == "load_sync[2]$_DFF_PN0_"
    assert worst["endpoint"].startswith("trial_gate ")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_slack_is_the_least_in_either_order(order):
    reports = [path("a", "code[1]", "fast", 0.9, 0.250), path("b", "code[3]", "fast", 1.1, -0.125)]
    text = "".join(reports[index] for index in order)
    worst = flow.worst_slack(text, "fast", "test")
    assert worst["slack"] == pytest.approx(-0.125)
    assert worst["startpoint"].startswith("b")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_clock_to_code_is_the_latest_arrival_in_either_order(order):
    reports = [path("a", "code[8]", "slow", 1.050, 0.120), path("b", "swap", "slow", 1.125, 0.045)]
    text = "".join(reports[index] for index in order)
    assert flow.clock_to_code(text, "slow", "test")["arrival"] == pytest.approx(1.125)


def test_clock_to_code_rejects_a_path_to_another_port():
    with pytest.raises(flow.FlowError):
        flow.clock_to_code(path("a", "busy", "slow", 0.9, 0.1), "slow", "test")


def test_a_path_at_the_wrong_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(path("a", "code[0]", "fast", 0.9, 0.1), "slow", "test")


def test_a_slack_marked_against_its_sign_fails():
    text = path("a", "code[0]", "slow", 0.9, 0.1).replace("slack (MET)", "slack (VIOLATED)")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "slow", "test")


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    path("a", "code[0]", "slow", 0.9, 0.1).replace("   0.100   slack", "   0.1x0   slack"),
    path("a", "code[0]", "slow", 0.9, 0.1).replace("slack (MET)", "").replace("data arrival", "data"),
    "Warning: something\n" + path("a", "code[0]", "slow", 0.9, 0.1),
])
def test_missing_or_garbled_path_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "slow", "test")


def test_power_total_is_read_in_mw():
    assert flow.total_power_mw(POWER, "test") == pytest.approx(1.22016)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("Total                1.000000e-03", "Total                1.0000x0e-03"),
    POWER.replace("Clock                2.000000e-04", "Clock                4.000000e-04"),
    "\n".join(line for line in POWER.splitlines() if not line.startswith("Clock")),
    POWER + "unexpected line\n",
])
def test_missing_or_garbled_power_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.total_power_mw(text, "test")


def test_router_violations_are_counted_and_matched_with_the_log():
    log = "[INFO DRT-0199]   Number of violations = 75.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow.drc_count(DRC, log, "test") == 2
    assert flow.drc_count("", "[INFO DRT-0199]   Number of violations = 0.\n", "test") == 0


@pytest.mark.parametrize("report, log", [
    (DRC, "[INFO DRT-0199]   Number of violations = 1.\n"),
    (DRC, "no count here\n"),
    (DRC + "garbage\n", "[INFO DRT-0199]   Number of violations = 2.\n"),
])
def test_router_report_and_log_that_disagree_or_garble_fail(report, log):
    with pytest.raises(flow.FlowError):
        flow.drc_count(report, log, "test")


def test_antenna_count_takes_nets_or_pins_whichever_is_more():
    log = "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 3 pin violations.\n"
    assert flow.antenna_count(log, "test") == 3
    assert flow.antenna_count(log.replace("Found 1 net", "Found 4 net"), "test") == 4


@pytest.mark.parametrize("log", ["", "[INFO ANT-0002] Found 0 net violations.\n"])
def test_missing_antenna_summary_fails(log):
    with pytest.raises(flow.FlowError):
        flow.antenna_count(log, "test")


def test_annotation_needs_every_pin_from_the_vcd():
    assert flow.annotation("Annotated pins\nvcd          1363\nunannotated     0\n", "test") == 1363
    for text in ["vcd          1363\nunannotated     4\n", "vcd 0\nunannotated 0\n", "nothing\n"]:
        with pytest.raises(flow.FlowError):
            flow.annotation(text, "test")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.measure(tmp_path)
