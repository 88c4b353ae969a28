#!/usr/bin/env python3
"""Delay bench: coarse taps on the whole path, the fine sweep on its own short path."""

import sys

import measure
import sources
import spicerun

# Edges are measured once the bias and the output stage have settled from the operating point,
# and each fine code is held three cycles so that a bank change has settled before its edge.
SETTLE_NS = 8.0
HOLD_NS = 2.0
FINE_HOLD_NS = 3.0
OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7"


def edge_measures(count, output, hold_ns=HOLD_NS):
    """Delay of the last clock edge of each code's hold, from the input's crossing to the output's.

    ngspice prints a measure to six digits, so the delay itself is measured, not two edge times.
    The inputs are driven in antiphase, so in_p crosses its middle level where the pair crosses.
    """
    lines = []
    for index in range(count):
        window = SETTLE_NS + index * hold_ns + hold_ns - 1.0 - 0.2
        lines.append(f".meas tran delay{index} trig v(in_p) val={{vdd-0.15}} rise=1 td={window:.3f}n"
                     f" targ v({output}) val={{vdd/2}} rise=1 td={window:.3f}n")
    return "\n".join(lines)


def code_delays(found, count):
    """Delays in ps, in code order."""
    try:
        return [value * 1e12 for value in measure.finite("delays", [found[f"delay{index}"] for index in range(count)])]
    except KeyError as missing:
        raise measure.MeasureError(f"measure {missing.args[0]} was not printed") from None


# Tail sources on the path, as (name, instance), for the headroom figure
TAILS = [("input_buffer", "xin.xmtail"), *((f"delay_cell {index}", f"xcoarse.xd{index}.xmtail") for index in range(1, 8)),
         ("last mux", "xcoarse.xm30.xmtaila"), ("fine_delay", "xfine.xm3")]


def headroom_lines(start_ns, stop_ns):
    """Smallest Vds less Vdsat of each tail over codes 0 to 3, where the last mux conducts on side a."""
    saves, lines = [], []
    for index, (_, instance) in enumerate(TAILS):
        device = f"@n.xdut.xcore.{instance}.nsg13_lv_nmos"
        saves += [f"{device}[vds]", f"{device}[vdss]"]
        lines += [f"let margin{index} = {device}[vds] - {device}[vdss]",
                  f"meas tran headroom{index} min margin{index} from={start_ns:.3f}n to={stop_ns:.3f}n"]
    return saves, lines


def whole_path(header, netlist, folder):
    """Codes (0..7, 0) and (7, 63) on the whole macro, with the tails' headroom."""
    codes = [tap << 6 for tap in range(8)] + [(7 << 6) | 63]
    stop = SETTLE_NS + len(codes) * HOLD_NS + 0.5
    saves, lines = headroom_lines(SETTLE_NS, SETTLE_NS + 4 * HOLD_NS - 1.0)
    body = f"""
{OPTIONS}
vdd vdd 0 {{vdd}}
{sources.cml_clock("clk", "in_p", "in_n")}
{sources.cml_clock("ref", "ref_p", "ref_n", 0.1)}
{sources.reference_current("iref")}
{sources.pwl_bits("code", "code", 9, codes, HOLD_NS, SETTLE_NS - 0.5)}
xdut in_p in_n ref_p ref_n iref clk_out ref_clk ctrl_clk early
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 swap vdd 0 skew_trim
vswap swap 0 0
{edge_measures(len(codes), "clk_out")}
.meas tran reference trig v(ref_p) val={{vdd-0.15}} rise=1 td={SETTLE_NS - 0.2}n targ v(ref_clk) val={{vdd/2}} rise=1 td={SETTLE_NS - 0.2}n
.control
save in_p ref_p clk_out ref_clk {" ".join(saves)}
tran 5p {stop:.1f}n
{chr(10).join(lines)}
.endc
"""
    found = spicerun.run(spicerun.deck("delay, whole path", body, header, netlist), folder, "whole_path")
    try:
        headroom = [found[f"headroom{index}"] * 1e3 for index in range(len(TAILS))]
        reference = found["reference"] * 1e12
    except KeyError as missing:
        raise measure.MeasureError(f"measure {missing.args[0]} was not printed") from None
    return code_delays(found, len(codes)), reference, headroom


def fine_path(header, netlist, folder):
    """Codes (3, 0..63) on mux2, fine_delay and out_stage, driven by a CML stage and loaded as in the macro."""
    codes = list(range(64))
    stop = SETTLE_NS + len(codes) * FINE_HOLD_NS + 0.5
    body = f"""
{OPTIONS}
vdd vdd 0 {{vdd}}
{sources.cml_clock("clk", "in_p", "in_n")}
{sources.reference_current("iref")}
{sources.pwl_bits("code", "code", 6, codes, FINE_HOLD_NS, SETTLE_NS - 0.5)}
xbias iref vbn vbn vdd 0 replica_bias
xmux_bias vbn vbm vdd 0 mux_bias
xdriver in_p in_n drive_p drive_n vbn vdd 0 input_buffer
xmux drive_p drive_n idle_p idle_n sel_a sel_b mux_p mux_n vbm vdd 0 mux2
xfine mux_p mux_n fine_p fine_n f5 f4 f3 f2 f1 f0 vbn vdd 0 fine_delay
xout fine_p fine_n clk_out vbn vdd 0 out_stage
xarb clk_out ref_clk 0 vdd early vdd 0 arbiter
xload clk_load clk_out vdd 0 sg13g2_inv_2
cwire clk_load 0 10f
xref_inv ref_clk ref_src vdd 0 sg13g2_inv_2
vref ref_src 0 pulse(0 {{vdd}} 1.55n 50p 50p 0.45n 1n)
vidle idle_p 0 {{vdd}}
ridle idle_p idle_n 1
xsel_a sel_a vdd vdd 0 sg13g2_buf_1
xsel_b sel_b 0 vdd 0 sg13g2_buf_1
xb5 f5 code5 vdd 0 sg13g2_buf_4
xb4 f4 code4 vdd 0 sg13g2_buf_4
xb3 f3 code3 vdd 0 sg13g2_buf_4
xb2 f2 code2 vdd 0 sg13g2_buf_4
xb1 f1 code1 vdd 0 sg13g2_buf_4
xb0 f0 code0 vdd 0 sg13g2_buf_4
.tran 5p {stop:.1f}n
{edge_measures(len(codes), "clk_out", FINE_HOLD_NS)}
"""
    found = spicerun.run(spicerun.deck("delay, fine path", body, header, netlist, levels=()), folder, "fine_path")
    return code_delays(found, len(codes))


def main():
    header, netlist, folder = spicerun.environment()
    try:
        whole, reference, headroom = whole_path(header, netlist, folder)
        fine = fine_path(header, netlist, folder)
        taps, longest = whole[:8], whole[8]
        coarse_step = measure.largest_coarse_step(taps)
        step_min, step_max, fine_range = measure.fine_figures(fine)
        figures = {
            "fine_step_min_ps": step_min,
            "fine_step_max_ps": step_max,
            "fine_range_ps": fine_range,
            "coarse_step_max_ps": coarse_step,
            "fine_over_coarse": fine_range / coarse_step,
            "total_range_ps": measure.total_range(taps[0], longest),
            "insertion_ps": taps[0],
            "reference_ps": reference,
            "arrival_min_ps": taps[0] - reference,
            "arrival_max_ps": longest - reference,
            "tail_headroom_mv": min(measure.finite("headroom", headroom)),
        }
    except (measure.MeasureError, spicerun.SimulationError) as error:
        spicerun.fail(str(error))
    for tap, delay in enumerate(taps):
        print(f"tap {tap}: {delay:.3f} ps at fine 0")
    print(f"code (7, 63): {longest:.3f} ps")
    for (name, _), margin in zip(TAILS, headroom):
        print(f"{name} tail: Vds - Vdsat {margin:.1f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
