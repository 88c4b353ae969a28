Skew-trim macro datasheet
=========================

The macro delays a 1 GHz CML sample clock by a programmable amount and returns
it as a CMOS edge for the ADC's sampling switch. The delay is set by a 9-bit
code: code[8:6] picks one of eight taps of a coarse line of CML buffers, and
code[5:0] sets a binary bank of switched MIM capacitors on a fine CML buffer.
An on-chip search sets the code so that the delayed edge lines up with a
reference edge from the other channel of the ADC.

Every figure here comes from schematic simulation in ngspice with the kit's
corner models, estimated wire loads and junction areas, in the benches of
``signoff/skew_trim.toml``. The fine buffer is not drawn yet, so no figure is
from an extracted layout.

Ports
-----

Analog macro (``skew_trim``):

=============== ========= ====================================================
Port            Direction Description
=============== ========= ====================================================
clk_in_p/n      in        sample clock, CML, swing 0.3 V per side below vdd
ref_in_p/n      in        reference edge from the other channel, CML
iref            in        50 uA reference current, sunk by the macro
clk_out         out       trimmed sample clock, CMOS
ref_clk         out       reference edge after its own out_stage, CMOS
ctrl_clk        out       controller clock, the inverse of ref_clk
early           out       arbiter decision, high when clk_out rose first
code[8:0]       in        delay code, CMOS, from the controller
swap            in        crosses the arbiter's inputs, CMOS
vdd, vss        supply    1.08 to 1.32 V
=============== ========= ====================================================

Controller (``skew_trim_ctrl``), clocked by ctrl_clk:

=============== ========= ====================================================
Port            Direction Description
=============== ========= ====================================================
clk             in        ctrl_clk
rst_n           in        asynchronous reset, active low
start           in        a rising edge starts a search; synchronised inside
load            in        a rising edge loads code_in; synchronised inside
code_in[8:0]    in        production code, taken once after load rises
early           in        arbiter decision; synchronised inside
code[8:0]       out       delay code
swap            out       arbiter crossbar control
busy            out       high during a search
done            out       high from the end of a search to the next start
saturated       out       a fine pass ended at code 0 or 63
=============== ========= ====================================================

Operation
---------

The coarse line has seven delay cells after the input buffer. Every path
from the input to the fine buffer crosses three muxes, and only the three on
the selected path conduct, so the supply current does not depend on the code.
The fine buffer's bank holds 63 units of 1.15 x 1.15 um cap_cmim on each
output, each behind an NMOS switch to vss.

The search aligns the rising edges of clk_out and ref_clk where they enter
the arbiter. The two output stages are identical and carry identical loads,
but they are driven by different edges (the fine buffer's edge on the main
path, the reference input's own edge on the other), so their delays do not
cancel. Their difference is part of the insertion delay that sets the window
of reference arrivals, and every residual in this datasheet is the skew
between clk_out and ref_clk at the arbiter after trim.

The reference edge must reach ref_in 255 ps after clk_in's edge
(crossing to crossing), within the 30 ps either way that the search is
specified for. The window of arrivals that each corner can align is listed
under Characteristics.

Trim procedure
--------------

To trim the channel in production:

1. Hold rst_n low for at least two ctrl_clk cycles with clk_in and ref_in
   running, then release it.
2. Raise start for at least three ctrl_clk cycles.
3. Wait for done. A search takes 131 ctrl_clk cycles from the first clock
   edge after start rises, so 135 cycles (135 ns at 1 GHz) is a safe wait.
4. Read code[8:0] and saturated. A set saturated flag means that the
   reference lies at an end of the range, and the code should be rejected.
5. Store the code.

At power-up, drive code_in with the stored code, then raise load and hold it
high for at least four ctrl_clk cycles. code_in must not change from the
cycle before load rises until load falls. While busy is high, clk_out can
carry one shortened pulse after each code change, so the ADC's output is not
used during a search.

The search runs the coarse bits with the fine code at 0, judging each trial
twice (arbiter inputs straight, then swapped) and keeping a bit only when both
compares call the main edge early. Two fine passes follow with the coarse code
kept, the first straight and the second swapped, and the final fine code is
the rounded mean of the two, which cancels the arbiter's own offset. Each
compare window discards the first arbiter decision after a code change and
takes the majority of the next three.

Characteristics
---------------

.. image:: delay.png
   :alt: Fine sweep and coarse taps at every corner (schematic)

All figures come from the clean-clone run of ``.ci/run`` on commit d384bd2 (schematic), the run that the README's results table names.

============================================ ========== ========== ========== ==========
Characteristic                               tt         ss_cold    ss_hot     ff_cold
============================================ ========== ========== ========== ==========
delay clk_in to clk_out at code (0, 0)       327.7 ps   381.8 ps   399.0 ps   290.0 ps
delay ref_in to ref_clk                      220.6 ps   270.9 ps   275.0 ps   191.0 ps
largest coarse step                          21.3 ps    22.7 ps    25.1 ps    20.7 ps
fine step, smallest to largest (ps)          0.54-0.68  0.60-0.71  0.65-0.79  0.44-0.56
fine range                                   35.6 ps    39.9 ps    42.4 ps    30.1 ps
total range                                  177.5 ps   186.2 ps   194.5 ps   167.8 ps
ref_in arrival that can be aligned (ps)      107-285    111-297    124-319    99-267
residual after trim, reference -30/+30 ps    0.40/0.38  0.36/0.42  0.48/0.57  0.25/0.38
search length, start to done                 131        130        130        131
power during the search                      13.5 mW    11.6 mW    11.6 mW    15.5 mW
jitter at code (7, 63), estimate from .noise 539 fs     475 fs     784 fs     503 fs
arbiter offset                               -0.025 ps  -0.015 ps  -0.005 ps  -0.025 ps
replica-bias loop phase margin               80.4 deg   77.8 deg   81.3 deg   77.7 deg
============================================ ========== ========== ========== ==========

The power excludes the controller, whose figure will come from the place-and-route flow.
The jitter estimate misses its 150 fs limit at every corner, and the arbiter decides
compares of 1 ps and less late at the slow corners (see the design notes and the open
items). Both are open.
