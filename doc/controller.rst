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
may change. Only the slot counter and busy take every edge of clk. Every
gate drives eight registers or fewer, which is the kit's fanout limit, so
the clock tree is built for the gates and the four ungated registers alone.

=================  =====================================  ==============================================
Gate               Registers                              Enabled
=================  =====================================  ==============================================
(none)             slot, busy                             every edge
sync_gate          reset_sync, start_sync, load_sync      while idle, and from the last window on
flag_gate          window flags (counting, finishing,     at a start or load, at the end of every
                   last_window and others)                window, and on the edge after the last window
control_gate       coarse_phase, fine_phase, swap,        as flag_gate
                   straight_vote, saturated, done
coarse_gate        coarse, coarse_trial                   at a start or load, and at the end of each
                                                          swapped coarse window
fine_gate          fine                                   at a start or load, at the end of the windows
                                                          that change the fine code, and for the mean
trial_gate         fine_trial, last_trial_bit             as fine_gate
first_gate         first_fine                             at the end of the first pass
sample_gate        early samples and the pre-combined     in slots 2 to 5 of every window
                   vote
vote_gate          judged votes, saturation compare,      in slot 6 of every window
                   coarse_kept
kept_gate          fine_kept                              as vote_gate
sum_gate and       partial_sum, carries, trailing_ones,   in every slot of the last window
three more         mean
=================  =====================================  ==============================================

The synchronisers are read only while the controller is idle, so their clock
stops during a search. It starts again with the last window, at least eight
edges before busy falls, so that start_sync and load_sync then hold the same
samples as a chain that never stopped. A start or load that rises during a
search is therefore ignored, as it is with ungated synchronisers.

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
library as clock_to_code_ns. The SDC bounds it at 1.17 ns with a
set_max_delay to code and swap, counted from the clk pin with the clock tree
included, because the logic bench models the search with that figure. The
other three links are the model's (Skew-trim macro datasheet, section Timing
inside the window).

In the last window the two fine results are added in carry-save form, one
level per slot, and the edge after the last decision loads the mean
(f1 + f2 + 1) >> 1 into the fine code.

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

The bench prints the figures below as ``name = value`` lines, and it fails
with no figures when a step fails or a report is missing or unreadable. Every
constraint is in flow/skew_trim_ctrl.sdc, with its reason beside it. The
clock has 20 ps of uncertainty, and every cell and net is derated by 5 %
early and late.

Results
-------

The figures come from the flow, on the routed and extracted layout, in the
run ``python3 benches/flow.py`` of 2026-12-22 on the work tree after commit
ef4c62b. The run took 106 s of CPU time (93 s user, 13 s system) and 81 s of
wall time on two threads. ``signoff sim signoff/skew_trim.toml flow --corner
tt`` ran the bench again on the same tree and read the same figures. The
routed block has 92 registers, 14 clock gates,
5 clock buffers and 123 buffers from timing repair, in 8597 um2 of cells.

=======================  ===========  ========  ===================================
Figure                   Value        Target    Library
=======================  ===========  ========  ===================================
setup_slack_slow_ns      -0.490 ns    0         slow, 1.08 V, 125 C, RC x 1.11
setup_slack_fast_ns      0.192 ns     0         fast, 1.32 V, -40 C, RC x 0.89
hold_slack_slow_ns       0.221 ns     0         slow
hold_slack_fast_ns       0.084 ns     0         fast
violations               0            0         router DRC and antenna
logic_power_mw           2.00 mW      1.5 mW    typical, one search at 1 GHz
clock_to_code_ns         1.419 ns     1.17 ns   slow
=======================  ===========  ========  ===================================

The 1.5 mW is the controller's share of the macro's power budget (Skew-trim
macro: architecture, section Signal levels and headroom), and 1.17 ns is the
bound in the SDC.

Setup at the slow library, the clock-to-code bound and the power target are
not met. The worst path runs from load_sync[2], clocked through sync_gate,
through the start and load edge detection to the enable pin of trial_gate.
Its register is clocked at 0.68 ns, the tree's 0.38 ns plus sync_gate's
0.30 ns, and its output is ready at 1.05 ns, while the enable must be set up
by 1.21 ns. The edge detection and the enable logic, three gates and a
buffer, take 0.65 ns. Every enable that depends on a gated register (the
synchronisers or a flag such as counting) misses in the same way, by up to
0.31 ns for the flags, because the library's clock-to-output delay of 0.37
to 0.46 ns and the gate's delay leave about 0.15 ns for the enable's logic.
The same holds from counting into slot. Between the gated groups, the setup
time of 0.17 to 0.19 ns leaves about 0.35 ns for logic, and the paths from
the vote and the fine code into the mean, the first pass result, the sums
and the saturation compare miss by up to 0.28 ns. The clock to code is the
tree, fine_gate, the register and two buffers to the port.

At the typical library the same layout meets setup with 0.06 ns to spare,
and the clock to code is 0.88 ns (OpenROAD on the same database and nominal
extraction, outside the bench). Note that the kit's slow library is
characterised at 125 C, above the 85 C of the specification's hottest
corner, and no library at 85 C is in the kit.

The activity comes from a zero-delay simulation, so glitches are not in the
power figure. Of the 2.00 mW, the registers draw 0.96 mW (the three slot
registers and busy 0.28 mW, the sample group 0.22 mW), the 14 clock gates
0.36 mW, the five tree buffers 0.42 mW, and the rest of the logic 0.25 mW.

No timing simulation with delays back-annotated from the layout was run, and
no formal equivalence check between the RTL and the final netlist. The one
search in Icarus ends with the same code and cycle count on both.
