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

RESULTS_TABLE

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

A signoff run that ends in `SIGNOFF OPEN` has failed only on rows that `signoff/pending` lists; the macro is not signed off while any row stands there.

## Layout of the sources

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: input_buffer, delay_cell, mux2, mux_bias, fine_delay, out_stage, arbiter, replica_bias |
| `spice/` | the hand-written levels above them: coarse_delay and skew_trim (with skew_trim_core, everything that vbn biases) |
| `rtl/` | skew_trim_ctrl and its d_cosim wrapper |
| `benches/` | the benches of `signoff/skew_trim.toml` and the cells' own benches in `benches/cells/` |
| `signoff/` | the configuration, its copy of the locked limits, and the open items |
| `scripts/` | `dev_sim`, and generators of the arbiter's schematic and bench |
| `tests/` | tests of the measurement code and the controller's smoke test |
| `doc/` | datasheet, design notes and design review |

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).
