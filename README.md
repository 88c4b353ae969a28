# Sample-clock skew-trim macro for IHP SG13G2

This hard macro moves one channel's 1 GHz sample edge of a two-way time-interleaved ADC in sub-picosecond steps, so that it can be lined up with the other channel's edge. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 85 C) and uses sg13_lv devices only. A coarse CML delay line with a tap multiplexer sets the delay in steps of about 20 ps, and a CML buffer loaded by a drawn, switched bank of cap_cmim units adds 63 fine steps of 0.36 to 0.86 ps. An on-chip successive-approximation search compares the delayed edge with a reference edge from the other channel and finds the 9-bit code. In production the code is stored and loaded at power-up.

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

All figures come from `signoff run` in a clean-clone run of `.ci/run` on commit f23a50e on 2026-12-23 (CI passed, with SIGNOFF PASS on fine_delay and SIGNOFF OPEN on skew_trim); every figure that the run on commit f49fa8d also gave came out the same; only the model and logic benches gave new figures. The line, muxes, out_stage, arbiter and bias cells are schematics (sg13_lv devices with junction areas and estimated wire loads as the kit's cparasitic), and fine_delay is its C-only extraction from the drawn layout in every bench. The controller's figures come from the stock OpenROAD flow on its routed and extracted layout, and the logic bench's from the controller's RTL around the real-number model. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, wcs passives), ss_hot (1.08 V, 85 C, wcs), ff_cold (1.32 V, 0 C, bcs). The own rows at the crossings run the whole path at ff devices, 1.08 V, 85 C with bcs passives, and at ss devices, 1.08 V, 85 C with bcs passives (ss_bcs).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| smallest fine step | at least 0.2 ps | 0.514 | 0.687 | 0.682 | 0.361 | met |
| largest fine step | at most 1.0 ps (stretch 0.5) | 0.624 | 0.848 | 0.855 | 0.450 | met, stretch met only at ff_cold |
| fine range over largest coarse step | at least 1.3 | 1.777 | 2.280 | 2.225 | 1.295 | open at ff_cold |
| same, at ff devices, 1.08 V, 85 C (own row) | at least 1.3 | | | | 1.428 | met |
| fine step 3 to 4 on the sweep less the same step from codes held alone (own row) | at most 0.03 ps | | | 0.020 | | met |
| total range | at least 80 ps | 171.9 | 189.5 | 193.1 | 154.7 | met |
| residual, reference 30 ps early | at most 1 ps | 0.095 | 0.435 | 0.553 | 0.373 | met (function_tt met) |
| residual, reference 30 ps late | at most 1 ps | 0.201 | 0.795 | 0.440 | 0.402 | met |
| search length, early and late | at most 160 cycles | 149, 149 | 149, 149 | 149, 149 | 150, 149 | met |
| ss_bcs (own rows): fine steps; fine range over coarse step; total range | 0.2 to 1.0 ps; at least 1.3; at least 80 ps | | | 0.546 to 0.707; 1.817; 176.9 | | met |
| ss_bcs (own rows): residual early, late; search length; tail headroom | at most 1 ps; 160 cycles; at least 50 mV | | | 0.380, 0.471; 149, 149; 51.9 | | met |
| mismatch, 16 samples at ss_cold: fine steps | 0.1 to 1.2 ps | | 0.661 to 0.930 | | | met |
| mismatch, 16 samples at ss_cold: fine range over coarse step | at least 1.1 | | 1.773 to 2.206 | | | met |
| jitter at code (7, 63), estimate from .noise | at most 150 fs (stretch 100) | 292 | 284 | 364 | 252 | open |
| power of the macro during the search | at most 16 mW at tt | 15.84 | | | | met |
| replica-bias phase margin | at least 60 deg | 82.2 | 80.7 | 83.8 | 81.8 | met |
| bias settling after the later of two 1 us ramps (supply, iref) | at most 1000 ns | 0 | 0 | 0 | 0 | met |
| tail headroom (own row) | at least 50 mV | 209 | 62.1 | 54.5 | 345 | met |
| arbiter compares read wrong at the controller's sampling edge (own row) | 0 | 0 | 0 | 0 | 0 | met |
| model against the whole macro at five codes, largest difference | at most 1 ps | 0.098 | 0.201 | 0.121 | 0.058 | met |
| model bench: code (7, 10) moved by halving the step (own row) | at most 0.05 ps | 0.031 | 0.034 | 0.026 | 0.032 | met |
| check codes' largest move over the last 4 ns of their hold (own row) | at most 0.04 ps | 0.010 | 0.016 | 0.016 | 0.006 | met |
| logic bench: worst residual over 92 cases, each parameter set | at most 1 ps | 0.994 (worst of the four sets) | | | | met |
| logic bench: longest search, unknown outputs after reset | at most 160 cycles, 0 | 150, 0 | | | | met |
| controller setup slack, slow and fast libraries | at least 0 ns | -0.238, 0.192 | | | | open at slow |
| controller hold slack, slow and fast libraries | at least 0 ns | 0.214, 0.077 | | | | met |
| controller route and antenna violations | 0 | 0 | | | | met |
| controller power at the search's activity | at most 16 mW | 2.63 | | | | met |
| total power, macro and controller (goal) | at most 16 mW | 18.47 | | | | open |
| drawn fine_delay alone: largest fine step (fine_steps bench) | at most 1.0 ps | 0.648 | 0.869 | 0.870 | 0.449 | met |

fine_delay passes DRC and LVS (4245 um2) and is signed off in its own configuration. Three of the four planted faults turn a passing check into a failing one: an MSB unit drawn on the fine[4] line (layout), a 2p wire load on the replica's vrep node (bias_loop), and fine bits 3 and 4 swapped at the top cell's buffers, which moves the model bench's check codes by up to 4.7 ps at tt. The fourth, a vote computed in one cycle from the raw samples, deepens the controller's vote path, but it cannot count as caught while setup at the slow library fails without it. The fine range reaches 1.295 coarse steps at ff_cold against 1.3, while the largest fine step is 0.86 ps at ss_hot. The jitter row is open after three recorded attempts. The controller misses setup at the kit's slow library (1.08 V, 125 C) after nine recorded attempts, and it draws 2.63 mW against the plan's 1.5 mW, so the macro and the controller together draw 18.5 mW. The replica now sets each tail so that a stage driven by the full swing passes on the full swing, counting the current that the pair's off side still draws, and the mux tails now take their full current; together they cost about 6 % more power at tt (15.84 against 14.90 mW before), and out_stage's tail went from 16 units to 15 to keep the macro within 16 mW (design notes, Swing lost at slow devices with low-resistance passives). The design notes give the figures and what would close each of these. Every delay behind the fine steps and the model is read once the bias has settled (design notes, Delays read before they settled). The coarse taps are still read 4 ns after each change, which can leave a tap up to about 0.6 ps short.

With the supply and iref each ramped over 1 us, vbn reaches its 2 % band around the closed loop's operating point before the later ramp ends in both power-up orders, so the settling figure is 0 ns. A faster power-up is not covered by it, and a search should start only once the bias has settled (datasheet, Production trim). Each residual in the table is one placement of the reference within a fine step, and another placement can leave up to about one fine step (datasheet, Characteristics).

![Fine sweep and coarse taps at every corner](doc/delay.png) ![Fine step against code at every corner](doc/fine_steps.png) ![Jitter by stage at every corner](doc/jitter.png) ![Layout of fine_delay](doc/fine_delay_layout.png)

The delay, fine-step and jitter plots are made by `scripts/plot_delay.py`, `scripts/plot_fine_steps.py` and `scripts/plot_jitter.py` from the bench logs of the same CI run (for example `python3 scripts/plot_jitter.py build/signoff/skew_trim --run-name "..."`), and the layout picture by `layout/plot.py` (`make doc/fine_delay_layout.png`).

The real-number model of delay against code (`model/skew_trim_model.sv`, see [doc/model.rst](doc/model.rst)) is fitted by the model bench on the whole macro at each corner and checked against it at five codes that no fit uses, every delay read settled and at a step where it no longer moves (2 ps, trapezoidal, over each edge that it reads). The logic bench runs the controller in Icarus around the model with the four parameter sets (`make model-params` writes them from the model bench's logs): none of its 368 case runs misses 1 ps (worst 0.994 ps). The controller and its flow are described in [doc/controller.rst](doc/controller.rst). Every open row is listed, with its reason, in `signoff/pending`, which CI prints. Each block's cell bench was also run at the crossings outside the locked corners, and two crossings run on the whole path in every CI run; see [doc/crossings.rst](doc/crossings.rst).

## Run time

That run of `.ci/run` took 48 minutes 27 seconds on 8 cores, with 298.1 minutes of user and 2.0 minutes of system CPU time, 50 % over the project's 200-minute CPU budget: a 2-core machine would need about 150 minutes, beyond the 120-minute stop. The ngspice runs' own elapsed times, summed over corners and samples from the run folders, were about 157 minutes for delay (22 whole-macro runs of 142 ns, for four corners, the two crossings and 16 mismatch samples, and two 9 ns runs at ss_hot), 101 for search (10 runs of 165 ns, the ss_bcs crossing's two among them), 11.3 for fine_steps (4 runs), and the model bench's own CPU time 43 minutes (at each corner a 250 ns whole-macro run at a 2 ps step over the edges that it reads and 10 ps between, two short step-check runs and a short arbiter run) and 9.3 for its planted fault at tt; these ran side by side. Against the run on commit f49fa8d (234.1 CPU minutes) the delay, search and fine_steps benches, which did not change, took 32 %, 19 % and 36 % longer (119, 85 and 8.3 minutes then), so much of the rise is this machine's speed in this run; the model bench took 43 minutes against 33 and its fault 9.3 against 8.5. A second clean-clone run, on commit 1a118ad (stepped.py refactored, same behaviour), gave the same figures in 52 minutes 49 seconds with 328.1 CPU minutes (326.0 user, 2.1 system); in it the delay, search and fine_steps benches took 41 %, 38 % and 33 % longer than in the run on commit f49fa8d, the model bench 51 minutes and its fault 10.1. A uniform 2 ps step had not finished the model bench's run at tt in 20 minutes, more than 2.4 times its old time (design notes, Model fitted on delays that moved with the step). The ss_bcs crossing's rows take about 15 minutes, and holding every fine-sweep and model code until it has settled added about 30 ns to each delay run and took the model's whole-macro runs from 66 ns to 250 ns.

## What you need

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line decides, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE d_cosim and the Icarus bridge (ivlng) | every bench |
| ngspice's shared library, libngspice.so.0 (Python ctypes) | the model bench's whole-macro runs, held to a fine step around each edge they read (`benches/stepped.py`) |
| xschem | netlists the leaf cells |
| KLayout with the kit's PCells (`$PYTHON_EXE`, default /opt/eda/bin/python3) | draws fine_delay (`make layout`) |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| Icarus Verilog 13 | the controller, in its smoke test, in the logic bench around the model and inside ngspice |
| OpenROAD-flow-scripts at `FLOW_HOME`, with OpenROAD and Yosys | the controller's place and route (`make flow`, bench flow) |
| Python 3 with pytest (and matplotlib for the plot scripts) | bench scripts and their tests |
| IHP SG13G2 under `PDK_ROOT` | devices, corners and standard cells |

`make` netlists the cells, draws fine_delay and runs the trim search at typical, with the reference 30 ps early and 30 ps late side by side, and prints the bench's log, with each code the search tries, as it runs. The trim alone took 5 minutes of wall time and 9.9 CPU minutes (`signoff sim` of bench search at tt on 2026-12-22, before the controller's output delay came from the flow), and the CI run above gave residuals of 0.09 and 0.20 ps in 149 cycles at tt. `make layout` draws fine_delay into build/gds/, and `make flow` runs the controller through the OpenROAD flow (about 2 CPU minutes). `make check` runs the own tests, draws the layout, and then runs `signoff run` on every configuration in `signoff/`, and prints the open items. `scripts/crossings` runs every cell bench at the crossings. `.ci/run` installs what is missing and calls `make check`. While you design, `signoff sim signoff/skew_trim.toml BENCH --corner tt --samples 0` runs one bench, and `scripts/dev_sim CORNER DECK` runs a cell bench from `benches/cells/`.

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
