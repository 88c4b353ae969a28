Skew-trim macro datasheet
=========================

The macro delays one channel's 1 GHz CML sample clock by a programmable amount
and returns it as a CMOS edge (clk_out) for that channel's sampling switch.
You set the delay with a 9-bit code. code[8:6] picks one of eight taps of a
line of seven CML delay cells through a three-level tree of 2:1 CML muxes, and
code[5:0] switches a binary bank of 63 cap_cmim units of 1.4 x 1.4 um on each
output of a fine CML buffer. The search controller, skew_trim_ctrl, compares
clk_out with a reference edge from the other channel in a NAND-latch arbiter
and finds the code that lines the two up. In production you run the search
once, store the code, and load it at every power-up.

The macro runs from one supply of 1.08 to 1.32 V at 0 to 85 C and draws a
50 uA reference current. A replica bias sets every CML tail so that each
stage passes on a swing of iref x 6 kohm of rppd per side: 0.3 V at typical
resistors, and 0.27 to 0.33 V over the resistor corners with a fixed iref.

Ports
-----

Analog macro (``skew_trim``):

=============== ========= ====================================================
Port            Direction Description
=============== ========= ====================================================
clk_in_p/n      in        sample clock, CML, 0.3 V per side below vdd
ref_in_p/n      in        reference edge from the other channel, CML
iref            in        50 uA reference current, sunk by the macro
clk_out         out       trimmed sample clock, CMOS
ref_clk         out       reference edge after its own out_stage, CMOS
ctrl_clk        out       controller clock, ref_clk inverted and then delayed
                          by two more kit inverters
early           out       arbiter decision, high when clk_out rose first
code8 .. code0  in        delay code, CMOS, from the controller
swap            in        crosses the arbiter's inputs, CMOS
vdd, vss        supply    1.08 to 1.32 V
=============== ========= ====================================================

Every figure in this datasheet holds with no load on clk_out beyond the
macro's own. The arbiter compares clk_out with ref_clk at their own nodes, and
inside the macro both carry the same arbiter input and kit inverter. A load
that you add at the ADC slows clk_out against ref_clk at the arbiter and moves
the residual, so any load on clk_out must be matched on ref_clk.

Controller (``skew_trim_ctrl``), clocked by ctrl_clk:

=============== ========= ====================================================
Port            Direction Description
=============== ========= ====================================================
clk             in        ctrl_clk
rst_n           in        reset, active low, asserted at once and released
                          through a two-flop synchroniser
start           in        a rising edge starts a search, synchronised inside
load            in        a rising edge loads code_in, synchronised inside
code_in[8:0]    in        stored code, taken once after load rises
early           in        arbiter decision, synchronised inside
code[8:0]       out       delay code
swap            out       arbiter crossbar control
busy            out       high during a search
done            out       high from the end of a search until the next start
                          or load
saturated       out       the search ended at an end of the range
=============== ========= ====================================================

Production trim
---------------

Keep clk_in and ref_in running throughout, because ctrl_clk is made from the
reference edge. Start a search only once the bias has settled after power-up,
because coarse decisions taken earlier see a line that is still slowing down.
The start-up figure under Characteristics holds for a supply and iref ramped
over 1 us each. With the clocks started at the operating point, the delay
still rises by about 1.3 ps at ss_hot over the first 60 ns (a whole-macro run
held at code (1, 21), described in the design notes, section Delays read
before they settled). To trim a channel:

1. Hold rst_n low for at least two ctrl_clk cycles, then release it.
2. Wait two ctrl_clk cycles for the reset synchroniser, then raise start and
   hold it high for at least four cycles. start can stay high until done.
3. Wait for done. The controller raises it on the 148th ctrl_clk edge
   after start rises.
4. Read code[8:0] and saturated. Reject the channel if saturated is set,
   because the reference edge then lies outside the range of the line.
5. Store the code.

If start is already high when rst_n is released, the search still starts,
but only once the reset synchroniser has released, so done rises 150 cycles
after the release. A tester that does not watch done can wait 160 cycles, the
specification's limit for a search.

=========================================  ======  ==================================
Step                                       Cycles  Source
=========================================  ======  ==================================
rst_n low                                  2       procedure
release to start (reset synchroniser)      2       logic bench (case reset_start_high)
start to done                              148     search bench and logic bench
total test time per channel                152     sum of the above, 152 ns at 1 GHz
=========================================  ======  ==================================

The search bench counted 149 cycles from start to done at every corner, and
150 at ff_cold with the reference early (clean-clone CI run on commit f49fa8d, 2026-12-23). It rounds the time
from start's rise to done's rise up to whole nanoseconds, and that time
includes the part of a cycle between start's rise and the next ctrl_clk edge
and the controller's 1.115 ns from its clock to done. The logic bench gave a
worst_cycles of 150, which is the reset case above, and 148 for every other
search (same CI run).

To load a stored code at power-up, release rst_n as above, drive code_in with
the code, then raise load and hold it high for at least four ctrl_clk cycles.
code_in must be stable from the cycle before load rises until load falls.
The controller takes code_in on its third edge after load rises, and busy,
done and saturated stay low. The delay that the code gives settles with the
bias, so sample with the channel only once the bias has settled.

A stored code holds the skew only at the supply and temperature of the trim,
unless the reference path tracks the macro's delay. The macro's delay moves
with supply and temperature and the code does not follow it, so against a
reference that arrives at a fixed time the skew moves too. The delay at code
(0, 0) under Characteristics shows how far that delay moves.

The search
----------

The search runs the three coarse bits first with the fine code at 0. Each
coarse trial is judged twice, with the arbiter inputs straight and then
swapped, and a bit is kept only when both votes call the main edge early. Two
fine passes follow with the coarse code kept, the first straight and the
second swapped, and the final fine code is (f1 + f2 + 1) >> 1. This cancels
the arbiter's own offset as long as twice the offset is at most 63 mean fine
steps less the largest coarse step.

============================================  =======  ======
Phase                                         Windows  Cycles
============================================  =======  ======
start synchroniser                                     2
coarse pass, each trial straight and swapped  6        48
fine pass 1, swap low                         6        48
fine pass 2, swap high                        6        48
mean and done                                          2
total                                         18       148
============================================  =======  ======

Every window lasts eight ctrl_clk cycles. The code or swap changes on the
window's first edge, and the vote takes the majority of the compares that the
third, fourth and fifth edges after the change sample. If a decision settles
after its sampling edge, the synchroniser takes the previous compare, and the
vote then uses compares one cycle earlier, which still lie clear of the
change. While busy is high, clk_out can carry one shortened pulse after a
code change, so you must not use the channel's samples during a search.

Reference arrival
-----------------

The search aligns the rising edges of clk_out and ref_clk where they enter
the arbiter, and every residual in this datasheet is the skew there. The two
output stages are identical and equally loaded, but they see different input
edges, so their delays do not cancel.

The reference edge must reach ref_in 255 ps after clk_in's edge (crossing to
crossing), and the search is specified for 30 ps either side of that. The
window of arrivals that the line can align at each corner is given under
Characteristics. The window common to every corner is 184 to 290 ps. With
the two crossings of the ranges that are run on the whole path, ss devices
with bcs passives and ff devices with bcs passives, both at 1.08 V and 85 C,
it is 188 to 290 ps, which holds the specified 225 to 285 ps (delay bench in
the clean-clone CI run on commit f49fa8d).

Timing inside the window
------------------------

A voted compare is right only if the code has reached the line, the line has
settled, the arbiter has decided and the synchroniser has sampled the
decision, all inside the window. The first link is the controller's own:

    Controller clock to code: 1.115 ns at the kit's slow library (1.08 V,
    125 C), from the routed and extracted controller (bench flow in the
    clean-clone CI runs on commits f7015c9 and f49fa8d), and 0.70 ns at the typical
    library, read from the same flow database outside the bench. The SDC
    bounds it at 1.17 ns.

The logic bench and the search bench both take the slow figure at every
corner. The other
links come from the model's parameter sets, which the model bench fitted on
the whole macro with the extracted fine buffer and the other blocks as
schematics, every code read settled and every edge read at a 2 ps step
(``signoff sim`` of bench model at each corner on 2026-12-23, benches of
commit 976da07, circuit of commit 65c92d5):

================================================  =======  =======  =======  =======  ===============
Link (model fit)                                  tt       ss_cold  ss_hot   ff_cold  Parameter
================================================  =======  =======  =======  =======  ===============
line settling time constant after a code change   448 ps   303 ps   318 ps   697 ps   SETTLE_TAU_PS
ctrl_clk rise after ref_clk rise                  664 ps   710 ps   710 ps   642 ps   CTRL_CLK_PS
early settled after the later edge, 1 ps skew     252 ps   418 ps   419 ps   166 ps   DECISION_PS
================================================  =======  =======  =======  =======  ===============

With 1.115 ns from the clock to the code, none of the logic bench's 368 case
runs leaves more than 1 ps; the worst leaves 0.994 ps at ss_cold and ss_hot
(``signoff sim`` of bench logic on the parameter sets of commit 82452a9).

A coarse change moves the whole path most of the way within a few
nanoseconds, but it is still 0.2 to 0.6 ps short of its final delay 4 ns
after the change and about 0.05 ps short after 25 ns at ss_hot, while the mux
tails' bias settles (design notes, section Delays read before they settled).
After a fine change that opens units, the first edge can come up to 0.45 ps
late at ss_cold, and the next edge has settled (fine_steps bench, extracted).

In the arbiter bench the slowest decision, a compare of 0.2 ps, settles 477
and 484 ps after the later edge at ss_cold and ss_hot (schematic, design
notes, section Arbiter decisions before the sampling edge). The synchroniser
samples about 730 ps after the compared edges at ss_cold. The bench reads
early from 100 ps before ctrl_clk rises and read no compare wrong at any
corner in the clean-clone CI run on commit f49fa8d.

Bad inputs and mode changes
---------------------------

The logic bench runs each of these cases with every parameter set, and every
case ends as stated (logic bench in the clean-clone CI run on commit f49fa8d).

=============================================  ===============================================
Input                                          Result
=============================================  ===============================================
start or load raised during a search           ignored, the search ends as usual and does not
                                               restart
rst_n low during a search                      every register clears, code is (0, 0), done,
                                               busy, swap and saturated are low, and the
                                               controller idles
start held high through the release of rst_n   seen as a new rise, and a search starts two
                                               cycles after the release
reference earlier than code (0, 0) can reach   code (0, 0) with saturated set
reference later than code (7, 63) can reach    code (7, 63) with saturated set
no compare at the arbiter while ctrl_clk runs  early keeps its last level, every pass ends at
                                               a range end, and done rises with saturated set
=============================================  ===============================================

saturated is set when a fine pass ends at fine code 63, or at fine code 0
with coarse code 0. A pass that ends at fine code 0 above coarse code 0 is a
normal result just above a tap, and it does not set saturated.

Note that a reference missing at ref_in also stops ctrl_clk, because the
controller's clock is made from ref_clk. The controller then holds its state
and done never rises, so a tester must time out. The model keeps ctrl_clk
running in that case, so the logic bench does not cover it.

Characteristics
---------------

The figures in this table come from ``signoff run`` on both configurations in
the clean-clone CI run on commit f49fa8d (2026-12-23). In every bench the fine buffer is its C-only
extraction from the drawn layout, and every other block is a schematic with
junction areas and estimated wire loads. The search bench runs the
controller's RTL in Icarus inside ngspice, with its code and swap 1.115 ns
after each clock edge.

=============================================  =========  =========  =========  =========  ==========
Characteristic                                 tt         ss_cold    ss_hot     ff_cold    Bench
=============================================  =========  =========  =========  =========  ==========
delay clk_in to clk_out at code (0, 0)         265.4 ps   328.8 ps   337.1 ps   215.1 ps   delay
delay ref_in to ref_clk                        107.8 ps   152.3 ps   153.5 ps   79.9 ps    delay
largest coarse step                            19.9 ps    21.0 ps    21.5 ps    19.2 ps    delay
smallest fine step                             0.514 ps   0.687 ps   0.682 ps   0.361 ps   delay
largest fine step                              0.624 ps   0.848 ps   0.855 ps   0.450 ps   delay
fine range                                     35.5 ps    47.9 ps    47.8 ps    24.9 ps    delay
fine range over largest coarse step            1.777      2.280      2.225      1.295      delay
total range                                    171.9 ps   189.5 ps   193.1 ps   154.7 ps   delay
ref_in arrival that can be aligned (ps)        158 to     177 to     184 to     135 to     delay
                                               330        366        377        290
smallest tail Vds less Vdsat                   209 mV     62.1 mV    54.5 mV    345 mV     delay
residual, reference 30 ps early                0.095 ps   0.435 ps   0.553 ps   0.373 ps   search
residual, reference 30 ps late                 0.201 ps   0.795 ps   0.440 ps   0.402 ps   search
search length, early and late (cycles)         149, 149   149, 149   149, 149   150, 149   search
power during the search                        15.84 mW   13.3 mW    13.6 mW    18.5 mW    search
jitter at code (7, 63), estimate from .noise   292 fs     284 fs     364 fs     252 fs     jitter
arbiter compares read wrong                    0          0          0          0          arbiter
arbiter offset                                 0 ps       0 ps       0 ps       0 ps       arbiter
replica-bias phase margin                      82.2 deg   80.7 deg   83.8 deg   81.8 deg   bias_loop
bias settling after the later 1 us ramp        0 ns       0 ns       0 ns       0 ns       startup
drawn fine_delay alone, largest fine step      0.648 ps   0.869 ps   0.870 ps   0.449 ps   fine_steps
=============================================  =========  =========  =========  =========  ==========

Each residual is one placement of the reference within a fine step, and
another placement leaves another residual. The search keeps the largest code
that the arbiter calls early, and the arbiter does not balance where the two
edges cross vdd/2, because out_stage passes the fine buffer's slower edge on
to clk_out while ref_clk has a faster one. The swap cancels the arbiter's own
offset, not this one. So at an unfavourable placement the residual can
approach one fine step.

The fine steps, the fine range and the reference path's delay are read once
the bias has settled. The taps, and with them the delay at code (0, 0) and the
coarse steps, are read 4 ns after each code change from the operating point
on, so a tap can read up to about 0.6 ps short of its settled delay at ss_hot,
and tap 0 about 1 ps (design notes, section Delays read before they settled).
The delay bench integrates at a 5 ps step (gear), which cancels in the steps,
ranges and aligned window, but reads each absolute delay in this table about
0.15 to 0.5 ps long (design notes, section Model fitted on delays that moved
with the step).

The arbiter offset is below the bench's resolution of 1/64 ps at every
corner. The power excludes the controller, which runs in Icarus through d_cosim
in the search bench, and the specification states power at typical only.

The same run gives these rows off the four corners:

==============================================================  ==================  ==========
Characteristic                                                  Figure              Bench
==============================================================  ==================  ==========
fine range over largest coarse step, ff devices, 1.08 V, 85 C   1.428               delay
ss devices with bcs passives, 1.08 V, 85 C: fine steps          0.546 to 0.707 ps   delay
same: fine range over largest coarse step, total range          1.817, 176.9 ps     delay
same: delay at code (0, 0), ref_in to ref_clk                   340.2, 152.1 ps     delay
same: ref_in arrival that can be aligned                        188 to 365 ps       delay
same: smallest tail Vds less Vdsat                              51.9 mV             delay
same: residual, reference 30 ps early and late                  0.380, 0.471 ps     search
same: search length, early and late (cycles)                    149, 149            search
16 mismatch samples at ss_cold, fine steps                      0.661 to 0.930 ps   delay
16 mismatch samples at ss_cold, fine range over coarse step     1.773 to 2.206      delay
fine step 3 to 4 at ss_hot, on the sweep and from held codes    0.855 and 0.835 ps  delay
==============================================================  ==================  ==========

.. image:: delay.png
   :alt: Delay added by the fine sweep and by the coarse taps at every corner

.. image:: fine_steps.png
   :alt: Fine step against fine code at every corner

Both plots are drawn from the delay bench's whole-path logs.
Both come from the clean-clone CI run on commit f49fa8d. ``scripts/plot_delay.py`` draws the fine sweep and
the coarse taps, and ``scripts/plot_fine_steps.py`` draws each fine step
against its code with the specification's limits. Each footnote names the
run.

Rows not met
------------

These rows are measured and missed. Each is still run and printed by
signoff, and the macro is not signed off while any of them stands.

======================================  ===================  ================================  ===================================
Row                                     Limit                Figure                            Source
======================================  ===================  ================================  ===================================
jitter at code (7, 63)                  at most 150 fs       292 fs at tt, 364 fs at ss_hot    jitter bench, CI run f49fa8d
fine range over largest coarse step     at least 1.3         1.295 at ff_cold                  delay bench, CI run f49fa8d
controller setup slack, slow library    at least 0 ns        -0.238 ns                         bench flow, CI run f49fa8d
total power, macro and controller       at most 16 mW        15.84 + 2.63 = 18.47 mW at tt     search and flow benches, CI run f49fa8d
stretch, largest fine step              at most 0.5 ps       missed at every corner but        delay bench, CI run f49fa8d
                                                             ff_cold
stretch, jitter                         at most 100 fs       missed at every corner            jitter bench, CI run f49fa8d
======================================  ===================  ================================  ===================================

The jitter row stays open after three recorded attempts, because closing it
needs about twice the line's current and three to four times the output
converter's, beyond the 16 mW limit. The fine range misses 1.3 coarse steps
at ff_cold by 0.4 % while the largest fine step is 0.855 ps at ss_hot,
because out_stage's delay grows as its input edge slows and so widens the
fine range's spread over the corners. A bank with 0.5 to 16 % more switched
capacitance would meet both rows if both scale with it. That is an estimate
from the figures above, and no such bank is drawn (design notes, section
Drawn bank sized between two rows).

The controller meets setup at the fast library (0.192 ns), hold at both
(0.214 and 0.077 ns) and has no routing or antenna violation, but it misses
setup at the slow library, which is characterised at 125 C, and it draws
2.63 mW at typical against the plan's 1.5 mW. The design notes give the
attempts (section Controller short of 1 GHz at the slow library), and
the controller's own page gives its paths (Search controller, section
Results).

Jitter estimate
---------------

The jitter is an estimate from .noise. ngspice has no periodic noise
analysis, so the jitter bench holds clk_out at vdd/2 with a DC offset on
clk_in, integrates each gain stage's own device noise at its own node to
10 GHz, and divides it by that node's slope on the edge at code (7, 63). The
stages add as a root sum of squares.

At tt (jitter bench in the clean-clone CI run on commit f49fa8d, fine buffer extracted, other blocks
schematic):

===========================  ===========  =============  ===========
Stage                        Noise (uV)   Slope (mV/ps)  Jitter (fs)
===========================  ===========  =============  ===========
input_buffer                 405.2        11.573         35.0
delay_cell 1                 391.6        9.902          39.5
delay_cell 2                 392.1        8.359          46.9
delay_cell 3                 392.1        7.575          51.8
delay_cell 4                 392.1        7.118          55.1
delay_cell 5                 392.1        6.832          57.4
delay_cell 6                 391.3        6.652          58.8
delay_cell 7                 404.8        6.827          59.3
mux2 level 1                 401.8        6.747          59.6
mux2 level 2                 401.3        6.675          60.1
mux2 level 3                 395.2        6.479          61.0
fine_delay                   212.2        2.618          81.1
out_stage pair and mirror    1027.0       5.097          201.5
out_stage inverter 1         1101.7       14.583         75.5
out_stage inverter 2         797.5        32.949         24.2
line, eleven stages                                      178.5
out_stage, three stages                                  216.5
total                                                    292.1
===========================  ===========  =============  ===========

The line's stages all carry about the same noise, and their jitter grows
along the line because the edge slows from 11.6 to 6.5 mV/ps. At ss_hot the
same run gave 364 fs in all, with 210 fs from the line, 112 fs from the
fine buffer and 250 fs from out_stage's converter pair. The plot shows every
stage at every corner.

.. image:: jitter.png
   :alt: Jitter by stage at code (7, 63), estimate from .noise

``scripts/plot_jitter.py`` draws this plot from the jitter bench's logs and
names the run in its footnote.

Real-number model
-----------------

``model/skew_trim_model.sv`` (module skew_trim_model) stands in for the
analog macro around the controller in a SystemVerilog testbench. It gives the
settled delay of every code, the line's settling after a code change, the
reference path, the arbiter with its crossbar and offset, and ctrl_clk. It
drives the controller's clk and early and takes its code and swap.

Each corner has a parameter set, ``model/params/CORNER.svh`` for tt, ss_cold,
ss_hot and ff_cold. Give the set's path at compile time
(``-DPARAMS=\"model/params/tt.svh\"``), include it inside your testbench
module with ```include `PARAMS``, and pass each localparam to the model by
name. ``make model-params`` writes the four sets from the model bench's logs
of the last signoff run. The model differs from the whole macro by at most
0.10, 0.20, 0.12 and 0.06 ps at tt, ss_cold, ss_hot and ff_cold, at five
codes that no fit uses, among them (3, 63) and (4, 0) on either side of a
coarse boundary, every delay read once it has settled and at a step where it
no longer moves: halving the step moves code (7, 10) by at most 0.034 ps
(``signoff sim`` of bench model at each corner on 2026-12-23, benches of
commit 976da07, circuit of commit 65c92d5, extracted fine buffer). The sets in
model/params come from those runs.

The model's equations and its bench inputs (reference arrival, added offset,
late decisions, missing reference) are given in the document Real-number
model, sections Delay against code and Reference, arbiter and controller
clock. The same
document, section Controller bench, describes the logic bench that runs the
controller around the model.
