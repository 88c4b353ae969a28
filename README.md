# Sample-clock skew-trim macro for IHP SG13G2

This hard macro moves one channel's 1 GHz sample edge of a two-way time-interleaved ADC in sub-picosecond steps, so that it can be lined up with the other channel's edge. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 85 C) and uses sg13_lv devices only. A coarse CML delay line with a tap multiplexer sets the delay in steps of about 21 ps, and a CML buffer loaded by a drawn, switched bank of cap_cmim units adds 63 fine steps of 0.4 to 1.1 ps. An on-chip successive-approximation search compares the delayed edge with a reference edge from the other channel and finds the 9-bit code. In production the code is stored and loaded at power-up.

## Block diagram

```
 clk_in_p/n -> input_buffer -> 7 x delay_cell (taps t0..t7) -> mux2 tree 4+2+1 -> fine_delay -> out_stage -> clk_out (to the ADC)
                                t7 also drives an unbiased pair  code[8:6]          code[5:0]        |
 ref_in_p/n ------------------------------------------------------------------------------> out_stage -> ref_clk -> ctrl_clk (delayed)
                                                                                                   |          |
                                              arbiter: swap crossbar -> NAND mutex -> hold latch -> early     |
 iref -> replica_bias -> vbn (every CML tail)                                                       |         |
         mux_bias -> vbm (mux tails)                  skew_trim_ctrl (SystemVerilog, on ctrl_clk) <-+---------+
                                                         -> code[8:0], swap, busy, done, saturated
```

## Results

All figures come from `signoff run` in a clean-clone run of `.ci/run` on commit bb4b1ed (CI passed with SIGNOFF OPEN on both configurations). The line, muxes, out_stage, arbiter and bias cells are schematics (sg13_lv devices with junction areas and estimated wire loads as the kit's cparasitic), and fine_delay is its C-only extraction from the drawn layout in every bench. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, wcs passives), ss_hot (1.08 V, 85 C, wcs), ff_cold (1.32 V, 0 C, bcs).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| smallest fine step | at least 0.2 ps | 0.518 | 0.701 | 0.728 | 0.359 | met |
| largest fine step | at most 1.0 ps (stretch 0.5) | 0.734 | 1.000 | 1.139 | 0.490 | open at ss_hot |
| fine range over largest coarse step | at least 1.3 | 1.811 | 2.391 | 2.401 | 1.283 | open at ff_cold |
| same, at ff devices, 1.08 V, 85 C (own row) | at least 1.3 | | | | 1.449 | met |
| total range | at least 80 ps | 176.0 | 191.3 | 198.6 | 159.3 | met |
| residual, reference 30 ps early | at most 1 ps | 0.700 | 0.825 | 0.150 | 0.444 | met (function_tt met) |
| residual, reference 30 ps late | at most 1 ps | 0.547 | 0.288 | 0.351 | 0.450 | met |
| search length, early and late | at most 160 cycles | 148, 148 | 148, 148 | 148, 148 | 149, 148 | met |
| mismatch, 16 samples at ss_cold: fine steps | 0.1 to 1.2 ps | | 0.652 to 1.027 | | | met |
| mismatch, 16 samples at ss_cold: fine range over coarse step | at least 1.1 | | 1.771 to 2.343 | | | met |
| jitter at code (7, 63), estimate from .noise | at most 150 fs (stretch 100) | 347 | 315 | 448 | 317 | open |
| power during the search | at most 16 mW at tt | 14.90 | | | | met |
| replica-bias phase margin | at least 60 deg | 80.0 | 79.1 | 82.2 | 79.1 | met |
| bias settling after the later ramp | at most 1000 ns | 0 | 0 | 0 | 0 | met |
| tail headroom (own row) | at least 50 mV | 230 | 64.3 | 57.9 | 381 | met |
| arbiter compares read wrong at the controller's sampling edge (own row) | 0 | 0 | 0 | 0 | 0 | met |
| drawn fine_delay alone: largest fine step (fine_steps bench) | at most 1.0 ps | 0.878 | 1.282 | 1.162 | 0.565 | open at ss_cold, ss_hot |

fine_delay passes DRC and LVS (4245 um2), and both planted faults (an MSB unit drawn on the fine[4] line, and a 2p wire load on the replica's vrep node) turn a passing check into a failing one. The largest fine step and fine_over_coarse cannot both be met with this out_stage, whose delay depends on its input edge rate, and the jitter row is open after three recorded attempts; the design notes give the figures and what would close them. vbn reaches its 2 % band around the closed loop's operating point before the later ramp ends in both power-up orders, so the settling figure is 0 ns. ![Fine sweep and coarse taps at every corner](doc/delay.png) ![Layout of fine_delay](doc/fine_delay_layout.png)

The delay plot is made by `scripts/plot_delay.py` from the delay bench's logs of the same run, and the layout picture by `layout/plot.py` (`make doc/fine_delay_layout.png`).

The real-number model of delay against code (`model/skew_trim_model.sv`, see [doc/model.rst](doc/model.rst)) is fitted by the model bench on the main path at each corner and checked against the whole macro at five codes that no fit uses: its largest difference was 0.53, 0.71, 0.90 and 0.53 ps at tt, ss_cold, ss_hot and ff_cold (`signoff sim signoff/skew_trim.toml model` at each corner on 2026-12-22, extracted fine buffer, before the CI run above was repeated, so not yet in a CI run). The logic bench runs the controller in Icarus around the model with those four parameter sets: 148 cycles at most, no unknown output after reset, and a worst residual of 1.13 ps, which misses 1 ps in cases whose small decisions reach the synchroniser late; 21 of its 368 case runs miss and are listed. The controller rebuilt for 1 GHz and its OpenROAD flow are not landed yet. Every open row and missing part is listed, with its reason, in `signoff/pending`, which CI prints. Each block's cell bench was also run at the crossings outside the locked corners; see [doc/crossings.rst](doc/crossings.rst).

## Run time

That run of `.ci/run` took 52 minutes on 8 cores, with 325.5 minutes of user and 1.7 minutes of system CPU time, which is over the project's 200-minute CPU budget: a 2-core machine would need about 165 minutes and be stopped at 120. The benches' own time, summed over corners and samples from their run folders, was about 197 minutes for delay (21 runs of 7 to 11 minutes: four corners, the ff crossing and 16 mismatch samples, each a 111 ns transient of the whole macro), 125 minutes for search (8 runs of up to 17 minutes), 13 for fine_steps, 12 for jitter, 11 for arbiter, 6 for startup and under 2 for bias_loop and the planted fault. These wall-clock sums ran eight at a time and exceed the CPU total. The whole-path fine sweep in every mismatch sample and the extracted bank's 126 switches and 52 finger devices are what the run spends most on; this is listed in `signoff/pending`.

## What you need

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line decides, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE d_cosim and the Icarus bridge (ivlng) | every bench |
| xschem | netlists the leaf cells |
| KLayout with the kit's PCells (`$PYTHON_EXE`, default /opt/eda/bin/python3) | draws fine_delay (`make layout`) |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| Icarus Verilog 13 | the controller, in its smoke test, in the logic bench around the model and inside ngspice |
| OpenROAD-flow-scripts at `FLOW_HOME`, with OpenROAD and Yosys | the controller's place and route (`make flow`, bench flow) |
| Python 3 with pytest (and matplotlib for the plot scripts) | bench scripts and their tests |
| IHP SG13G2 under `PDK_ROOT` | devices, corners and standard cells |

`make` netlists the cells, draws fine_delay and runs the trim search at typical, with the reference 30 ps early and 30 ps late side by side, and prints the bench's log as it runs (11 minutes 22 seconds and 22 CPU minutes on a clean clone on 2026-12-22, residuals 0.70 and 0.55 ps in 148 cycles). `make layout` draws fine_delay into build/gds/. `make check` runs the own tests, draws the layout, and then runs `signoff run` on every configuration in `signoff/`, and prints the open items. `scripts/crossings` runs every cell bench at the crossings. `.ci/run` installs what is missing and calls `make check`. While you design, `signoff sim signoff/skew_trim.toml BENCH --corner tt --samples 0` runs one bench, and `scripts/dev_sim CORNER DECK` runs a cell bench from `benches/cells/`.

The project needs `signoff` and is judged by it. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows that `signoff/pending` lists, and the macro is not signed off while any row stands there.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: input_buffer, delay_cell, mux2, mux_bias, fine_delay, out_stage, arbiter, replica_bias |
| `layout/` | the KLayout script that draws fine_delay, and the script that makes its picture |
| `spice/` | the hand-written levels above them: coarse_delay and skew_trim (with skew_trim_core, everything that vbn biases) |
| `rtl/` | skew_trim_ctrl and its d_cosim wrapper |
| `flow/` | the controller's ORFS configuration, SDC, the script that runs the flow, and its report, activity and power steps |
| `model/` | the real-number model of delay against code, its parameter sets for each corner (generated by `scripts/model_params.py`) and its delay-table testbench |
| `benches/` | the benches of `signoff/skew_trim.toml` and the cells' own benches in `benches/cells/` |
| `signoff/` | the configurations of the macro and of the drawn fine_delay, their copies of the locked limits, and the open items |
| `scripts/` | `dev_sim`, `crossings` (every cell bench at the crossings), the model's parameter writer and the plot scripts |
| `tests/` | tests of the measurement code, the controller's smoke test, the logic bench's testbench and cases, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, controller, model, crossings, design notes and design review |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).
