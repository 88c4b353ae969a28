Real-number model
=================

The model (``model/skew_trim_model.sv``, module ``skew_trim_model``) stands in
for the analog macro around the controller. It gives the delay of clk_in to
clk_out against the 9-bit code, the reference path to ref_clk, the arbiter with
its crossbar, and ctrl_clk. It drives the controller's ``clk`` and ``early``
and takes its ``code`` and ``swap``. Every time is a real number in ps, and
every parameter is a real whose name ends with its unit.

Delay against code
------------------

At a settled code (c, f), with c = code[8:6] and f = code[5:0], the main path
takes

.. math::

   d(c, f) = \mathrm{INSERTION\_PS} + \sum_{k=1}^{c} \mathrm{TAP}k\mathrm{\_PS} + t_f(f)

   t_f(f) = R_\mathrm{LOAD} \, C_\mathrm{UNIT} \, f \left(\mathrm{FINE\_A} + \mathrm{FINE\_B} \, \frac{f}{63}\right)

where R_LOAD_OHM times C_UNIT_FF is taken in ps (ohm times fF is 0.001 ps).
The fine law must rise with every unit, so FINE_A and FINE_A + 2 FINE_B must
both be positive.

After a new code reaches the line, the delay moves from the value it had at
that moment (d0, at time t0) towards the settled value d1:

.. math::

   d(t) = d_1 + (d_0 - d_1) \, e^{-(t - t_0) / \mathrm{SETTLE\_TAU\_PS}}

clk_in rises at every multiple of 1000 ps, and each edge takes the delay that
the line has at the moment the edge enters clk_in. Note that this is the
pessimistic end, because the edge reaches the muxes and the fine buffer a few
hundred ps later. A fit of SETTLE_TAU_PS must use the same reference. A code
with unknown bits leaves the line as it was.

The model bench fits SETTLE_TAU_PS from the first two successive edges after
its largest coarse change that lie on the same side of that code's settled
delay. The macro's delay can overshoot after a coarse change: at tt the change
from tap 3 to tap 4 reads 7.5 ps short 0.5 ns after it and 2.9 ps long a
cycle later, and the fit then reads the approach from the overshoot on, which
one exponential from the old delay does not follow either. After a coarse change the
macro's delay also has a slower part, as the mux tails' bias settles (about
0.5 ps left 4 ns after the change and 0.05 ps after 25 ns at ss_hot), which one
exponential does not follow, and after power-up the replica loop takes about
60 ns to recover from the start of the clocks. The model leaves both out.

Reference, arbiter and controller clock
---------------------------------------

The reference edge enters ref_in ``arrival_ps`` after clk_in's edge and
reaches the arbiter REFERENCE_PS later. ctrl_clk rises CTRL_CLK_PS after that
edge and stays high for 500 ps.

The crossbar puts the main edge on the arbiter's input a while swap is low, and
the reference edge while swap is high. With s = a + OFFSET_PS - b, early is
set to 1 when s is negative. The output settles, after the later of the two
edges, in

.. math::

   t_d = \mathrm{DECISION\_PS} - \mathrm{DECISION\_TAU\_PS} \ln\left(\frac{|s|}{1\ \mathrm{ps}}\right)

with these limits:

* abs(s) is never taken below 0.001 ps (SKEW_FLOOR_PS). Below that floor the
  outcome is drawn from a generator seeded with SEED (default 1), so a run
  always repeats.
* t_d is held between 0 and 900 ps (DECISION_LIMIT_PS), so every compare
  settles before the next one starts.
* A compare never overwrites a later one.

Between decisions, early holds its level, as the hold latch does.

Parameters
----------

These parameters come from the model bench at each corner, which reads the
whole macro with every code held until it has settled: the taps at fine code
32, the fine law at tap 7, and the reference path and ctrl_clk once the replica
loop has recovered. They are absolute delays, so every edge that the bench
reads is integrated at a 2 ps step (trapezoidal), at which halving the step
moves code (7, 10) by at most 0.034 ps; between those edges the step may reach
10 ps (design notes, Model fitted on delays that moved with the step). Each has a default
of 0, and the model stops at time 0 with a message when a set leaves one out
or gives a value that makes no sense (a delay that is not positive, or a fine
law that does not rise).

===================  ==========================================================
Parameter            Meaning
===================  ==========================================================
INSERTION_PS         clk_in to clk_out at code (0, 0)
TAP1_PS .. TAP7_PS   delay added by delay cell k, so tap c adds TAP1 to TAPc
R_LOAD_OHM           load resistance of the fine buffer
C_UNIT_FF            capacitance of one bank unit
FINE_A, FINE_B       shape of the fine law, no unit
REFERENCE_PS         ref_in to ref_clk at the arbiter
OFFSET_PS            arbiter offset, added to input a
DECISION_PS          settling of early after the later edge at 1 ps of skew
DECISION_TAU_PS      settling added for each factor of e by which the skew falls
CTRL_CLK_PS          ctrl_clk's rising edge after ref_clk's rising edge
SETTLE_TAU_PS        time constant of the line after a code change
===================  ==========================================================

SKEW_FLOOR_PS, DECISION_LIMIT_PS and SEED have the values above in every set.

The model also has bench inputs that the macro does not have:

====================  =====================================================
Input                 Use
====================  =====================================================
arrival_ps            reference arrival at ref_in after clk_in's edge
added_offset_ps       added to OFFSET_PS, to sweep the arbiter offset
slow_decision_ps      added to t_d of every compare with abs(s) of 1 ps or less
reference_missing     no reference edge at the arbiter, so early keeps its level
====================  =====================================================

With reference_missing set, ctrl_clk keeps running. In the macro, a reference
missing at ref_in also stops ctrl_clk, and the controller then holds its state.
The model does not cover that case.

The model also gives functions that a testbench can call through the instance:
``settled_ps(code)``, ``largest_tap_ps()``, ``largest_tap()``,
``mean_fine_step_ps()`` and ``offset_tolerance_ps()``. The last one is the
offset that the search tolerates, (63 s - t_c) / 2, with s the mean fine step
and t_c the largest coarse step.

Parameter sets
--------------

Each corner's set is a file ``model/params/CORNER.svh`` (tt, ss_cold, ss_hot,
ff_cold) of one ``localparam real NAME = VALUE;`` line per parameter. The first
line names the script and the run that made it, and the second line states the
format. A testbench includes the file inside its module, with the path given
at compile time (``-DPARAMS=\"FILE\"``), and passes each localparam to the
model by name:

.. code-block:: systemverilog

   `include `PARAMS

``make model-params`` writes the four files with ``scripts/model_params.py``
from the model bench's logs (build/signoff/skew_trim/spec/model/CORNER/command.log,
lines of the form ``model parameter NAME = VALUE``). It writes nothing when a
corner's log is missing, or when a parameter is missing, given twice or not a
number. A script that writes its own set can import ``write_params(values)``
from it, which returns the file's text.

The sets now in ``model/params`` were made by the same script from the model
bench's runs at each corner (``signoff sim signoff/skew_trim.toml model`` on
2026-12-23 at commit 6235549, extracted fine buffer), as the first line of each
file says.

Delay table
-----------

``model/delay_table_tb.sv`` prints the settled delay of each code that you give
it. To print the delays of codes (3, 63) and (4, 0) at tt:

.. code-block:: sh

   mkdir -p build
   iverilog -g2012 -DPARAMS=\"model/params/tt.svh\" -o build/delay_table.vvp \
       model/delay_table_tb.sv model/skew_trim_model.sv
   vvp -n build/delay_table.vvp +codes=3/63,4/0

Each code gives one line, such as ``model (3, 63) = 465.234 ps``. A code out of
range or a malformed list stops the run with a non-zero exit.

Controller bench
----------------

The logic bench (``benches/logic.py``) runs rtl/skew_trim_ctrl.sv around the
model in Icarus, once with each corner's set, with the cases of
``tests/cases/logic.txt``. The header of that file explains its fields. The
controller's code and swap reach the model 1170 ps after each ctrl_clk edge,
the first-cut controller's slowest clock-to-code delay. Run it with

.. code-block:: sh

   signoff sim signoff/skew_trim.toml logic

or with ``python3 benches/logic.py``, which works in build/logic. Every
source in rtl/ is compiled, and the kit's standard-cell Verilog is added as a
library when the controller places a kit cell.

The bench prints one line per case as it ends, then these figures:

===================  ======================================================
Figure               Meaning
===================  ======================================================
worst_residual_ps    largest abs(main - reference) at the arbiter after done,
                     at settled delays, over cases that expect a trim
worst_cycles         longest search from the start edge to done, with a
                     search that never ends counted as 400 cycles
unknown_outputs      output bits seen as x or z after the power-up reset,
                     summed over the four sets
misses               cases that miss their expected result, each then listed
===================  ======================================================

A case misses when its residual exceeds 1 ps, when it takes more than 160
cycles, when an output is unknown, or when a stated flag or code differs. A
miss is listed and does not stop the bench. A compile error, a crash or a line
that the bench cannot read makes it exit non-zero.
