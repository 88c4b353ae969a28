Search controller
=================

skew_trim_ctrl (rtl/skew_trim_ctrl.sv) runs the trim search. It is clocked by
the macro's ctrl_clk at 1 GHz, drives the delay code and the arbiter's swap
line, and reads the arbiter's early decision. It is synthesised and placed
and routed as its own block with the kit's standard cells, through the stock
OpenROAD-flow-scripts ihp-sg13g2 flow.

================  =========  ===============================================
Port              Direction  Description
================  =========  ===============================================
clk               in         ctrl_clk from the macro, 1 GHz
rst_n             in         asynchronous reset, low active
start             in         a rise starts a search, from the host's clock
load              in         a rise loads code_in, from the host's clock
code_in[8:0]      in         stored code, held while load is high
early             in         arbiter decision, high when clk_out rose first
code[8:0]         out        coarse code (8:6) and fine code (5:0)
swap              out        crosses the arbiter's inputs
busy              out        high from a search's start until done
done              out        high from the end of a search until the next start
saturated         out        a fine pass ended at a range end
================  =========  ===============================================

Registers and clock gating
--------------------------

Most registers change at most once in an eight-cycle window, so each group
is clocked through its own sg13g2_lgcp_1 gate and sees an edge only when it
may change. Every gate drives eight registers or fewer, which is the kit's
fanout limit, so the clock tree is built for the gates and the ungated
registers alone.

A gated register is clocked one gate delay after the gates themselves, and at
the slow library that delay (0.25 to 0.35 ns) and the register's
clock-to-output delay leave no time for logic between a gated register and a
GATE pin. The enables are therefore built from ungated registers wherever
possible. The slot counter rests at 000 outside a search (it passes 001
once, on the edge where busy falls), so the slot decodes need no search
flag. The flags that depend on the window's kind are
registered on the window's last two edges (the window-end registers), and
each reaches its gate directly or through one OR gate.

=================  =====================================  ==============================================
Gate               Registers                              Enabled
=================  =====================================  ==============================================
(none)             slot, busy, finishing, start_sync,     every edge
                   load_sync (second and third stages)
sync_gate          reset_sync, start_first, load_first    while idle, in the last two slots of every
                                                          window, and on the edge where busy falls
tail_gate          closing, first_ending, coarse_ending,  in the last two slots of every window
                   fine_ending
flag_gate          window flags (coarse_swapped,          at a start or load, at the end of every
                   fine_window, first_window,             window, and on the edge after the last window
                   last_window), swap port register
control_gate       coarse_phase, fine_phase, crossed,     as flag_gate
                   straight_vote, saturated, done
coarse_gate        coarse, coarse_trial                   at a start or load, and at the end of each
                                                          swapped coarse window
coarse_line_gate   code[8:6] port registers               as coarse_gate
fine_gate          fine                                   at a start or load, at the end of the windows
                                                          that change the fine code, and for the mean
trial_gate         fine_trial, last_trial_bit             as fine_gate
fine_line_gate     code[5:0] port registers               as fine_gate
first_gate         first_fine                             at the end of the first pass
sample_gate        early samples and the pre-combined     in slots 2 to 5 of every window
                   vote
vote_gate          judged votes, saturation compare,      in slot 6 of every window
                   coarse_kept
kept_gate          fine_kept, round_up                    as vote_gate
sum_gate and       partial_sum, carries, trailing_ones,   in every slot of the last window
three more         mean
=================  =====================================  ==============================================

finishing is high in the cycle after the last window, and the search flag
counting is busy and not finishing. closing, first_ending, coarse_ending and
fine_ending are high in the last slot of the last window, of the first
pass's last window, of a swapped coarse window and of a window that changes
the fine code.

The code and swap ports have registers of their own (code and swap), which
take the same values on the same edges as coarse, fine and crossed and drive
nothing but their port. The internal registers carry the code's fanout into
the search logic, so it stays off the clock-to-code path.

The first synchroniser stages are read only while the controller is idle,
so their clock stops during a search. It runs in the last two slots of every
window and on the edge where busy falls. The second and third stages take
every edge, because the start and load edge detection behind them reaches the
clock gates and busy within one cycle. When busy falls, all three stages
therefore hold the same samples as a chain that never stopped. A start or
load that rises during a search is ignored, as it is with ungated
synchronisers.

The window and its timing chain
-------------------------------

The window has eight slots, counted in Gray code by slot. A new code and
swap are taken on the window's first edge. The compares that the third,
fourth and fifth edges after the change sample are voted. The first two are
combined one slot ahead into the vote for either value of the third, so the
registered vote at slot 6 is a multiplexer on the last sample. The kept code
is formed in the same slot, and the next window's first edge takes either the
trial code or the kept one.

A compare is right only if four links fit between the change and the sampling
edge, in this order:

1. clock to code, from the edge at clk to a new code at the code and swap
   ports;
2. line settling, until the muxes and the fine bank give the new delay;
3. arbiter decision, after the later of the two compared edges;
4. synchroniser, which samples early on the next clk edge.

The first link is the controller's, and the flow measures it at the slow
library as clock_to_code_ns. It is the clock tree, the port register's clock
gate, the register and the wire to the port. The SDC bounds it at 1.17 ns
with a set_max_delay to code and swap, counted from the clk pin with the
clock tree included. The other three links are the model's (Skew-trim macro
datasheet, section Timing inside the window).

In the last window the two fine results are added in carry-save form, one
level per slot, and the edge after the last decision loads the mean
(f1 + f2 + 1) >> 1 into the fine code. The carry into the mean (round_up) is
registered at each vote, so the mean register reads one registered select.

Reset and mode changes
----------------------

rst_n clears reset_sync at once and every other register through it, and
reset_sync releases the rest on the second clk edge after rst_n rises. The
reset clears busy, which opens the synchroniser clock for the release. On the
first edge after the release every register either gets no edge or takes its
reset value again, apart from the synchronisers' first stages, so the SDC
gives the release two periods.

A rise of start while idle starts a search once it has passed the
synchroniser. A rise of load while idle takes code_in into the code on the
third edge after load rises, and busy, done and saturated stay low. When both
rise together, load wins. saturated is set when a fine pass ends at fine
code 63, or at fine code 0 with coarse code 0.

Running the flow
----------------

Run the flow with ``make flow`` (or ``python3 benches/flow.py``) from the
project's root. You need OpenROAD-flow-scripts at $FLOW_HOME and the IHP
SG13G2 kit at $PDK_ROOT. flow/run_flow.sh empties build/flow, runs ORFS
through routing and finish with flow/config.mk, and then runs the project's
own steps into build/flow/bench:

1. flow/report.tcl reads the routed database with the slow and fast
   libraries, stops if check_setup finds an unclocked register or an
   unconstrained endpoint, extracts the wiring with OpenRCX, scales it by
   1.11 for the slow library and by 0.89 for the fast one, and writes the
   path reports and the antenna check.
2. flow/activity_tb.sv runs one search in Icarus on the RTL and on the final
   netlist with the kit's cell models. The script stops if the two end
   differently.
3. flow/power.tcl reads that search's VCD into OpenROAD and reports power
   at the typical library with the nominal extraction.

ORFS buffers the input ports only (BUFFER_PORTS_ARGS in flow/config.mk), so
that the code and swap registers drive their ports without a buffer.

The bench prints the figures below as ``name = value`` lines, and it fails
with no figures when a step fails or a report is missing or unreadable. Every
constraint is in flow/skew_trim_ctrl.sdc, with its reason beside it. The
clock has 20 ps of uncertainty, and every cell and net is derated by 5 %
early and late.

Results
-------

The figures come from the flow, on the routed and extracted layout, in the
run ``python3 benches/flow.py`` of 2026-12-22 on the work tree after commit
78c73b2, with the controller as described here. The run took 125 s of CPU
time (108 s user, 17 s system) and 93 s of wall time on two threads. The
routed block has 106 registers, 17 clock gates, 5 clock buffers and 107
buffers from timing repair, in 9103 um2 of cells. Bench flow in the clean-clone
CI run on commit f7015c9 gave the same figures.

=======================  ===========  ========  ===================================
Figure                   Value        Target    Library
=======================  ===========  ========  ===================================
setup_slack_slow_ns      -0.238 ns    0         slow, 1.08 V, 125 C, RC x 1.11
setup_slack_fast_ns      0.192 ns     0         fast, 1.32 V, -40 C, RC x 0.89
hold_slack_slow_ns       0.214 ns     0         slow
hold_slack_fast_ns       0.077 ns     0         fast
violations               0            0         router DRC and antenna
logic_power_mw           2.63 mW      1.5 mW    typical, one search at 1 GHz
clock_to_code_ns         1.115 ns     1.17 ns   slow
=======================  ===========  ========  ===================================

The 1.5 mW is the controller's share of the macro's power budget (Skew-trim
macro: architecture, section Signal levels and headroom), and 1.17 ns is the
bound in the SDC.

The clock to code meets its bound. Its worst path is the tree (0.40 ns), the
port register's gate, the register and the wire to the code[5] port. Setup
at the slow library and the power target are not met.

At the slow library 66 endpoints fail setup (OpenROAD on the same database
and slow extraction, outside the bench). The worst path
runs from load_sync[1] through the start and load edge detection and the
enable OR to the GATE pin of trial_gate. The register is clocked at 0.40 ns,
its output is ready at 0.73 ns, and the edge detection, two gates of enable
logic and a buffer to three gates take 0.74 ns, while the enable must be set
up by 1.23 ns. The enables of the other gates that a start or load
opens fail by 0.19 to 0.24 ns on the same logic. The other failing paths
are:

* the saturation compare and the loading of the sums in the last window,
  from the fine code, by up to 0.21 ns;
* busy and the coarse port registers, from the edge detection, by up to
  0.19 ns;
* the carry-save steps and the trailing ones of the mean, by up to 0.16 ns.

At the typical library the same layout meets setup with 0.14 ns to spare and
hold with 0.13 ns, and the clock to code is 0.70 ns (OpenROAD on the same
database and nominal extraction, outside the bench). Note that the kit's
slow library is characterised at 125 C, above the 85 C of the
specification's hottest corner, and no library at 85 C is in the kit.

The activity comes from a zero-delay simulation, so glitches are not in the
power figure. Of the 2.63 mW, the registers draw 1.36 mW (the nine ungated
registers 0.55 mW, the sample group 0.22 mW), the 17 clock gates 0.45 mW,
the five tree buffers 0.53 mW, and the rest of the logic 0.29 mW. Each
ungated register draws about 0.06 mW, most of it in its clock pin.

No timing simulation with delays back-annotated from the layout was run, and
no formal equivalence check between the RTL and the final netlist. The one
search in Icarus ends with the same code and cycle count on both.
