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
output, each behind an NMOS switch to vss. Both output stages are identical
and carry identical loads, so that their delays cancel in the comparison.

The reference edge must reach ref_in REFERENCE_ARRIVAL after clk_in's edge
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

CHARACTERISTICS_TABLE
