#!/usr/bin/env python3
"""Jitter bench: each stage's own .noise over its edge slope at code (7, 63), summed as a root sum of squares."""

import sys

import measure
import sources
import spicerun

OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7"
NOISE = "dec 20 10k 10G"
SETTLE_NS = 4.0

# Stage outputs on the path at code (7, 63), with the noise deck that stands for each
PATH = [("input_buffer", "t0"), *(("delay_cell", f"xcoarse.t{tap}") for tap in range(1, 8)),
        ("mux2", "xcoarse.m13"), ("mux2", "xcoarse.m21"), ("mux2_last", "coarse"), ("fine_delay", "fine")]

# Each cell held at its crossing, loaded as on the path, with noiseless hold resistors
HOLD = """
vhold_p hold_p 0 dc {vdd-0.15} ac 1
vhold_n hold_n 0 dc {vdd-0.15}
rhold_p hold_p in_p 50 noisy=0
rhold_n hold_n in_n 50 noisy=0
"""
LOADS = {
    "input_buffer": "xdut in_p in_n out_p out_n vbn vdd 0 input_buffer\n"
                    "xnext out_p out_n next_p next_n vbn vdd 0 delay_cell\n"
                    "xmux out_p out_n vdd vdd low low mux_p mux_n vbm vdd 0 mux2",
    "delay_cell": "xdut in_p in_n out_p out_n vbn vdd 0 delay_cell\n"
                  "xnext out_p out_n next_p next_n vbn vdd 0 delay_cell\n"
                  "xmux out_p out_n vdd vdd low low mux_p mux_n vbm vdd 0 mux2",
    "mux2": "xdut side_p side_n in_p in_n low high out_p out_n vbm vdd 0 mux2\n"
            "xnext side_p side_n out_p out_n low high next_p next_n vbm vdd 0 mux2",
    "mux2_last": "xdut side_p side_n in_p in_n low high out_p out_n vbm vdd 0 mux2\n"
                 "xnext out_p out_n next_p next_n high high high high high high vbn vdd 0 fine_delay\n"
                 "xout next_p next_n clk_out vbn vdd 0 out_stage",
    "fine_delay": "xdut in_p in_n out_p out_n high high high high high high vbn vdd 0 fine_delay\n"
                  "xnext out_p out_n clk_out vbn vdd 0 out_stage",
}
def noise_deck(stage):
    """The stage's own integrated output noise in V rms."""
    body = f"""
.options sparse
vdd vdd 0 {{vdd}}
{sources.reference_current("iref")}
xbias iref vbn vbn vdd 0 replica_bias
xmux_bias vbn vbm vdd 0 mux_bias
vlow low 0 0
vhigh high 0 {{vdd}}
vside_p side_p 0 {{vdd}}
vside_n side_n 0 {{vdd-0.25}}
{HOLD}
{LOADS[stage]}
.control
noise v(out_p, out_n) vhold_p {NOISE}
setplot noise2
print onoise_total
.endc
"""
    return body


def out_stage_deck():
    """out_stage's noise referred to its input, integrated to 10 GHz, in V rms.

    Its stages are DC coupled with a high gain, so the estimate takes its whole input-referred
    noise over the slope of the edge at its input.
    """
    return f"""
.options sparse
vdd vdd 0 {{vdd}}
{sources.reference_current("iref")}
xbias iref vbn vbn vdd 0 replica_bias
{HOLD}
xdut in_p in_n clk_out vbn vdd 0 out_stage
xarb clk_out 0 0 vdd early vdd 0 arbiter
xload clk_load clk_out vdd 0 sg13g2_inv_2
xwire clk_load 0 cparasitic c=10f
.control
noise v(xdut.swing) vhold_p {NOISE}
setplot noise2
let out_stage_input = inoise_total
print out_stage_input
.endc
"""


def slope_deck():
    """Differential slopes at every stage output on the path at code (7, 63)."""
    code = (7 << 6) | 63
    saves = " ".join(f"xdut.xcore.{node}_p xdut.xcore.{node}_n" for _, node in PATH)
    lines = []
    for index, (_, node) in enumerate(PATH):
        lines += [f"let stage{index} = v(xdut.xcore.{node}_p) - v(xdut.xcore.{node}_n)",
                  f"let rate{index} = deriv(stage{index})",
                  f"meas tran slope{index} find rate{index} when stage{index}=0 rise=1 td={SETTLE_NS}n"]
    body = f"""
{OPTIONS}
vdd vdd 0 {{vdd}}
{sources.cml_clock("clk", "in_p", "in_n")}
{sources.cml_clock("ref", "ref_p", "ref_n", 0.1)}
{sources.reference_current("iref")}
{sources.pwl_bits("code", "code", 9, [code], 1.0, 0.0)}
vswap swap 0 0
xdut in_p in_n ref_p ref_n iref clk_out ref_clk ctrl_clk early
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 swap vdd 0 skew_trim
.control
save {saves}
tran 0.2p {SETTLE_NS + 1.5}n 0 0.5p
{chr(10).join(lines)}
.endc
"""
    return body


def main():
    header, netlist, folder = spicerun.environment()
    try:
        noise = {}
        for stage in LOADS:
            found = spicerun.run(spicerun.deck(f"jitter, {stage} noise", noise_deck(stage), header, netlist, levels=()),
                                 folder, f"noise_{stage}")
            noise[stage] = found["onoise_total"]
        found = spicerun.run(spicerun.deck("jitter, out_stage noise", out_stage_deck(), header, netlist, levels=()),
                             folder, "noise_out_stage")
        noise["out_stage"] = found["out_stage_input"]
        found = spicerun.run(spicerun.deck("jitter, slopes at (7, 63)", slope_deck(), header, netlist), folder, "slopes")
        parts = []
        for index, (stage, node) in enumerate(PATH):
            slope = found[f"slope{index}"]
            if slope <= 0:
                raise measure.MeasureError(f"slope at {node} is {slope} V/s, not a rising crossing")
            jitter_fs = noise[stage] / slope * 1e15
            print(f"{node}: {noise[stage] * 1e6:.1f} uV over {slope * 1e-9:.3f} mV/ps is {jitter_fs:.1f} fs")
            parts.append(jitter_fs)
        slope = found[f"slope{len(PATH) - 1}"]
        parts.append(noise["out_stage"] / slope * 1e15)
        print(f"out_stage input: {noise['out_stage'] * 1e6:.1f} uV over {slope * 1e-9:.3f} mV/ps is {parts[-1]:.1f} fs")
        total = measure.root_sum_square(parts)
    except KeyError as missing:
        spicerun.fail(f"measure {missing.args[0]} was not printed")
    except (measure.MeasureError, spicerun.SimulationError) as error:
        spicerun.fail(str(error))
    print("jitter is an estimate from .noise: each stage's own output noise to 10 GHz over its edge slope")
    print(f"jitter_fs = {total:.6g}")


if __name__ == "__main__":
    sys.exit(main())
