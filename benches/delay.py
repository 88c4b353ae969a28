#!/usr/bin/env python3
"""Delay bench: coarse taps and the fine sweep on the whole path, in one deck."""

import concurrent.futures
import os
import re
import sys

import measure
import sources
import spicerun

# The taps are read from the operating point on, each four cycles after its change, so
# they still carry the replica loop's recovery from the start of the clocks and the mux
# tails' slow approach. The last tap is then held until both have died away, so that the
# fine sweep reads settled steps. A fine code is held one cycle, or two where the change
# opens three or more bank switches, because the first edge after opening units comes late
# (0.45 ps after 31 to 32 at ss_cold on the extracted bank) and the next is settled.
FIRST_EDGE_NS = 5.0
COARSE_HOLD_NS = 4.0
SWEEP_START_HOLD_NS = 34.0
FINE_HOLD_NS = 1.0
OPENED_HOLD_NS = 2.0
OPENED_UNITS = 3
FINE_TAP = 7
DRIFT_WINDOW_NS = 5.0
OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6"

# Settled reference for one fine step at ss_hot
# Each code runs from its own operating point and is read on the same edge, so the
# loop's recovery, common to both, cancels in the step.
REFERENCE_CORNER = "ss_hot"
REFERENCE_STEP = (3, 4)
REFERENCE_EDGE_NS = 8.0

# Tail sources on the path, as (name, instance), for the headroom figure
TAILS = [("input_buffer", "xin.xmtail"), *((f"delay_cell {index}", f"xcoarse.xd{index}.xmtail") for index in range(1, 8)),
         ("last mux", "xcoarse.xm30.xmtaila")]


def tail_finger(netlist, cell="fine_delay"):
    """Instance name of one tail finger of a cell: drain on tail, gate on vbn, source on vss.

    An extracted cell splits its tail into fingers with new names, all at the same bias.
    """
    body = re.search(rf"(?ims)^\.subckt {cell}\b(.*?)^\.ends", netlist)
    if not body:
        raise measure.MeasureError(f"no subcircuit {cell} in the netlist")
    found = re.search(r"(?im)^(x\S+)\s+tail\s+vbn\s+vss\s+\S+\s+sg13_lv_nmos\b", body.group(1))
    if not found:
        raise measure.MeasureError(f"no tail device of {cell} with its drain on tail")
    return found.group(1).lower()


def schedule():
    """Codes (0..7, 0) and then (7, 1..63), with each code's change and measured input edge in ns.

    A code changes half a cycle after an input rising edge, and the edge measured is the last
    rising edge of its hold.
    """
    codes = [tap << 6 for tap in range(8)] + [(FINE_TAP << 6) | fine for fine in range(1, 64)]
    changes, edges = timed(codes, FIRST_EDGE_NS,
                           lambda before, code: SWEEP_START_HOLD_NS if code == FINE_TAP << 6 else hold_ns(before, code))
    return codes, changes, edges


def timed(codes, first_edge_ns, hold):
    """Changes and measured edges in ns for codes read in turn, each held hold(before, code) ns.

    The first code is set at 0 and read at first_edge_ns, and each later code changes half a
    cycle after the edge that read the one before it.
    """
    changes, edges = [(0.0, codes[0])], [first_edge_ns]
    for before, code in zip(codes, codes[1:]):
        changes.append((edges[-1] + 0.5, code))
        edges.append(edges[-1] + hold(before, code))
    return changes, edges


def hold_ns(before, code):
    """How long a 9-bit code is held after the one before it."""
    if before >> 6 != code >> 6:
        return COARSE_HOLD_NS
    if opened_units(before, code) >= OPENED_UNITS:
        return OPENED_HOLD_NS
    return FINE_HOLD_NS


def opened_units(before, after):
    """Bank units whose switches open going from one fine code to the next."""
    return sum(1 << bit for bit in range(6) if (before >> bit) & 1 and not (after >> bit) & 1)


def edge_measures(edges, output, name="delay"):
    """Delay of each measured edge from the input's crossing to the output's, as name0, name1 and on.

    ngspice prints a measure to six digits, so the delay itself is measured, not two edge times.
    The inputs are driven in antiphase, so in_p crosses its middle level where the pair crosses.
    """
    return "\n".join(f".meas tran {name}{index} trig v(in_p) val={{vdd-0.15}} rise=1 td={edge - 0.2:.3f}n"
                     f" targ v({output}) val={{vdd/2}} rise=1 td={edge - 0.2:.3f}n" for index, edge in enumerate(edges))


def headroom_lines(tails, start_ns, stop_ns):
    """Smallest Vds less Vdsat of each tail over codes 0 to 3, where the last mux conducts on side a."""
    saves, lines = [], []
    for index, (_, instance) in enumerate(tails):
        device = f"@n.xdut.xcore.{instance}.nsg13_lv_nmos"
        saves += [f"{device}[vds]", f"{device}[vdss]"]
        lines += [f"let margin{index} = {device}[vds] - {device}[vdss]",
                  f"meas tran headroom{index} min margin{index} from={start_ns:.3f}n to={stop_ns:.3f}n"]
    return saves, lines


def whole_path(header, netlist, folder):
    codes, changes, edges = schedule()
    sweep_start = edges[codes.index(FINE_TAP << 6)]
    tails = TAILS + [("fine_delay", f"xfine.{tail_finger(netlist.read_text())}")]
    saves, lines = headroom_lines(tails, edges[0] - 4.0, edges[3])
    body = f"""
{OPTIONS}
{sources.macro(changes)}
{edge_measures(edges, "clk_out")}
{edge_measures([sweep_start - DRIFT_WINDOW_NS], "clk_out", "drift_start")}
.meas tran reference trig v(ref_p) val={{vdd-0.15}} rise=1 td={sweep_start - 0.2}n targ v(ref_clk) val={{vdd/2}} rise=1 td={sweep_start - 0.2}n
.control
save in_p ref_p clk_out ref_clk {" ".join(saves)}
tran 5p {edges[-1] + 0.8:.1f}n
{chr(10).join(lines)}
.endc
"""
    found = spicerun.run(spicerun.deck("delay, whole path", body, header, netlist), folder, "whole_path")
    try:
        delays = [found[f"delay{index}"] * 1e12 for index in range(len(codes))]
        headroom = [found[f"headroom{index}"] * 1e3 for index in range(len(tails))]
        reference = found["reference"] * 1e12
        drift = delays[codes.index(FINE_TAP << 6)] - found["drift_start0"] * 1e12
    except KeyError as missing:
        raise measure.MeasureError(f"measure {missing.args[0]} was not printed") from None
    return measure.finite("delays", delays), reference, drift, list(zip((name for name, _ in tails), headroom))


def held_code(header, netlist, folder, fine):
    """Delay at (FINE_TAP, fine) held from the operating point, read on the edge at REFERENCE_EDGE_NS."""
    body = f"""
{OPTIONS}
{sources.macro([(0.0, (FINE_TAP << 6) | fine)])}
.save in_p clk_out
.tran 5p {REFERENCE_EDGE_NS + 0.8:.1f}n
{edge_measures([REFERENCE_EDGE_NS], "clk_out")}
"""
    found = spicerun.run(spicerun.deck(f"delay, code ({FINE_TAP}, {fine}) held", body, header, netlist), folder, f"held_{fine}")
    try:
        return found["delay0"] * 1e12
    except KeyError:
        raise measure.MeasureError(f"the held code ({FINE_TAP}, {fine}) printed no delay") from None


def reference_step(fine, held):
    """The reference step read on the sweep, the same step from the held codes, and how far apart they are.

    fine holds the sweep's delays of fine codes 0 to 63; held the two held codes' delays, lower code first.
    """
    low, high = REFERENCE_STEP
    schedule_step, settled_step = measure.steps([fine[low], fine[high]])[0], measure.steps(held)[0]
    return schedule_step, settled_step, abs(schedule_step - settled_step)


def main():
    header, netlist, folder = spicerun.environment()
    reference_runs = (os.environ.get("SIGNOFF_CORNER") == REFERENCE_CORNER and not os.environ.get("SIGNOFF_SEED")
                      and not os.environ.get("SIGNOFF_PASSIVES"))
    try:
        # Sweep, and the settled reference step beside it, one thread a run
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            sweep = pool.submit(whole_path, header, netlist, folder)
            held = [pool.submit(held_code, header, netlist, folder, fine) for fine in REFERENCE_STEP] if reference_runs else []
            delays, reference, drift, headroom = sweep.result()
            held = [run.result() for run in held]
        taps, fine = delays[:8], delays[FINE_TAP:]
        coarse_step = measure.largest_coarse_step(taps)
        step_min, step_max, fine_range = measure.fine_figures(fine)
        figures = {
            "fine_step_min_ps": step_min,
            "fine_step_max_ps": step_max,
            "fine_range_ps": fine_range,
            "coarse_step_max_ps": coarse_step,
            "fine_over_coarse": fine_range / coarse_step,
            "total_range_ps": measure.total_range(taps[0], fine[-1]),
            "insertion_ps": taps[0],
            "reference_ps": reference,
            "arrival_min_ps": taps[0] - reference,
            "arrival_max_ps": fine[-1] - reference,
            "tail_headroom_mv": min(measure.finite("headroom", [margin for _, margin in headroom])),
            "sweep_start_drift_ps": drift,
        }
        if held:
            figures.update(zip(("step_3_4_schedule_ps", "step_3_4_settled_ps", "step_3_4_error_ps"),
                               reference_step(fine, held)))
    except (measure.MeasureError, spicerun.SimulationError) as error:
        spicerun.fail(str(error))
    for tap, delay in enumerate(taps):
        print(f"tap {tap}: {delay:.3f} ps at fine 0")
    for code in (1, 31, 32, 63):
        print(f"code ({FINE_TAP}, {code}): {fine[code]:.3f} ps")
    for name, margin in headroom:
        print(f"{name} tail: Vds - Vdsat {margin:.1f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
