#!/usr/bin/env python3
"""Plot scripts' fixture: a small signoff run folder with made-up delay and jitter figures."""

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import delay  # noqa: E402

OUT = ROOT / "tests/cases/signoff_run/spec"
codes, changes, edges = delay.schedule()

def cells(bench):
    return (f"* The cells of bench {bench}\n* fine_delay, extracted by Magic\n"
            ".subckt fine_delay in_p in_n out_p out_n fine[5] fine[4] fine[3] fine[2] fine[1] fine[0] vbn vdd vss\n"
            "X0 vss fine[5] net_48_985_6_9 vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0\n"
            ".ends fine_delay\n"
            ".subckt input_buffer in_p in_n out_p out_n vbn vdd vss\n"
            "XM1 out_n in_p tail vss sg13_lv_nmos w=12u l=0.13u ng=6\n"
            ".ends input_buffer\n")

def delay_corner(corner, insertion, tap_step, base_step, special, repeat):
    taps = [insertion + tap_step * k for k in range(8)]
    fine = [taps[7]]
    for code in range(1, 64):
        fine.append(fine[-1] + special.get(code, base_step))
    delays = taps + fine[1:]
    delays = [float(f"{value * 1e-12:.6e}") for value in delays]
    measures = []
    for index, (value, edge) in enumerate(zip(delays, edges)):
        trig = (edge + 0.015) * 1e-9
        measures.append(f"{f'delay{index}':<20}=  {value:.6e} targ=  {trig + value:.6e} trig=  {trig:.6e}")
    reference = 118.4e-12
    measures.append(f"{'reference':<20}=  {reference:.6e} targ=  {5.015e-9 + reference:.6e} trig=  5.015000e-09")
    block = "  Measurements for Transient Analysis\n\n" + "\n".join(measures) + "\n"
    headroom = "\n".join(f"{f'headroom{index}':<20}=  {0.0642 + 0.01 * index:.6e} at=  {1.2e-9 + 1e-10 * index:.6e}" for index in range(10))
    log = ("\nNote: No compatibility mode selected!\n\n\nCircuit: * delay, whole path\n\n"
           "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n\n"
           "Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n"
           "----                                   -------\nclk_out                                      0\n\n\n"
           "No. of Data Rows : 25214\n\n" + block + "\n" + headroom + "\n")
    if repeat:
        log += "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n\n" + block
    log += "\n\nTotal analysis time (seconds) = 541.2\n\nTotal elapsed time (seconds) = 542.043 \n"
    log += "\n* stderr\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    ps = [value * 1e12 for value in delays]
    taps_ps, fine_ps = ps[:8], ps[7:]
    steps = [b - a for a, b in zip(fine_ps, fine_ps[1:])]
    coarse = max(b - a for a, b in zip(taps_ps, taps_ps[1:]))
    fine_range = fine_ps[-1] - fine_ps[0]
    folder = OUT / "delay" / corner
    figures = {"fine_step_min_ps": min(steps), "fine_step_max_ps": max(steps), "fine_range_ps": fine_range,
               "coarse_step_max_ps": coarse, "fine_over_coarse": fine_range / coarse,
               "total_range_ps": fine_ps[-1] - taps_ps[0], "insertion_ps": taps_ps[0], "reference_ps": reference * 1e12,
               "arrival_min_ps": taps_ps[0] - reference * 1e12, "arrival_max_ps": fine_ps[-1] - reference * 1e12,
               "tail_headroom_mv": 64.2}
    command = [f"running whole_path in build/signoff/skew_trim/spec/delay/{corner}"]
    command += [f"tap {tap}: {value:.3f} ps at fine 0" for tap, value in enumerate(taps_ps)]
    command += [f"code (7, {code}): {fine_ps[code]:.3f} ps" for code in (1, 31, 32, 63)]
    names = ["input_buffer"] + [f"delay_cell {i}" for i in range(1, 8)] + ["last mux", "fine_delay"]
    command += [f"{name} tail: Vds - Vdsat {64.2 + 10 * i:.1f} mV" for i, name in enumerate(names)]
    command += [f"{name} = {value:.6g}" for name, value in figures.items()]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "whole_path.log").write_text(log)
    (folder / "command.log").write_text("\n".join(command) + "\n")
    (folder / "cells.spice").write_text(cells("delay"))

delay_corner("tt", 280.0, 20.0, 0.5, {3: 0.3, 40: 0.9}, True)
delay_corner("ss_hot", 360.0, 22.0, 0.8, {1: 1.2, 63: 0.6}, False)

def jitter_corner(corner, values):
    import jitter
    lines = [f"running noise in build/signoff/skew_trim/spec/jitter/{corner}", "trip point: in_p 1.275 mV above in_n",
             f"running slopes in build/signoff/skew_trim/spec/jitter/{corner}"]
    for (name, node, _, _), (fs, slope) in zip(jitter.STAGES, values):
        lines.append(f"{name} at {node}: {fs * slope:.1f} uV over {slope:.3f} mV/ps is {fs:.1f} fs")
    lines.append("jitter is an estimate from .noise: each gain stage's own noise at its node to 10 GHz over its slope")
    lines.append(f"jitter_fs = {math.sqrt(sum(fs * fs for fs, _ in values)):.6g}")
    folder = OUT / "jitter" / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text(cells("jitter"))

line = lambda first, cell, mux: [(first, 5.0)] + [(cell, 5.0)] * 7 + [(mux, 5.0)] * 3
jitter_corner("tt", line(30, 40, 50) + [(100, 2.0), (200, 4.0), (80, 12.5), (20, 30.0)])
jitter_corner("ss_hot", line(45, 60, 70) + [(150, 2.0), (300, 4.0), (100, 12.5), (40, 30.0)])
