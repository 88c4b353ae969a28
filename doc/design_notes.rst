Design notes
============

Each note records a failure met while the macro was designed, with its cause
and the fix. Figures come from the schematic (sg13_lv devices with estimated
wire loads), from the run named beside them.

Coarse step longer than planned
-------------------------------

The plan asked for a 13 ps delay cell. A 10 um pair with 430 ohm loads and a
0.7 mA tail gives 19.4 ps at tt (benches/cells/delay_cell.sp), and the line's
swing settles near 0.25 V per side rather than 0.3 V. The pair's overlap
capacitance dominates the load and its gm/Id is only about 8, so a narrower
pair loses gain (about 1.0 at 8 um) and the swing shrinks from tap to tap. The
10 um pair was kept. The fine range was raised to stay at least 1.3 times the
largest coarse step at every corner, and the total range then exceeds 170 ps.

Tap load depended on the mux state
----------------------------------

A tap on the unselected side of a conducting mux was 2.4 ps slower than a tap
whose mux was off, because the conducting pair's Cgd is Miller-multiplied.
Coarse steps would then alternate between about 15 and 20 ps. Each mux pair
device now has a half-size dummy whose drain and source sit on the opposite
output, which cancels its Cgd. The difference fell to 0.5 ps, at a cost of
about 2 ps on every step.

Mux tails drew charge from the bias line
----------------------------------------

The plan switched each mux tail's gate between vbn and vss. Every coarse code
change then charged three tail gates from vbn (about 0.6 pC). vbn sagged from
0.40 V to 0.32 V over a few code changes, the replica's 11 MHz loop could not
restore it within tens of nanoseconds, and the delay at code 2 read hundreds of
picoseconds long in the delay bench. A pass device at the gate is also too
weak at ss_cold, where it must pass about 0.5 V from a 1.08 V supply: the delay
was still 2 ps off 5 ns after a code change. The fix switches each mux tail at
its source with a wide device (32 um, about 20 mV at 0.75 mA) and biases the
mux tails from their own line, vbm. The cell mux_bias makes vbm from ten
diode-connected tail units carrying 500 uA, mirrored from vbn, with the same
source drop as a mux tail. After a code change from 3 to 4 the delay is within
1.7 ps after 1 ns and within 0.1 ps after 2 ns at tt, and within 4 ps and
0.3 ps at ss_cold (a settling run on the whole path with codes 3 and 4
alternating every 8 ns). The controller discards the first compare after every
change and takes the majority of the next three.

Measures printed to six digits
------------------------------

ngspice prints a measure with six significant digits, so an edge time near
130 ns is known to 1 ps only, and fine steps read as 0 or 1 ps. Every bench
now measures a delay or a skew directly (trig and targ), which keeps 1 fs of
resolution.

Bus pins in xschem schematics
-----------------------------

A pin named fine[5:0] netlists as one comma-joined name on the .subckt line,
and ngspice then shifts every later port. fine_delay has six scalar pins.

Reset check in Icarus
---------------------

Icarus 13 returned a wrong result for $isunknown on a concatenation of
outputs, so the reset check reduces the outputs with XOR and compares the
result with x.

Faster output stage inflated the fine steps
-------------------------------------------

The first output stage (a 0.2 mA differential amplifier with diode loads,
mirrors and two inverters) takes about 213 ps at tt and adds about 300 fs to
the jitter estimate. A second design, a 0.8 mA resistor-loaded preamplifier
AC-coupled through cap_cmim into a self-biased inverter, took about 60 ps and
154 fs, with a fine buffer of two MIM units per cell to keep the range. Its
delay depends strongly on the input edge rate at ss, where the fine edge slows
as the bank grows, so the fine range seen at clk_out grew from 42 to 64 ps and
the largest fine step to 1.31 ps at ss_cold and 1.25 ps at ss_hot (delay
bench, schematic), over the 1.0 ps limit. A fine code change also kicked the
coupled bias by about 3 ps for 1 ns at ss_cold. The first output stage and the
one-unit bank were kept, because with them every delay row holds at every
corner. The jitter row stays open.

Arbiter too slow at the slow corners
------------------------------------

The first arbiter's cross-coupled NAND pair balanced near 0.5 V at ss_cold,
where both thresholds are about 0.5 V, so it regenerated in weak inversion
(about 85 ps time constant) and a 5 ps skew took about 700 ps to decide, past
the controller's read. Compares of 1 ps and less were never latched there (59
errors at ss_cold, arbiter bench). The mutex now has small PMOS loads that lift
its balance point to 0.70 to 0.79 V, each side's load is switched off by its
own grant, and the internal nodes are reset between compares, because an
earlier version that fed the mutex straight to the hold latch made each
decision depend on the previous one by up to 0.45 ps. Decisions of 0.2 ps
settle in 316 ps at tt and 513 to 523 ps at ss, so 12 compares of 1 ps or
less are still read late at ss_cold and ss_hot. They end on the right rail,
and the search rows hold at every corner.
