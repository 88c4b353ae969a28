# Sample-clock skew-trim macro for IHP SG13G2

This hard macro moves one channel's 1 GHz sample edge of a two-way time-interleaved ADC in sub-picosecond steps, so that it can be lined up with the other channel's edge. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 85 C) and uses sg13_lv devices only. A coarse CML delay line with a tap multiplexer sets the delay in steps of about 20 ps, and a CML buffer loaded by a switched bank of cap_cmim units adds 63 fine steps of about 0.5 ps. An on-chip successive-approximation search compares the delayed edge with a reference edge from the other channel and finds the 9-bit code. In production the code is stored and loaded at power-up.

## Block diagram

```
 clk_in_p/n -> input_buffer -> 7 x delay_cell (taps t0..t7) -> mux2 tree 4+2+1 -> fine_delay -> out_stage -> clk_out (to the ADC)
                                t7 also drives a dummy cell      code[8:6]          code[5:0]        |
 ref_in_p/n ------------------------------------------------------------------------------> out_stage -> ref_clk -> ctrl_clk
                                                                                                   |          |
                                              arbiter: swap crossbar -> NAND mutex -> hold latch -> early     |
 iref -> replica_bias -> vbn (every CML tail)                                                       |         |
         mux_bias -> vbm (mux tails)                  skew_trim_ctrl (SystemVerilog, on ctrl_clk) <-+---------+
                                                         -> code[8:0], swap, busy, done, saturated
```

## Results

All figures are from the schematic (sg13_lv devices with junction areas and estimated wire loads as the kit's cparasitic), simulated by `signoff run signoff/skew_trim.toml` in a clean-clone run of `.ci/run` on commit d384bd2. The commits after it changed documents, a comment in the search deck and a string in the jitter bench; the search and jitter benches gave the same figures at tt on them. The fine buffer is not drawn yet, so no figure is from an extracted layout. Corners: tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C, wcs passives), ss_hot (1.08 V, 85 C, wcs), ff_cold (1.32 V, 0 C, bcs).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | State |
|---|---|---|---|---|---|---|
| smallest fine step | at least 0.2 ps | 0.539 | 0.605 | 0.651 | 0.443 | met |
| largest fine step | at most 1.0 ps (stretch 0.5) | 0.676 | 0.713 | 0.789 | 0.560 | met, stretch missed |
| fine range over largest coarse step | at least 1.3 | 1.670 | 1.757 | 1.692 | 1.456 | met |
| total range | at least 80 ps | 177.5 | 186.2 | 194.5 | 167.8 | met |
| residual, reference 30 ps early | at most 1 ps | 0.400 | 0.360 | 0.477 | 0.251 | met (function_tt met) |
| residual, reference 30 ps late | at most 1 ps | 0.380 | 0.420 | 0.565 | 0.380 | met |
| search length, early and late | at most 160 cycles | 131, 131 | 130, 130 | 130, 130 | 131, 131 | met |
| mismatch, 16 samples at ss_cold: fine steps | 0.1 to 1.2 ps | | 0.557 to 0.792 | | | met |
| mismatch, 16 samples at ss_cold: fine range over coarse step | at least 1.1 | | 1.326 to 1.775 | | | met |
| jitter at code (7, 63), estimate from .noise | at most 150 fs (stretch 100) | 539 | 475 | 784 | 503 | open |
| power during the search | at most 16 mW at tt | 13.53 | | | | met |
| replica-bias phase margin | at least 60 deg | 80.4 | 77.8 | 81.3 | 77.7 | met |
| bias settling after the later ramp | at most 1000 ns | 0 | 0 | 0 | 0 | met |
| tail headroom (own row) | at least 50 mV | 225 | 63.8 | 52.0 | 367 | met |
| arbiter compares called late or wrong (own row) | 0 | 0 | 12 | 12 | 0 | open |

vbn reaches its 2 % band before the later ramp ends in both power-up orders, so the settling figure is 0 ns. ![Fine sweep and coarse taps at every corner](doc/delay.png)

The plot is made by `scripts/plot_delay.py` from the delay bench's logs of the same run.

The controller's bench over the model, the model itself, the OpenROAD flow of the controller and the layout of the fine buffer are not built yet. Every open row and missing part is listed, with its reason, in `signoff/pending`, which CI prints.

## Run time

In that run the spec check took 1277 s on 8 cores. The benches' own CPU time, summed over corners and samples, was 83 minutes for delay (20 runs, longest 4.5 minutes), 50 minutes for search (4 runs, longest 14.8 minutes at ss_hot), 14.5 minutes for startup, 11 minutes for arbiter, 6 minutes for jitter and 16 s for bias_loop. From these figures a 2-core machine would need about 85 minutes for the whole run; that was estimated, not run.

## What you need

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; its last line decides, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with XSPICE d_cosim and the Icarus bridge (ivlng) | every bench |
| xschem | netlists the leaf cells |
| Icarus Verilog 13 | the controller, in its smoke test and inside ngspice |
| Python 3 with pytest | bench scripts and their tests |
| IHP SG13G2 under `PDK_ROOT` | devices, corners and standard cells |

`make` netlists the cells and runs the trim search at typical. `make check` runs the own tests and then `signoff run` on every configuration in `signoff/`, and prints the open items. `.ci/run` installs what is missing and calls `make check`. While you design, `signoff sim signoff/skew_trim.toml BENCH --corner tt --samples 0` runs one bench, and `scripts/dev_sim CORNER DECK` runs a cell bench from `benches/cells/`.

The project needs `signoff` and is judged by it. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on rows that `signoff/pending` lists, and the macro is not signed off while any row stands there.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: input_buffer, delay_cell, mux2, mux_bias, fine_delay, out_stage, arbiter, replica_bias |
| `spice/` | the hand-written levels above them: coarse_delay and skew_trim (with skew_trim_core, everything that vbn biases) |
| `rtl/` | skew_trim_ctrl and its d_cosim wrapper |
| `benches/` | the benches of `signoff/skew_trim.toml` and the cells' own benches in `benches/cells/` |
| `signoff/` | the configuration, its copy of the locked limits, and the open items |
| `scripts/` | `dev_sim`, the generators of the arbiter's schematic and bench, and the plot script |
| `tests/` | tests of the measurement code and the controller's smoke test |
| `doc/` | datasheet, design notes and design review |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).
