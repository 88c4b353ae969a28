#!/usr/bin/env python3
"""Jitter bench: each gain stage's own .noise at its own node over that node's slope, at code (7, 63)."""

import re
import sys

import measure
import sources
import spicerun

OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6"
NOISE = "dec 20 10k 10G"
CODE = (7 << 6) | 63
EDGE_NS = 3.0
CORE = "xdut.xcore"

# Gain stages on the path at code (7, 63): name, output node, and the instances whose devices are its own.
# A node is a CML pair's outputs (differential) or one single-ended node inside out_stage.
LINE = [("input_buffer", "t0", ["xin"]),
        *((f"delay_cell {tap}", f"xcoarse.t{tap}", [f"xcoarse.xd{tap}"]) for tap in range(1, 8)),
        ("mux2 level 1", "xcoarse.m13", ["xcoarse.xm13"]),
        ("mux2 level 2", "xcoarse.m21", ["xcoarse.xm21"]),
        ("mux2 level 3", "coarse", ["xcoarse.xm30"]),
        ("fine_delay", "fine", ["xfine"])]
# The mirror's devices are counted at the swing node, where their noise lands.
OUT_STAGE = [("out_stage pair and mirror", "xout.swing", ["xout.xm4", "xout.xm5", "xout.xm6", "xout.xm7", "xout.xm8"]),
             ("out_stage inverter 1", "xout.mid", ["xout.xm9", "xout.xm10"]),
             ("out_stage inverter 2", "/clk_out", ["xout.xm11", "xout.xm12"])]
STAGES = [(name, node, True, owners) for name, node, owners in LINE] + \
         [(name, node, False, owners) for name, node, owners in OUT_STAGE]

GENERATOR = re.compile(rf"(?m)^onoise_total_(\S.*?)\s*=\s*({spicerun.NUMBER})\s*$")


def net(node):
    """A node's full name; one that starts with / is a port of the macro."""
    return node[1:] if node.startswith("/") else f"{CORE}.{node}"


def probe(node, differential):
    return f"v({net(node)}_p, {net(node)}_n)" if differential else f"v({net(node)})"


def held_macro():
    """The macro at code (7, 63) with its clock input held by a DC offset on in_p, through noiseless 50 ohm."""
    code = "\n".join(f"vcode{bit} code{bit} 0 {{{(CODE >> bit) & 1}*vdd}}" for bit in range(9))
    return f"""
vdd vdd 0 {{vdd}}
{sources.reference_current("iref")}
vcm hold_n 0 {{vdd-0.15}}
vtrip hold_p hold_n dc 0 ac 1
rhold_p hold_p in_p 50 noisy=0
rhold_n hold_n in_n 50 noisy=0
vref_p ref_p 0 {{vdd}}
vref_n ref_n 0 {{vdd-0.3}}
{code}
vswap swap 0 0
xdut in_p in_n ref_p ref_n iref clk_out ref_clk ctrl_clk early
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 swap vdd 0 skew_trim
"""


def noise_deck():
    """Find the input offset that puts clk_out at vdd/2, then run .noise at every stage node."""
    lines = []
    for index, (_, node, differential, _) in enumerate(STAGES):
        lines += [f"let level{index} = {probe(node, differential)}",
                  f"let sign{index} = level{index}[length(level{index})-1] - level{index}[0]",
                  f"print sign{index}"]
    noise = []
    for index, (_, node, differential, _) in enumerate(STAGES):
        noise += [f"echo \"stage {index} noise\"",
                  f"noise {probe(node, differential)} vtrip {NOISE} 1",
                  "print all",
                  f"echo \"stage {index} done\""]
    levels = [f"let trip{index} = {probe(node, differential)}" for index, (_, node, differential, _) in enumerate(STAGES)]
    return f"""
.options sparse
{held_macro()}
.control
dc vtrip -40m 40m 0.5m
meas dc coarse_trip when v(clk_out)={{vdd/2}}
let from = coarse_trip - 1m
let to = coarse_trip + 1m
dc vtrip $&from $&to 10u
meas dc trip when v(clk_out)={{vdd/2}}
{chr(10).join(lines)}
alter vtrip dc = $&trip
op
{chr(10).join(levels)}
print {" ".join(f"trip{index}" for index in range(len(STAGES)))}
{chr(10).join(noise)}
.endc
"""


def stage_noise(log):
    """Each stage's own noise at its node in V rms, from the generators of its own devices.

    Per-device totals are skipped, since they overstate the variance; a device's generators are
    the names that extend its total's name.
    """
    sections = re.findall(r'stage (\d+) noise\n(.*?)stage \1 done', log, re.S)
    if len(sections) != len(STAGES):
        raise measure.MeasureError(f"{len(sections)} of {len(STAGES)} noise runs printed")
    result = []
    for (_, text), (name, _, _, owners) in zip(sections, STAGES):
        prefixes = tuple(f"n.{CORE}.{owner}." for owner in owners)
        generators = [(generator, float(value)) for generator, value in GENERATOR.findall(text)
                      if generator.startswith(prefixes)]
        stems = {generator[:cut] for generator, _ in generators for cut in range(len(generator)) if generator[cut] == "_"}
        variance = sum(value * value for generator, value in generators if generator not in stems)
        if variance <= 0:
            raise measure.MeasureError(f"no noise generators found for {name}")
        result.append(variance ** 0.5)
    return result


def slope_deck(levels, signs):
    """Each stage node's slope where it crosses its trip-point level on the edge that makes clk_out rise."""
    saves, lines = [], []
    for index, (_, node, differential, _) in enumerate(STAGES):
        saves += [f"{net(node)}_p", f"{net(node)}_n"] if differential else [net(node)]
        direction = "rise" if signs[index] > 0 else "fall"
        lines += [f"let stage{index} = {probe(node, differential)}",
                  f"let rate{index} = deriv(stage{index})",
                  f"meas tran slope{index} find rate{index} when stage{index}={levels[index]:.9g} {direction}=1 td={EDGE_NS}n"]
    return f"""
{OPTIONS}
{sources.macro([(0.0, CODE)])}
.control
save {" ".join(saves)}
tran 1p {EDGE_NS + 1.0}n 0 1p
{chr(10).join(lines)}
.endc
"""


def main():
    header, netlist, folder = spicerun.environment()
    try:
        text = spicerun.run_text(spicerun.deck("jitter, stage noise at the trip point", noise_deck(), header, netlist),
                                 folder, "noise")
        found = spicerun.values(text)
        signs = [found[f"sign{index}"] for index in range(len(STAGES))]
        levels = [found[f"trip{index}"] for index in range(len(STAGES))]
        noise = stage_noise(text)
        print(f"trip point: in_p {found['trip'] * 1e3:.3f} mV above in_n")
        slopes = spicerun.run(spicerun.deck("jitter, slopes at (7, 63)", slope_deck(levels, signs), header, netlist),
                              folder, "slopes")
        parts = []
        for index, (name, node, _, _) in enumerate(STAGES):
            slope = abs(slopes[f"slope{index}"])
            if slope == 0:
                raise measure.MeasureError(f"slope at {node} is zero")
            jitter_fs = noise[index] / slope * 1e15
            print(f"{name} at {node}: {noise[index] * 1e6:.1f} uV over {slope * 1e-9:.3f} mV/ps is {jitter_fs:.1f} fs")
            parts.append(jitter_fs)
        total = measure.root_sum_square(parts)
    except KeyError as missing:
        spicerun.fail(f"measure {missing.args[0]} was not printed")
    except (measure.MeasureError, spicerun.SimulationError) as error:
        spicerun.fail(str(error))
    print("jitter is an estimate from .noise: each gain stage's own noise at its node to 10 GHz over its slope")
    print(f"jitter_fs = {total:.6g}")


if __name__ == "__main__":
    sys.exit(main())
