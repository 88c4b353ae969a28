#!/usr/bin/env python3
"""Fine steps of the drawn fine buffer, driven by the last mux and loaded by out_stage as in the macro."""

import resource
import sys
import time

import delay
import measure
import sources
import spicerun

# The replica loop takes about 30 ns to recover from the start of the clocks (1.3 ps of
# delay at ss_hot), so code 0 is held until it has, and the sweep reads settled steps.
FIRST_EDGE_NS = 35.0
CODES = 64
OPTIONS = ".options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6"


def schedule():
    """Each code's change and the start of the rising input edge that measures it, in ns.

    Holds follow the delay bench's rule, and a code changes half a cycle after the last code's edge.
    """
    return delay.timed(list(range(CODES)), FIRST_EDGE_NS, delay.hold_ns)


def code_lines(changes):
    """One PWL source a fine bit, then the macro's kit buffer."""
    buffers = "\n".join(f"xbuffer{bit} f{bit} code{bit} vdd 0 sg13g2_buf_16" for bit in range(6))
    return f"{sources.pwl_bits('code', 'code', 6, changes)}\n{buffers}"


def bench():
    changes, edges = schedule()
    stop = edges[-1] + 0.8
    return f"""
{OPTIONS}
vdd vdd 0 {{vdd}}
{sources.cml_clock("clk", "in_p", "in_n")}
{sources.reference_current("iref")}
xbias iref vbn vbn vdd 0 replica_bias
xmux_bias vbn vbm vdd 0 mux_bias
xdriver in_p in_n drive_p drive_n vbn vdd 0 input_buffer
xmux1 drive_p drive_n idle_p idle_n sel_a sel_b mux1_p mux1_n vbm vdd 0 mux2
xmux2 mux1_p mux1_n idle_p idle_n sel_a sel_b mux2_p mux2_n vbm vdd 0 mux2
xmux idle_p idle_n mux2_p mux2_n sel_b sel_a mux_p mux_n vbm vdd 0 mux2
vidle idle_p 0 {{vdd}}
ridle idle_p idle_n 1
xsel_a sel_a vdd vdd 0 sg13g2_buf_1
xsel_b sel_b 0 vdd 0 sg13g2_buf_1
{code_lines(changes)}
xdut mux_p mux_n fine_p fine_n f5 f4 f3 f2 f1 f0 vbn vdd 0 fine_delay
xout fine_p fine_n clk_out vbn vdd 0 out_stage
{sources.clk_out_load()}
xref_inv ref_clk ref_src vdd 0 sg13g2_inv_2
vref ref_src 0 pulse(0 {{vdd}} 1.55n 50p 50p 0.45n 1n)
.save v(in_p) v(clk_out)
.tran 5p {stop:.1f}n
{delay.edge_measures(edges, "clk_out")}
"""


def main():
    header, netlist, folder = spicerun.environment()
    started = time.time()
    try:
        found = spicerun.run(spicerun.deck("fine steps, drawn fine_delay", bench(), header, netlist, levels=()), folder, "fine_steps")
        delays = [value * 1e12 for value in measure.finite("delays", [found[f"delay{code}"] for code in range(CODES)])]
        step_min, step_max, fine_range = measure.fine_figures(delays)
    except KeyError as missing:
        spicerun.fail(f"measure {missing.args[0]} was not printed")
    except (measure.MeasureError, spicerun.SimulationError) as error:
        spicerun.fail(str(error))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"delay at code 0: {delays[0]:.3f} ps, at code 63: {delays[-1]:.3f} ps")
    print(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s, wall {time.time() - started:.1f} s")
    print(f"step_min_ps = {step_min:.6g}")
    print(f"step_max_ps = {step_max:.6g}")
    print(f"fine_range_ps = {fine_range:.6g}")


if __name__ == "__main__":
    sys.exit(main())
