#!/usr/bin/env python3
"""Model bench: the blocks' own runs give the model's parameters, the whole path checks it."""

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

OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6"
FIRST_EDGE_NS = 5.0
TAPS = 8

# Reference edge after the clock's, in both the main-path run and the whole path
REFERENCE_DELAY_NS = 0.1

# Fine code of the main-path run, away from both ends of the bank
LINE_FINE = 32

# Fine codes of the fine law's fit at tap 7: each bit alone and the whole bank, in an order
# that opens few switches at a time
FIT_TAP = 7
FIT_CODES = [32, 63, 0, 1, 2, 4, 8, 16]

# Whole-path codes that no fit uses, both sides of the (3, 4) boundary among them
# The taps are fitted at fine code 32 and the fine law on the fine block alone, so no fit
# sees a whole-path code or any tap at fine code 0.
CHECK_CODES = [(1, 21), (3, 63), (4, 0), (5, 42), (7, 10)]

# Skews of the arbiter's decision-time run, in ps, the later edge alternating
DECISION_SKEWS = [40.0, 10.0, 1.0, 0.2]

# Bank unit and load resistor as drawn
UNIT_SIDE_UM = 1.4
LOAD_W_UM = 2.0
LOAD_L_UM = 2.3


def line_schedule():
    """Taps 0 to 7 at fine code LINE_FINE, then the fine fit codes at FIT_TAP.

    Returns the codes, their changes and the measured edges in ns. Each code follows the delay
    bench's holds: four cycles after a coarse change, else one, or two where three or more
    switches open.
    """
    codes = [(tap, LINE_FINE) for tap in range(TAPS)] + [(FIT_TAP, fine) for fine in FIT_CODES[1:]]
    changes, edges = [(0.0, codes[0])], [FIRST_EDGE_NS]
    for before, code in zip(codes, codes[1:]):
        changes.append((edges[-1] + 0.5, code))
        edges.append(edges[-1] + delay.hold_ns(before[0] << 6 | before[1], code[0] << 6 | code[1]))
    return codes, changes, edges


def line_deck():
    """Main path with the code at coarse_delay's and fine_delay's own buffers, loaded as in the macro.

    The reference path is the macro's too, because the arbiter's input load on clk_out depends
    on how long before the main edge the reference edge came (about 1 ps at tt).
    """
    _, changes, edges = line_schedule()
    coarse = [(time, code[0]) for time, code in changes]
    fine = [(time, code[1]) for time, code in changes]
    return f"""
{OPTIONS}
vdd vdd 0 {{vdd}}
{sources.cml_clock("clk", "in_p", "in_n")}
{sources.reference_current("iref")}
{sources.pwl_bits("coarse", "coarse", 3, coarse)}
{sources.pwl_bits("fine", "fine", 6, fine)}
xb2 c2 coarse2 vdd 0 sg13g2_buf_1
xb1 c1 coarse1 vdd 0 sg13g2_buf_1
xb0 c0 coarse0 vdd 0 sg13g2_buf_1
{chr(10).join(f"xb{bit + 3} f{bit} fine{bit} vdd 0 sg13g2_buf_16" for bit in range(6))}
xbias iref vbn vbn vdd 0 replica_bias
xmux_bias vbn vbm vdd 0 mux_bias
xin in_p in_n t0_p t0_n vbn vdd 0 input_buffer
xcoarse t0_p t0_n coarse_p coarse_n c2 c1 c0 vbn vbm vdd 0 coarse_delay
xfine coarse_p coarse_n fine_p fine_n f5 f4 f3 f2 f1 f0 vbn vdd 0 fine_delay
xout fine_p fine_n clk_out vbn vdd 0 out_stage
{sources.clk_out_load()}
{sources.cml_clock("ref", "ref_p", "ref_n", REFERENCE_DELAY_NS)}
xref ref_p ref_n ref_clk vbn vdd 0 out_stage
xctrl_clk clk_early ref_clk vdd 0 sg13g2_inv_2
xearly_wire clk_early 0 cparasitic c=10f
xctrl_delay1 clk_late_b clk_early vdd 0 sg13g2_inv_1
xctrl_delay2 ctrl_clk clk_late_b vdd 0 sg13g2_inv_2
xctrl_wire ctrl_clk 0 cparasitic c=10f
.save in_p clk_out
.tran 5p {edges[-1] + 0.8:.1f}n
{delay.edge_measures(edges, "clk_out")}
"""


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


def whole_deck():
    """The macro at the check codes, each held four cycles; every edge of every hold is measured.

    ctrl_clk rises about half a cycle after ref_clk, so its measure waits 0.7 ns past the trigger's start.
    """
    codes = [(coarse << 6) | fine for coarse, fine in CHECK_CODES]
    changes, edges = [(0.0, codes[0])], [FIRST_EDGE_NS]
    for code in codes[1:]:
        changes.append((edges[-1] + 0.5, code))
        edges += [edges[-1] + cycle for cycle in range(1, 5)]
    stop = edges[-1] + 0.8
    return f"""
{OPTIONS}
{sources.macro(changes, REFERENCE_DELAY_NS)}
.save in_p ref_p clk_out ref_clk ctrl_clk
.tran 5p {stop:.1f}n
{delay.edge_measures(edges, "clk_out")}
.meas tran reference trig v(ref_p) val={{vdd-0.15}} rise=1 td={FIRST_EDGE_NS - 0.2}n targ v(ref_clk) val={{vdd/2}} rise=1 td={FIRST_EDGE_NS - 0.2}n
.meas tran ctrl_clk trig v(ref_clk) val={{vdd/2}} rise=1 td={FIRST_EDGE_NS - 0.2}n targ v(ctrl_clk) val={{vdd/2}} rise=1 td={FIRST_EDGE_NS + 0.5}n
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

    changes is a list of four delays each, the edges 0.5, 1.5, 2.5 and 3.5 ns after the change.
    The last edge counts as settled, and the first two give the time constant.
    """
    worst = max(changes, key=lambda edges: abs(edges[0] - edges[3]))
    first, second = worst[0] - worst[3], worst[1] - worst[3]
    if first == 0 or second == 0 or (first > 0) != (second > 0) or abs(second) >= abs(first):
        raise measure.MeasureError(f"no exponential approach in {worst}")
    return 1000.0 / math.log(first / second)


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
        # Main path at every tap
        codes, _, _ = line_schedule()
        print(f"line: main path at taps 0 to 7 with fine code {LINE_FINE}, then fine codes {FIT_CODES} at tap {FIT_TAP}",
              flush=True)
        found = spicerun.run(spicerun.deck("model, main path", line_deck(), header, netlist, levels=("coarse_delay",)),
                             folder, "line")
        line = dict(zip(codes, (found[f"delay{index}"] * 1e12 for index in range(len(codes)))))
        taps = [line[(tap, LINE_FINE)] for tap in range(TAPS)]
        fine = {code: line[(FIT_TAP, code)] - line[(FIT_TAP, 0)] for code in FIT_CODES}

        # Load resistor and bank unit
        print("passives: load resistor and bank unit", flush=True)
        found = spicerun.run(spicerun.deck("model, passives", passives_deck(), header, netlist, levels=()), folder, "passives")
        params = {"R_LOAD_OHM": found["load_ohm"], "C_UNIT_FF": found["unit_ff"]}

        # Fine law
        params["FINE_A"], params["FINE_B"] = fine_law(params["R_LOAD_OHM"], params["C_UNIT_FF"], fine)

        # Taps less the fine law at the line's fine code
        params["INSERTION_PS"] = taps[0] - fine_ps(params, LINE_FINE)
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

        # Whole path at the check codes
        print(f"whole: macro at codes {CHECK_CODES}", flush=True)
        found = spicerun.run(spicerun.deck("model, whole path at the check codes", whole_deck(), header, netlist), folder, "whole")
        delays = [found[f"delay{index}"] * 1e12 for index in range(1 + 4 * (len(CHECK_CODES) - 1))]
        holds = [delays[1 + 4 * index:5 + 4 * index] for index in range(len(CHECK_CODES) - 1)]
        transistors = dict(zip(CHECK_CODES, [delays[0]] + [hold[-1] for hold in holds]))
        params["REFERENCE_PS"] = found["reference"] * 1e12
        params["CTRL_CLK_PS"] = found["ctrl_clk"] * 1e12
        params["SETTLE_TAU_PS"] = settle_tau(holds)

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
    print(f"largest difference at {worst}")
    print(f"error_ps = {error:.6g}")


if __name__ == "__main__":
    sys.exit(main())
