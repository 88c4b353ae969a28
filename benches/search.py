#!/usr/bin/env python3
"""Search bench: the whole macro with the controller in the loop, reference 30 ps early and late."""

import concurrent.futures
import os
import subprocess
import sys

import logic
import measure
import sources
import spicerun

# Reference arrival after the clock at the inputs, the same at every corner
# The datasheet states this nominal arrival; the bench moves it 30 ps each way.
NOMINAL_ARRIVAL_PS = 255.0
SHIFT_PS = 30.0
# Controller clock to code and swap at the kit's slow library (1.08 V, 125 C)
# clock_to_code_ns of bench flow, python3 benches/flow.py on 2026-12-22 at commit a830a1b
OUTPUT_DELAY_PS = 1115.0
START_NS = 5.0
STOP_NS = 165.0
SKEW_CYCLES = 4
OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6"

# Lines that the controller's wrapper prints at each code change
PROGRESS = r"^search: "


def compile_controller(folder):
    program = folder / "ctrl.vvp"
    files, libraries = logic.sources()
    done = subprocess.run(["iverilog", "-g2012", "-s", "skew_trim_ctrl_cosim", "-o", str(program), *files, *libraries],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0:
        raise spicerun.SimulationError(f"iverilog failed: {done.stdout.strip()}")
    return program


def skew_measures(arrival_ns):
    """Main edge less reference edge at the arbiter in the last cycles, windows opened while both are low."""
    lines = []
    for index in range(SKEW_CYCLES):
        window = STOP_NS - 5.0 + arrival_ns + index - 0.3
        lines.append(f".meas tran skew{index} trig v(ref_clk) val={{vdd/2}} rise=1 td={window:.4f}n"
                     f" targ v(clk_out) val={{vdd/2}} rise=1 td={window:.4f}n")
    return "\n".join(lines)


def trim(header, netlist, folder, program, name, arrival_ps):
    arrival_ns = arrival_ps * 1e-3
    body = f"""
{OPTIONS}
vdd vdd 0 {{vdd}}
{sources.cml_clock("clk", "clk_in_p", "clk_in_n")}
{sources.cml_clock("ref", "ref_in_p", "ref_in_n", arrival_ns)}
{sources.reference_current("iref")}
xdut clk_in_p clk_in_n ref_in_p ref_in_n iref clk_out ref_clk ctrl_clk early
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 swap vdd 0 skew_trim

* Controller in d_cosim
* d_cosim takes the first node of each list as the vector's top bit. Its output
* delay of {OUTPUT_DELAY_PS:g} ps is the routed controller's clock to code at the slow library.
vrst rst_n 0 pwl(0 0 2n 0 2.05n {{vdd}})
vstart start 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.05}n {{vdd}})
vlow low 0 0
aadc [early low low low low low low low low low low start rst_n ctrl_clk]
+ [d_early d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_load d_start d_rst d_clk] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
actrl [d_early d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_load d_start d_rst d_clk]
+ [q_sat q_done q_busy q_swap q8 q7 q6 q5 q4 q3 q2 q1 q0] controller
.model controller d_cosim simulation="ivlng" sim_args=["./{program.name}"] delay={OUTPUT_DELAY_PS}p
adac [q_sat q_done q_busy q_swap q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [saturated done busy swap code8 code7 code6 code5 code4 code3 code2 code1 code0] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=30p t_fall=30p
cdone done 0 1f
cbusy busy 0 1f
csat saturated 0 1f

* save only what the measures read
.save v(done) v(saturated) v(ref_clk) v(clk_out) i(vdd)
.tran 5p {STOP_NS}n
.meas tran tdone when v(done)={{vdd/2}} rise=1
.meas tran sat find v(saturated) at={STOP_NS - 1}n
.meas tran supply avg i(vdd) from={START_NS}n to={STOP_NS - 5}n
{skew_measures(arrival_ns)}
"""
    found = spicerun.run(spicerun.deck(f"search, reference at {arrival_ps:g} ps", body, header, netlist), folder, name,
                         progress=PROGRESS)
    try:
        skew_ps = measure.mean([found[f"skew{index}"] for index in range(SKEW_CYCLES)]) * 1e12
        cycles = measure.cycles(START_NS * 1e-9, found["tdone"], 1e-9)
    except KeyError as missing:
        raise measure.MeasureError(f"measure {missing.args[0]} was not printed") from None
    print(f"{name}: skew {skew_ps:.3f} ps after {cycles} cycles, saturated {found['sat'] > 0.5}")
    return abs(skew_ps), cycles, -found["supply"]


def main():
    header, netlist, folder = spicerun.environment()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        program = compile_controller(folder)
        # Run both trims side by side, one thread each
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            runs = [pool.submit(trim, header, netlist, folder, program, name, NOMINAL_ARRIVAL_PS + shift)
                    for name, shift in (("early", -SHIFT_PS), ("late", SHIFT_PS))]
            early, late = [run.result() for run in runs]
    except (measure.MeasureError, spicerun.SimulationError) as error:
        spicerun.fail(str(error))
    print(f"residual_early_ps = {early[0]:.6g}")
    print(f"residual_late_ps = {late[0]:.6g}")
    print(f"cycles_early = {early[1]}")
    print(f"cycles_late = {late[1]}")
    print(f"power_mw = {max(early[2], late[2]) * vdd * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(main())
