#!/usr/bin/env python3
"""Model bench: the macro at some codes gives the model's parameters, and at five others checks it."""

import math
import re
import resource
import subprocess
import sys
import time

import delay
import measure
import sources
import spicerun

sys.path.insert(0, str(spicerun.ROOT / "scripts"))
import model_params  # noqa: E402

# Integration of the whole-macro decks
# Every delay that the fit and the check use is absolute, and the integration's error in it adds
# up stage by stage: at code (7, 10) and tt, gear at a 5 ps step read 0.87 ps long, trapezoidal
# at 5 ps 0.24, at 3 ps 0.09, at 2 ps 0.04 and at 1 ps 0.01 (against gear at 0.25 ps). The step
# is held to STEP_PS only from just before each edge that is read until its output has crossed
# (benches/stepped.py); in between, where the bias settles, it may reach COARSE_STEP_PS, which
# moved a delay read after it by 0.002 ps. A 1 ps step, over slightly shorter windows, cost 25 %
# more CPU time at tt.
METHOD = "trap"
STEP_PS = 2.0
COARSE_STEP_PS = 10.0
OPTIONS = f".options method={METHOD} reltol=1e-3 abstol=1e-12 vntol=1e-6"

# Fine-step window around an edge read at time E: from E - READ_BEFORE_NS, until the slowest
# settled code's output (about 0.56 ns at (7, 63), ss_hot) has crossed. The first edge also
# times ctrl_clk (about 1 ns), and the first edge after a coarse change can come late (0.68 ns
# after the change from tap 3 to tap 4 at ss_hot), so their windows reach further.
READ_BEFORE_NS = 0.1
READ_AFTER_NS = 0.7
LATE_READ_AFTER_NS = 1.3
TAPS = 8

# Holds
# The first code runs from the operating point until the replica loop has recovered from the
# start of the clocks (1.3 ps of delay at ss_hot, time constant about 13 ns). A coarse change is
# held until the mux tails have taken their new bias, whose slow part has a time constant of
# about 10 ns. A check code follows its tap by a fine change and is held a few cycles more, so
# that its drift can be read. Every delay that the fit or the check uses is read on the last
# edge of its hold.
SETTLE_NS = 55.0
COARSE_SETTLE_NS = 22.0
CHECK_HOLD_NS = 6.0
DRIFT_WINDOW_NS = 4.0
EARLY_EDGES = 4

# Reference edge after the clock's
REFERENCE_DELAY_NS = 0.1

# Fine code at which every tap is read, away from both ends of the bank
TAP_FINE = 32

# Fine codes of the fine law's fit at tap 7: each bit alone and the whole bank, in an order
# that opens few switches at a time
FIT_TAP = 7
FIT_CODES = [63, 0, 1, 2, 4, 8, 16]

# Codes that no fit uses, both sides of the (3, 4) boundary among them
# The taps are fitted at fine code 32 and the fine law at tap 7 alone, so the check codes
# test the fine law at other taps and the tap table at other fine codes.
CHECK_CODES = [(1, 21), (3, 63), (4, 0), (5, 42), (7, 10)]

# Step check
# The code through the most stages, held from the operating point and read on two edges, once at
# the bench's step and once at half of it. Only the step differs between the two runs, so the
# bias need not have settled.
STEP_CODE = (7, 10)
STEP_EDGES_NS = [4.0, 5.0]

# Skews of the arbiter's decision-time run, in ps, the later edge alternating
DECISION_SKEWS = [40.0, 10.0, 1.0, 0.2]

# Bank unit and load resistor as drawn
UNIT_SIDE_UM = 1.4
LOAD_W_UM = 2.0
LOAD_L_UM = 2.3


def sequence():
    """Codes in the order read: each tap at TAP_FINE followed by its check codes, then the fine fit codes.

    Every check code is reached from its own tap by a fine change, so the whole run takes one
    coarse change a tap. The check code at FIT_TAP comes after the fine fit codes.
    """
    order = []
    for tap in range(TAPS):
        order.append((tap, TAP_FINE))
        if tap != FIT_TAP:
            order += [code for code in CHECK_CODES if code[0] == tap]
    order += [(FIT_TAP, fine) for fine in FIT_CODES]
    order += [code for code in CHECK_CODES if code[0] == FIT_TAP]
    return order


def schedule():
    """Changes, settled edges, drift edges and early edges of the sequence, in ns.

    The first code is read at SETTLE_NS, a coarse change COARSE_SETTLE_NS after the edge before
    it, a check code CHECK_HOLD_NS after, and a fine fit code after the delay bench's hold. A code
    changes half a cycle after the edge that read the one before it. Each check code is also read
    DRIFT_WINDOW_NS before its settled edge, and each code that a coarse change brings on its first
    EARLY_EDGES edges, given as {code: edges}.
    """
    codes = sequence()
    changes, edges = delay.timed(codes, SETTLE_NS, hold_ns)
    settled = dict(zip(codes, edges))
    drift = [settled[code] - DRIFT_WINDOW_NS for code in CHECK_CODES]
    early = {code: [time + 0.5 + cycle for cycle in range(EARLY_EDGES)]
             for (time, code), before in zip(changes[1:], codes) if code[0] != before[0]}
    return codes, changes, edges, drift, early


def hold_ns(before, code):
    """How long a (coarse, fine) code is held after the one before it."""
    if before[0] != code[0]:
        return COARSE_SETTLE_NS
    if code in CHECK_CODES:
        return CHECK_HOLD_NS
    return delay.hold_ns(before[0] << 6 | before[1], code[0] << 6 | code[1])


def whole_deck():
    """The macro through the sequence, each code read settled, the check codes also a while before.

    ctrl_clk rises about half a cycle after ref_clk, so its measure waits 0.7 ns past the trigger's start.
    """
    _, changes, edges, drift, early = schedule()
    changes = [(time, (coarse << 6) | fine) for time, (coarse, fine) in changes]
    first = edges[0]
    return f"""
{OPTIONS}
{sources.macro(changes, REFERENCE_DELAY_NS)}
.save in_p ref_p clk_out ref_clk ctrl_clk
.tran {COARSE_STEP_PS:g}p {edges[-1] + 0.8:.1f}n 0 {COARSE_STEP_PS:g}p
{delay.edge_measures(edges, "clk_out")}
{delay.edge_measures(drift, "clk_out", "drift")}
{chr(10).join(delay.edge_measures(times, "clk_out", f"early{index}_") for index, times in enumerate(early.values()))}
.meas tran reference trig v(ref_p) val={{vdd-0.15}} rise=1 td={first - 0.2}n targ v(ref_clk) val={{vdd/2}} rise=1 td={first - 0.2}n
.meas tran ctrl_clk trig v(ref_clk) val={{vdd/2}} rise=1 td={first - 0.2}n targ v(ctrl_clk) val={{vdd/2}} rise=1 td={first + 0.5}n
"""


def whole_windows():
    """Fine-step windows of the whole-macro deck, in ns: around every edge that it reads."""
    _, _, edges, drift, early = schedule()
    reads = [(edge - READ_BEFORE_NS, edge + READ_AFTER_NS) for edge in edges[1:] + drift]
    reads += [(time - READ_BEFORE_NS, time + LATE_READ_AFTER_NS) for times in early.values() for time in times]
    reads.append((edges[0] - READ_BEFORE_NS, edges[0] + LATE_READ_AFTER_NS))
    return merged(reads)


def merged(windows):
    """Windows [(start, stop)] sorted, those that touch or overlap joined."""
    joined = []
    for start, stop in sorted(windows):
        if joined and start <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], stop))
        else:
            joined.append((start, stop))
    return joined


def step_windows():
    """Fine-step windows of the step check's deck, in ns."""
    return merged([(edge - READ_BEFORE_NS, edge + READ_AFTER_NS) for edge in STEP_EDGES_NS])


def step_deck(coarse_ps):
    """STEP_CODE from the operating point, its delay read on each of STEP_EDGES_NS, at a coarse maximum step of coarse_ps."""
    return f"""
{OPTIONS}
{sources.macro([(0.0, STEP_CODE[0] << 6 | STEP_CODE[1])], REFERENCE_DELAY_NS)}
.save in_p clk_out
.tran {coarse_ps:g}p {STEP_EDGES_NS[-1] + 0.8:.1f}n 0 {coarse_ps:g}p
{delay.edge_measures(STEP_EDGES_NS, "clk_out")}
"""


def largest_change(before, after):
    """Largest |after - before| over edges read in the same order in two runs."""
    if len(before) != len(after) or not before:
        raise measure.MeasureError(f"the runs read {len(before)} and {len(after)} edges")
    return max(abs(second - first) for first, second in zip(before, after))


def passives_deck():
    """One load resistor by its current at 0.1 V, one bank unit by its current at 1 MHz."""
    side = f"{UNIT_SIDE_UM}e-6"
    return f"""
vr r_top 0 dc 0.1
xr r_top 0 0 rppd w={LOAD_W_UM}e-6 l={LOAD_L_UM}e-6 m=1 b=0
vc c_top 0 dc 0 ac 1
xc c_top 0 cap_cmim w={side} l={side} m=1
.control
op
let load_ohm = 0.1 / abs(i(vr))
print load_ohm
ac lin 1 1meg 1meg
let unit_ff = abs(imag(i(vc))) / (2 * pi * 1meg) / 1f
print unit_ff
.endc
"""


def decision_deck():
    """The arbiter driven as in its own bench, one compare a cycle, the later edge alternating.

    Cycle k (from 1) has b shifted by the k-th signed skew, so early flips on every compare. Cycle 0
    leaves early high, so that the first compare is judged after one of the other sign.
    """
    skews = [sign * magnitude for magnitude in DECISION_SKEWS for sign in (-1.0, 1.0)]
    a_points, b_points = [], []
    for cycle in range(len(skews) + 1):
        shift = skews[cycle - 1] * 1e-3 if cycle else DECISION_SKEWS[0] * 1e-3
        base = 0.3 + cycle
        a_points.append(f"{base - 0.025:.6f}n {{vdd}} {base + 0.025:.6f}n 0 {base + 0.475:.6f}n 0 {base + 0.525:.6f}n {{vdd}}")
        b_points.append(f"{base - 0.025 + shift:.6f}n {{vdd}} {base + 0.025 + shift:.6f}n 0 "
                        f"{base + 0.475 + shift:.6f}n 0 {base + 0.525 + shift:.6f}n {{vdd}}")
    circuit = (spicerun.ROOT / "benches/arbiter.sp").read_text()
    drivers = circuit[circuit.index("* drivers"):circuit.index(".options")]
    measures = []
    for cycle, skew in enumerate(skews, start=1):
        later = "b" if skew > 0 else "a"
        direction = "rise" if skew > 0 else "fall"
        level = "{0.9*vdd}" if skew > 0 else "{0.1*vdd}"
        start = 0.1 + cycle
        measures.append(f".meas tran decision{cycle} trig v({later}) val={{vdd/2}} rise=1 td={start:.3f}n"
                        f" targ v(early) val={level} {direction}=1 td={start:.3f}n")
    return f"""
.param swapped=0
vdd vdd 0 {{vdd}}
varbiter vdd_arbiter 0 {{vdd}}
va_source a_source 0 pwl(0 {{vdd}} {' '.join(a_points)})
vb_source b_source 0 pwl(0 {{vdd}} {' '.join(b_points)})
{drivers}
.options method=gear reltol=1e-4
.save v(a) v(b) v(early) v(ctrl_clk)
.tran 2p {len(skews) + 1.2:.1f}n
{chr(10).join(measures)}
"""


def fine_law(load_ohm, unit_ff, delays):
    """FINE_A and FINE_B of t(f) = R C f (A + B f / 63), least squares over the fit codes.

    delays maps each fit code to its delay less code 0's, in ps.
    """
    scale = load_ohm * unit_ff * 1e-3
    rows = [(code, code * code / 63) for code in delays if code]
    if len(rows) < 2:
        raise measure.MeasureError("the fine law needs two codes other than 0")
    saa = sum(a * a for a, _ in rows)
    sab = sum(a * b for a, b in rows)
    sbb = sum(b * b for _, b in rows)
    say = sum(a * delays[a] / scale for a, _ in rows)
    sby = sum(b * delays[a] / scale for a, b in rows)
    determinant = saa * sbb - sab * sab
    if determinant <= 0:
        raise measure.MeasureError("the fine fit's codes do not fix two coefficients")
    return (say * sbb - sby * sab) / determinant, (saa * sby - sab * say) / determinant


def fine_ps(params, code):
    """The fine law at one code, in ps."""
    return params["R_LOAD_OHM"] * params["C_UNIT_FF"] * 1e-3 * code * (params["FINE_A"] + params["FINE_B"] * code / 63)


def decision_law(settles):
    """DECISION_PS at 1 ps and DECISION_TAU_PS of t = D - tau ln(|skew| / 1 ps), least squares.

    settles is a list of (|skew| in ps, decision time in ps).
    """
    points = [(math.log(skew), settle) for skew, settle in settles]
    if len({x for x, _ in points}) < 2:
        raise measure.MeasureError("the decision law needs two skews")
    mean_x = sum(x for x, _ in points) / len(points)
    mean_y = sum(y for _, y in points) / len(points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return mean_y - slope * mean_x, -slope


def settle_tau(changes):
    """Time constant of the delay's approach after a coarse change, from the largest change.

    changes is a list of delays for each change: edges from 0.5 ns after it, one a cycle, and
    last the settled delay. The first two successive edges on the same side of the settled delay,
    the later one nearer, give the time constant; where the delay overshoots after the change,
    the approach is read from the overshoot on.
    """
    worst = max(changes, key=lambda edges: abs(edges[0] - edges[-1]))
    errors = [edge - worst[-1] for edge in worst[:-1]]
    for first, second in zip(errors, errors[1:]):
        if first != 0 and second != 0 and (first > 0) == (second > 0) and abs(second) < abs(first):
            return 1000.0 / math.log(first / second)
    raise measure.MeasureError(f"no exponential approach in {worst}")


def run_model(params, folder):
    """Settled delays of the SystemVerilog model at the check codes."""
    params_file = folder / "params.svh"
    params_file.write_text(model_params.write_params(params))
    program = folder / "delay_table.vvp"
    compile_done = subprocess.run(["iverilog", "-g2012", f"-DPARAMS=\"{params_file}\"", "-o", str(program),
                                   str(spicerun.ROOT / "model/skew_trim_model.sv"),
                                   str(spicerun.ROOT / "model/delay_table_tb.sv")],
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compile_done.returncode != 0:
        raise spicerun.SimulationError(f"iverilog failed: {compile_done.stdout.strip()}")
    codes = ",".join(f"{coarse}/{fine}" for coarse, fine in CHECK_CODES)
    done = subprocess.run(["vvp", "-n", str(program), f"+codes={codes}"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise spicerun.SimulationError(f"vvp failed: {done.stdout.strip()}")
    return delay_table(done.stdout, CHECK_CODES)


def delay_table(text, codes):
    """{(coarse, fine): ps} from the lines 'model (3, 63) = 123.456 ps'; every code must be there once."""
    found = {}
    for coarse, fine, value in re.findall(rf"(?m)^model \((\d+), (\d+)\) = ({spicerun.NUMBER}) ps$", text):
        code = (int(coarse), int(fine))
        if code in found:
            raise measure.MeasureError(f"the model printed {code} twice")
        found[code] = float(value)
    missing = [code for code in codes if code not in found]
    if missing:
        raise measure.MeasureError(f"the model printed no delay at {missing}")
    return {code: found[code] for code in codes}


def largest_error(model, transistors):
    """Largest |model - transistors| over the codes, and the code where it falls."""
    if set(model) != set(transistors) or not model:
        raise measure.MeasureError(f"codes differ: model {sorted(model)}, transistors {sorted(transistors)}")
    code = max(model, key=lambda key: abs(model[key] - transistors[key]))
    return abs(model[code] - transistors[code]), code


def main():
    header, netlist, folder = spicerun.environment()
    started = time.time()
    try:
        # Whole macro through the taps, the check codes and the fine fit codes
        codes, _, _, _, early = schedule()
        print(f"whole: macro at taps 0 to 7 with fine code {TAP_FINE}, check codes {CHECK_CODES}, "
              f"fine codes {FIT_CODES} at tap {FIT_TAP}", flush=True)
        whole = spicerun.run_stepped(spicerun.deck("model, whole macro", whole_deck(), header, netlist), folder, "whole",
                                     whole_windows(), STEP_PS)
        read = dict(zip(codes, (whole[f"delay{index}"] * 1e12 for index in range(len(codes)))))
        taps = [read[(tap, TAP_FINE)] for tap in range(TAPS)]
        fine = {code: read[(FIT_TAP, code)] - read[(FIT_TAP, 0)] for code in [TAP_FINE] + FIT_CODES}
        transistors = {code: read[code] for code in CHECK_CODES}
        drift = [abs(transistors[code] - whole[f"drift{index}"] * 1e12) for index, code in enumerate(CHECK_CODES)]
        approach = [[whole[f"early{index}_{cycle}"] * 1e12 for cycle in range(EARLY_EDGES)] + [read[code]]
                    for index, code in enumerate(early)]

        # The same code's delay at the bench's steps and at half of them
        print(f"step: code {STEP_CODE} at a {STEP_PS:g} ps step over its edges, {COARSE_STEP_PS:g} ps between, "
              "and at half of both", flush=True)
        step_read = []
        for name, divisor in (("step", 1), ("half_step", 2)):
            deck = spicerun.deck(f"model, step check at {STEP_PS / divisor:g} ps", step_deck(COARSE_STEP_PS / divisor),
                                 header, netlist)
            found = spicerun.run_stepped(deck, folder, name, step_windows(), STEP_PS / divisor)
            step_read.append([found[f"delay{index}"] * 1e12 for index in range(len(STEP_EDGES_NS))])
        step_change = largest_change(*step_read)

        # Load resistor and bank unit
        print("passives: load resistor and bank unit", flush=True)
        found = spicerun.run(spicerun.deck("model, passives", passives_deck(), header, netlist, levels=()), folder, "passives")
        params = {"R_LOAD_OHM": found["load_ohm"], "C_UNIT_FF": found["unit_ff"]}

        # Fine law
        params["FINE_A"], params["FINE_B"] = fine_law(params["R_LOAD_OHM"], params["C_UNIT_FF"], fine)

        # Taps less the fine law at the taps' fine code
        params["INSERTION_PS"] = taps[0] - fine_ps(params, TAP_FINE)
        for index in range(1, TAPS):
            params[f"TAP{index}_PS"] = taps[index] - taps[index - 1]

        # Arbiter decisions
        print(f"arbiter: decision times at {DECISION_SKEWS} ps", flush=True)
        found = spicerun.run(spicerun.deck("model, arbiter decisions", decision_deck(), header, netlist, levels=()),
                             folder, "arbiter")
        settles = []
        for index, magnitude in enumerate(DECISION_SKEWS):
            for offset in (1, 2):
                settles.append((magnitude, found[f"decision{2 * index + offset}"] * 1e12))
        params["DECISION_PS"], params["DECISION_TAU_PS"] = decision_law(settles)
        # The arbiter's own bench measures its offset by bisection, which costs more than this whole
        # bench; the model takes none, and the logic bench injects offsets across the tolerance.
        params["OFFSET_PS"] = 0.0

        # Reference path, controller clock and the line's approach after a coarse change
        params["REFERENCE_PS"] = whole["reference"] * 1e12
        params["CTRL_CLK_PS"] = whole["ctrl_clk"] * 1e12
        params["SETTLE_TAU_PS"] = settle_tau(approach)

        for name, value in params.items():
            print(f"model parameter {name} = {value:.6g}")
        model = run_model(params, folder)
        error, worst = largest_error(model, transistors)
    except KeyError as missing:
        spicerun.fail(f"measure {missing.args[0]} was not printed")
    except (measure.MeasureError, spicerun.SimulationError, ValueError) as error:
        spicerun.fail(str(error))
    for code in CHECK_CODES:
        print(f"code {code}: model {model[code]:.3f} ps, transistors {transistors[code]:.3f} ps, "
              f"difference {model[code] - transistors[code]:+.3f} ps")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice and Icarus CPU time {used.ru_utime + used.ru_stime:.1f} s, wall {time.time() - started:.1f} s")
    for code, moved in zip(CHECK_CODES, drift):
        print(f"code {code}: moved {moved:.3f} ps over the last {DRIFT_WINDOW_NS:g} ns of its hold")
    for name, delays in zip(("the bench's", "half the"), step_read):
        print(f"code {STEP_CODE} at {name} step: " + ", ".join(f"{value:.3f}" for value in delays) + " ps")
    print(f"largest difference at {worst}")
    print(f"error_ps = {error:.6g}")
    print(f"check_drift_ps = {max(drift):.6g}")
    print(f"step_change_ps = {step_change:.6g}")


if __name__ == "__main__":
    sys.exit(main())
