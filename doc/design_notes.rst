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

Arbiter decisions before the sampling edge
------------------------------------------

The controller samples early at the rising edge of ctrl_clk, which is ref_clk
inverted by one sg13g2_inv_2. That edge comes about 590 ps after the compared
rising edges at ss_cold. The arbiter bench (benches/arbiter.sp) drives both
pins through kit inverters and an inverter of out_stage's output size, loads
them as the top cell does, and makes ctrl_clk from b. It reads early from
100 ps before ctrl_clk rises, which covers the synchroniser's setup time and
the clock tree, until the next compare can start. A compare is an error when
early leaves its rail (10 % or 90 % of the supply) anywhere in that window.
Each skew of 40, 10, 1 and 0.2 ps is judged in both signs, straight and
swapped, right after a compare of the other sign. The flip point is found by
halving from 1 ps after a compare at -40 ps and at +40 ps, and offset_ps is
the mean of the two.

The arbiter was redrawn by hand with the sizes of the first cut, and its
netlist is the same device for device. These figures are from the schematic,
one ``signoff sim signoff/skew_trim.toml arbiter`` run per corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - errors
     - Slowest settling (ps)
     - offset_ps
     - Hysteresis (ps)
     - Supply (uA)
     - CPU (s)
   * - tt
     - 0
     - 316
     - 0
     - -0.03
     - 229
     - 189
   * - ss_cold
     - 4
     - 512
     - 0.016
     - 0.125
     - 196
     - 200
   * - ss_hot
     - 4
     - 522
     - 0.016
     - 0.125
     - 202
     - 192
   * - ff_cold
     - 0
     - 209
     - 0
     - -0.03
     - 266
     - 181

The four errors at each slow corner are the compares of 0.2 ps. In a run of
the same bench at ss_cold with ``scripts/dev_sim`` they settled 494 to 516 ps
after the later edge, on the right rail and 70 to 95 ps before ctrl_clk rose,
but inside the 100 ps margin. The 40 ps compares took 328 to 353 ps and the
1 ps compares 444 to 468 ps, so most of the time is spent outside the mutex. In a 0.2 ps compare at ss_cold the requests reach the mutex
about 100 ps behind the pins, the NAND pair reaches its metastable point about
155 ps after the later edge and regenerates for about 165 ps with a time
constant near 34 ps, and the filter and the hold latch take another 190 ps to
bring early to its rail. Resizing single mutex devices (a wider load,
cross-coupled device or request device, a smaller precharge device) moved the
0.2 ps settling by at most 16 ps at ss_cold, and a latch of NAND gates in
place of the hold latch and its assist made the swapped decision 50 ps slower.
These trials ran on a three-cycle copy of the bench with ``scripts/dev_sim``.

The controller's sampling edge was moved instead. ctrl_clk now passes two more
kit inverters (sg13g2_inv_1 and sg13g2_inv_2) after ref_clk's inverter, which
delays it by about 85 ps at tt, 140 ps at ss_cold and 57 ps at ff_cold (a
``scripts/dev_sim`` run of the three cells). The synchroniser then samples
about 730 ps after the compared edges at ss_cold, while the next compare can
change early only once both inputs are high again, 1 ns after the last. The
arbiter bench, whose drivers now have the size of out_stage's output inverter,
read no errors at ss_cold and ss_hot, with the slowest decision settling 477
and 484 ps after the later edge. clk_out's inverter drives an inv_1 dummy, so
both arbiter inputs still see the same load.

The search also tolerates a late compare because of its 8-cycle window. The vote
takes the compares 2.5, 3.5 and 4.5 ns after a code or swap change. If early
settles after the sampling edge, the synchroniser takes the previous compare
and the vote uses those at 1.5, 2.5 and 3.5 ns instead, which still lie clear
of the change. ``make test-rtl`` checks this. Its arbiter stand-in reads every
compare that the vote must not use inverted, and also the one at 3.5 ns, so a
vote over any other set of three compares goes wrong. It repeats some searches
with early arriving after the sampling edge, and it checks that every search
takes 148 cycles from start to done.

Output stage rebuilt
--------------------

The first output stage took 213 ps at tt, because its only gain came from
0.2 mA mirrors driving high-impedance nodes that every edge crossed at a few
mV/ps. Its four gain stages gave 596 fs of the first cut's 649 fs at tt
when each is counted at its own node (see the jitter attempts below).

A first rebuild put a 0.4 mA resistor-loaded preamplifier (rppd of about
0.95 kohm) ahead of a 0.4 mA differential-to-single-ended amplifier and two
inverters. On its cell benches at tt it took 151 ps with a 12 mV/ps input edge
and 177 ps with a 3.3 mV/ps edge, and its four gain stages gave 118, 194, 109
and 32 fs (254 fs) at tt and 322 fs at ss_hot. The preamplifier lowered the
converter's input common mode by 0.19 V, which left the converter tail 87 to
104 mV short of saturation at ss_cold and ss_hot. The preamplifier was
dropped, and its current was given to the converter.

out_stage is now a differential-to-single-ended amplifier fed straight from
the fine buffer, followed by two inverters, all DC coupled, so no coupled
bias can be kicked by a fine code change:

============  =============================================  ==========
Gain stage    Devices                                        Node
============  =============================================  ==========
converter     M4, M5 (32u pair), M8 (16 tail units,          swing
              0.8 mA), PMOS mirror M6, M7 (24u)
inverter      M9, M10 (8u, 3u)                               mid
inverter      M11, M12 (16u, 7u)                             out
============  =============================================  ==========

The mirror's devices are counted at swing, where their noise lands, because
the mirror node itself is a diode node with a gain below one. The converter
stage's noise at swing is linear in its input-referred noise, so it falls
with the pair's gm and not with the swing node's load. A wider pair (48u)
gave no less jitter on the macro (attempt 3 below), because its input
capacitance slows the fine buffer's edge by as much as its gm gains.

Each out drives one arbiter input and one sg13g2_inv_2 whose output carries a
10 fF wire, about 54 fF at tt, and the cell benches use exactly that load.

Figures from the schematic, with ``scripts/dev_sim`` on
benches/cells/out_stage.sp and out_stage_noise.sp (the noise bench ramps the
input at 3.5 mV/ps):

==================================  ================  ================
Figure                              tt                ss_hot
==================================  ================  ================
delay, 30 ps input edge             107 ps            155 ps
delay, 7.2 and 2.8 mV/ps edges      124, 148 ps       181, 219 ps
duty cycle                          54 %              52 %
supply current, inverters included  0.99 mA           0.88 mA
input capacitance (with Miller)     41 fF             40 fF
converter tail Vds - Vdsat          185 mV            29 mV
at the crossing
converter at swing                  158 fs            177 fs
first inverter at mid               59 fs             85 fs
output inverter at out              21 fs             37 fs
root sum of squares                 169 fs            200 fs
==================================  ================  ================

The stage misses the plan's 60 ps, and its delay still grows by about 24 ps
at tt (38 ps at ss_hot) from a 7.2 to a 2.8 mV/ps input edge. The chain trips
11 mV (tt) and 31 mV (ss_hot) of input away from balance, which explains part
of it; the rest was not isolated, and resizing the first inverter (in an
exploration deck) did not move the trip offset. That dependence is what keeps the largest fine step and
fine_over_coarse from being met together on the drawn bank (see below). The
converter tail is in saturation at the crossing at tt and ss_hot, but it keeps only 29 mV of Vds - Vdsat at ss_hot, and it falls into triode
away from the crossing when swing is pulled low, which does not move the
edge. The project's tail_headroom row covers the CML tails of the line and
the fine buffer, not this converter.

Jitter attempts
---------------

The jitter row is estimated by the jitter bench: each gain stage's own noise
at its own node (the generators of its own devices in ``.noise``, to 10 GHz,
at the input offset that puts clk_out at vdd/2) over that node's slope in a
transient at code (7, 63). Three attempts were made. Every figure below is
from the schematic, each a ``signoff sim signoff/skew_trim.toml jitter`` run
at the corner named.

Attempt 1 is the first cut measured by this method. Attempt 2 widened the line
cells with their current (0.8 mA, 12u pairs, 375 ohm loads), turned off t7's
dummy tail, cut mux_bias to 0.3 mA, and replaced out_stage by the 0.8 mA
converter described above. Attempt 3 widened the converter pair of attempt 2
from 32u to 48u.

===================================  ===========  ===========  ===========
Stage (fs, tt / ss_hot)              Attempt 1    Attempt 2    Attempt 3
===================================  ===========  ===========  ===========
input_buffer                         39 / 43      36 / 41      36 / 41
delay_cell 1 to 7                    45-79 /      42-69 /      42-69 /
                                     51-83        48-74        48-74
mux2, three levels                   86-99 /      73-84 /      73-84 /
                                     99-134       86-120       87-120
line, root sum of squares            241 / 281    212 / 253    212 / 254
fine_delay                           92 / 121     86 / 125     88 / 129
out_stage, all gain stages           596 / 782    210 / 280    211 / 285
total                                649 / 839    310 / 398    312 / 403
===================================  ===========  ===========  ===========

Attempt 2 is kept. The drawn bank then needed 1.4 um units to keep its range
(see below), which slows the fine edge at code 63 to 2.1 mV/ps at tt. With
the extracted fine buffer the clean-clone CI run on commit 5196d8a gave 347 fs
at tt and 448 fs at ss_hot: the fine buffer 102 and 152 fs and out_stage's
converter 239 and 310 fs, the line as in attempt 2. Once the line kept its
swing (section Swing lost at slow devices with low-resistance passives), the
CI run named in the README gave 292 and 364 fs: the line 179 and 210 fs, the
fine buffer 81 and 112 fs and the converter 202 and 250 fs. In the earlier run the line dominated: its eleven stages
came to 212 fs at tt and 253 fs at ss_hot, with out_stage and the fine buffer
removed entirely. Each stage's noise is close to its load's kT/C with an
excess factor near 2, and its jitter grows along the line because the edge
slows from 11 mV/ps at t0 to 4.6 mV/ps at the last mux at tt (3.6 mV/ps at
ss_hot), a ratio s of up to 2.4 against a clean step. A cross-coupled pair
across the loads was tried in a chain of seven cells with mux-like loads at
tt, at the same 0.87 to 1.0 mA per cell (an exploration deck, not one of the
project's benches): the step grew from 18 to 25 to 29 ps, the slope fell from
6.9 to 5.3 to 5.6 mV/ps and each stage gave 104 to 111 fs against 59 to 66 fs
for the plain pair, so it was not used. A 16u pair at 0.8 mA gave 61 fs
against 64 fs for the 12u pair, with a 25 ps step, and was not used either.

To meet 150 fs at ss_hot, every line stage would have to stay near 40 fs,
which needs the edge held near 11 mV/ps at every tap and mux output, and
out_stage and the fine buffer would together have to stay under about 80 fs.
At a 0.3 V swing that takes roughly twice the line's current and three to
four times the converter's, far beyond the 16 mW limit (the macro draws
about 15 mW at tt now). The row stays open.

Line widened with its current
-----------------------------

The line cells, the input buffer and the muxes now run at 0.8 mA with 12u
pairs, 16 tail units and 375 ohm loads, which keeps the first cut's current
density and a gain of about 1.2. t7's dummy cell keeps its pair as t7's load
but has its tail off, and mux_bias runs at 0.3 mA (a 0.1 mA reference mirrored
1:3 into six diode units). The coarse step stayed near 21 ps at tt, because
the taps are loaded mostly by the next cell's and the mux's inputs, whose
width grew with the current. The smallest tail Vds - Vdsat at ss_hot is 58 mV
on the schematic (delay bench).

Drawn bank lost a third of its range
------------------------------------

The first drawing of fine_delay gave 35 ps of fine range at ss_cold against
51 ps for the schematic (fine_steps bench). Each unit's switched plate carries
about 2.2 fF of drawn wiring and the switch drain, against 0.4 fF in the
schematic, and an open unit leaves its MIM in series with that, so a 1.15 um
unit moved about 1.3 fF instead of 1.8 fF. A grounded Metal5 grid between the
plates, which keeps a unit's load independent of its neighbours' switches,
adds to it. The unit was enlarged to 1.35 x 1.35 um, which brings the drawn
step back to the schematic's range.

Fine bit lines too slow
-----------------------

On the drawn bank the first edge after a change of the upper bits came out up
to 24 ps early at ss_cold. Each bit line runs past every column of both banks
(about 0.2 pF of wire) and up to 64 switch gates, and a sg13g2_buf_4 left the
switches half on at the next edge. The fine bits now take sg13g2_buf_16.

Opened units leak for a nanosecond
----------------------------------

With fast bit lines the first edge after 31 to 32 was still 0.45 ps late at
ss_cold (fine_steps bench, extracted bank), and the next edge was settled.
The error grows with the number of switches that open, about 0.015 ps per
opened unit at ss_cold, and has the sign of extra capacitance. Its cause was
not isolated. A plate left floating below ground once its output falls, with
its switch conducting weakly until the plate has charged, fits the sign and
the time. The search never sees it, because it compares from 1.5 ns
after a change on. The delay and fine_steps benches hold a fine code for two
cycles where the change opens three or more units, and for one cycle
otherwise.

Wide fingers cost tail headroom
-------------------------------

To shorten the simulations, the drawn pair and tail were first given four
4u fingers and nine 16u fingers instead of eight 2u and thirty-six 4u
fingers. The fine buffer's tail then kept only 27 mV of Vds - Vdsat at
ss_cold on the whole path (delay bench, extracted), against 64 mV with the
narrow fingers, because the wider fingers raise the pair's threshold and the
tail no longer copies the replica's 4u unit. The narrow fingers were kept.

Drawn bank sized between two rows
---------------------------------

On the extracted bank the fine range changes much more over the corners than
the coarse step does. With 1.4 um units and the fine sweep read once the bias
has settled, the delay bench (whole path, extracted fine buffer, clean-clone
CI run on commit 5196d8a) read:

==========================  ===========  ===========  ===========  ===========
Figure                      ff_cold      tt           ss_cold      ss_hot
==========================  ===========  ===========  ===========  ===========
fine range                  25.2 ps      36.5 ps      49.6 ps      51.2 ps
largest coarse step         19.9 ps      20.5 ps      21.0 ps      21.9 ps
fine_over_coarse            1.27         1.78         2.36         2.34
largest fine step           0.45 ps      0.66 ps      0.90 ps      0.93 ps
==========================  ===========  ===========  ===========  ===========

The range at ss_hot is 2.0 times that at ff_cold. R x C of the bank accounts
for part of that, and out_stage for the rest, because its delay grows as its
input edge slows and the fine edge slows from code 0 to code 63. The
largest step at ss_hot is 1.14 times the mean step there. A step of at most
1.0 ps at ss_hot then allows a range of about 55 ps, while fine_over_coarse of
1.3 at ff_cold needs about 25.8 ps there, a spread of 2.1 against the 2.0
measured. So a bank with 2.5 to 7 % more switched capacitance would meet both
rows if every step and the range scale with it (the drawn block alone reads
0.934 ps at ss_hot, which allows 7 %), with under 3 % margin on each at the
middle of that span. This is an estimate from the figures above, and no such
bank has been drawn. The unsettled readings that the bank was sized on showed
a largest step of 1.14 ps at ss_hot and steps at low codes 1.4 times the mean,
because the sweep still carried the bias's recovery (section Delays read
before they settled), and the conclusion then drawn, that no unit size meets
both rows, does not hold for settled steps.

Three sizes were drawn and extracted: 1.15 um gave 35 ps of range at ss_cold
(fine_steps bench), 1.35 um gave fine_over_coarse 1.18 at ff_cold and a
largest step of 0.89 ps at ss_hot (with the wide fingers above, unsettled
readings), and 1.4 um gave the table above. 1.4 um is kept, and misses
fine_over_coarse at ff_cold by 2.5 %. An out_stage whose delay does not depend
on its input edge would cut the range's spread towards that of R x C and
leave room for the 10 % margin that the plan asks on both rows.

Model fitted on the wrong edges
-------------------------------

The model bench fits the model on the main path alone and checks it against
the whole macro at five codes that no fit uses. Three fits were tried at tt
(model bench, extracted fine buffer):

- Each tap's delay taken between neighbouring tap nodes of the line, with the
  fine law from the fine_steps driver. The path from tap 0 through the mux
  tree is about 1.8 ps faster than from tap 1, because the input buffer's
  edge is steeper than a delay cell's, and the tap-node steps summed to 3.5
  ps less than the whole path at tap 5. The taps are now timed through the
  mux tree, at clk_out.
- Taps through the mux tree, with the fine law from the fine_steps driver
  (input_buffer and three muxes). Its fine range was 2.6 % longer than on the
  real line, and (3, 63) came out 1.26 ps long. The fine law is now fitted on
  the main path itself, at tap 7.
- Both on the main path, with a kit inverter driving the arbiter's reference
  input. Every check code came out 0.6 to 1.2 ps long. The arbiter's input
  load on clk_out depends on how long before the main edge the reference
  edge came, and the inverter put it 300 ps early against the macro's 100 ps.
  The main-path run then carried the macro's own reference path, and the
  largest difference at tt was 0.53 ps.
- The main path with the macro's reference path, read settled (next
  section). The main path still read 0.66 ps faster than the macro at tap 1,
  0.28 ps at tap 4 and 0.10 ps at tap 7 at ss_hot, each code held from its
  operating point and read on the same edge. Its arbiter had its swap lines
  tied to the rails, while in the macro they come from a kit buffer and
  inverter, and the reference edge kicks the crossbar's gates through them.
  With the macro's buffer and inverter the main path read the same as the
  macro to 0.001 ps at tap 1, so the bench's clk_out load now carries them.

The model bench now fits and checks on the whole macro in one run. Its taps
are read at fine code 32, each check code just after its own tap, and the
fine law at tap 7. The check codes are codes that no fit uses, so they still
test the fine law at other taps and the tap table at other fine codes. A model
fitted on the macro follows any relabelling of its taps, so the planted fault
that swapped coarse bits 0 and 1 at the top cell's buffers no longer moved it,
and it was replaced by one that swaps fine bits 3 and 4, which the fine law
cannot follow.

Saturated set on trims above a coarse tap
-----------------------------------------

The first rebuilt controller set saturated whenever a fine pass ended at fine
code 0. Just above a coarse tap one of the two passes does exactly that while
the mean of both trims, so the logic bench flagged 14 good trims in every
parameter set (cases tapN_above, offset_*_above and offset_half_neg_5). Fine
code 0 is a real end only at coarse code 0, because anywhere else the tap below
covers a shorter delay. The saturation compare now fires when
a pass ends at fine code 63, or at fine code 0 with coarse code 0, and the
logic bench's saturated misses are gone (python3 benches/logic.py,
2026-12-22). The same run shows the no-reference cases still end saturated.

Reset released without a clock edge
-----------------------------------

rst_n cleared and released every register directly, so a release close to a
ctrl_clk edge could leave some registers in reset for one more cycle than
others. rst_n now clears a two-flop synchroniser at once, and the synchroniser
releases the rest two edges later. A start held high through the release is
seen two cycles later than before, so that case of the logic bench takes 150
cycles against 148 for every other search.

Controller short of 1 GHz at the slow library
---------------------------------------------

The rebuilt controller gates the clock of every register group that changes
at most once a window. Through the stock flow (bench flow, routed and
extracted, 5 % derate) it missed setup at the kit's slow library (1.08 V,
125 C), because a clock gate's insertion of about 0.3 ns on top of the tree's
0.38 ns leaves about two gate levels for a path that starts at a gated
register and ends at another gate's enable. The attempts, each as setup slack
at the slow library, clock to code there and power at typical, all from
``python3 benches/flow.py`` on 2026-12-22:

1. Enables formed from gated flags and synchronisers on a gate of their own:
   -0.490 ns, 1.419 ns, 2.00 mW (commit e5e444b). With the synchronisers
   ungated the slack was -0.395 ns at 2.46 mW.
2. Enables from ungated registers, and hold logic in the fine and coarse
   data paths to widen their gates: -0.474 ns, 1.133 ns, 2.77 mW. The hold
   logic lengthened the path from the vote to the fine code.
3. Attempt 1 with registers of their own for the code and swap ports, port
   buffers on the inputs only, and the mean's carry-in registered: -0.493 ns,
   1.187 ns, 2.17 mW. A buffer that placement put on swap broke the 1.17 ns
   bound.
4. Attempt 3 with the slot decodes freed of the counting flag and swap on a
   gate of its own: -0.691 ns, 1.104 ns, 2.21 mW, because the synchroniser
   still fed the three fine gates through its own gate.
5. Attempt 4 with the second and third synchroniser stages and finishing
   ungated, and window-end registers on a gate of their own: -0.267 ns,
   1.141 ns, 2.67 mW.
6. Attempt 5 with swap moved onto the flag gate: -0.238 ns, 1.115 ns,
   2.63 mW (commit a830a1b). The worst path runs from the synchronised load
   through the start and load edge detection into the trial gate's enable,
   and 66 endpoints fail, among them the saturation compare (-0.21 ns) and
   the mean's carry-save loads (-0.19 ns).

Each ungated register costs about 0.06 mW, so the power target of 1.5 mW and
the slow library's setup pull in opposite directions with this structure.

Three more attempts were made on commit a830a1b and not kept. They register
the start and load edge detection (a search then takes 149 cycles), give the
saturation compare and the mean's loads two periods from registers that hold
still for two slots, and copy the vote once more. The best of them gave
-0.145 ns, 1.077 ns and 3.13 mW (7); with two periods also into the kept
codes it gave -0.158 ns and 3.25 mW (8), and without their own gate
-0.241 ns and 3.14 mW (9). The worst slack moved by about 0.1 ns between
runs of the same intent as placement changed, and the remaining paths were
two gate levels or less into or out of gated registers. Because the row
still failed and the power rose by half a milliwatt, the controller of
attempt 6 is kept. Closing the slow library likely needs the kept codes
captured in the window's middle slots under the two-period rule and a
lighter fanout of busy and the start logic, at more power again.

Residual depends on the integration step
----------------------------------------

To cut the CI run's CPU time, the search bench at tt was run once with
trapezoidal integration and a 10 ps step in place of gear with 5 ps
(``signoff sim`` of bench search at tt on 2026-12-22, not committed). It
took 7.8 CPU minutes against 9.9, but the residuals moved from 0.697 and
0.545 ps to 0.218 and 0.653 ps. The early trim ended one fine step higher
(code 2/23 against 2/22), because its last compares sit within a fraction of
a picosecond of the arbiter's threshold, and the late trim ended at the same
code (5/20) with its skew measured 0.11 ps apart. A 40 ns whole-path run had earlier shown
gear with 5 ps about 0.3 to 0.5 ps above gear with 2.5 ps. The residual
figures therefore carry about half a picosecond of numerical uncertainty,
and the benches keep gear with 5 ps.

Delays read before they settled
-------------------------------

The delay bench read its fine sweep from 33 ns after the operating point, 4 ns
after its last coarse change, and the model bench fitted and checked on edges
5 to 25 ns after the operating point. Two slow approaches were still under
way there. Both were seen in whole-macro runs at ss_hot with the extracted fine
buffer (exploration runs on 2026-12-23, not part of CI):

- When the clocks start, the mean of vbn steps up by about 0.7 mV from its
  operating point (437.67 mV), because the tail nodes' average level moves and
  the tails' gate charge with it, and the replica loop takes it back with a
  time constant of about 13 ns. Held at code (1, 21), the delay rises by
  1.3 ps between 5 ns and 60 ns. Setting vbn to its settled value in the
  operating point does not help, because the step comes with the clocks.
  With vbn from an ideal source the delay is flat from 6 ns on.
- After a coarse change the delay is still 0.2 to 0.6 ps short 4 ns later,
  0.1 to 0.15 ps after 16 ns and about 0.05 ps after 25 ns, while the mux
  tails' bias approaches its new level (each tap held 30 ns).

Read on the old schedule at ss_hot, the fine step from 3 to 4 was 1.139 ps.
Two runs that each hold one of the codes from its own operating point and read
the same edge, where the loop's recovery is common to both and cancels, give
0.916 ps (signoff sim of bench delay at ss_hot on the old schedule with these
runs added). The delay bench now holds tap 7 for 34 ns, so that the sweep
starts 63 ns after the operating point and 33 ns after the last coarse change,
and reads that step as 0.928 ps. Row fine_step_settled holds the two readings
within 0.03 ps at ss_hot. The fine_steps bench holds code 0 until 35 ns, past
the 30 ns that its shorter deck takes at ss_hot. Read settled, the largest fine
step is met at every corner, on the whole path and for the drawn block alone.

The taps are still read 4 ns after each change, so a tap reading can be up to
about 0.6 ps short of its settled value at ss_hot, and about 1 ps for tap 0,
which is read at 5 ns. The coarse steps carry up to about 0.5 ps of this. Each
settled tap would cost about 25 ns more of whole-path simulation in each of
the delay bench's 21 runs.

The model bench now reads the whole macro through one sequence, with the
first code held 55 ns, each coarse change 22 ns and each check code 6 ns (see
Model fitted on the wrong edges). A check code moves by at most 0.025 ps over
the last 4 ns of its hold, and row model_check_settled holds that move to
0.04 ps, a rate that leaves about a tenth of the agreement row on a 10 ns
approach. The model then agrees with the macro within 0.10, 0.18, 0.04 and
0.10 ps at tt, ss_cold, ss_hot and ff_cold (signoff sim of bench model at each
corner on 2026-12-23, commit 6235549), and its parameter sets come from those
runs.

The model's settling after a code change (SETTLE_TAU_PS) describes the fast
part alone, so the logic bench does not see the mux tails' slower approach.
In the search the first fine pass starts in the window after the last coarse
change, so its compare for fine bit 5 sees about 0.5 ps of that approach at
ss_hot, and its compare for bit 0, 40 ns later, under 0.1 ps. These are
estimates from the tap runs above, not a bench figure.

Swing lost at slow devices with low-resistance passives
-------------------------------------------------------

At ss devices, 1.08 V and 85 C with bcs passives the search left 36.1 ps with
the reference 30 ps early, saturated at code (0, 0), and 2.60 ps with it 30 ps
late (signoff sim of bench search at ss_hot with passives=bcs). The crossings
had been run on the cell benches only, whose tails take a fixed 50 uA unit.
Exploration runs of the whole macro at code (0, 0) (transient and DC, not part
of CI) found two causes:

- The mux tails carried 0.65 mA against the delay cells' 0.84 mA at every ss
  corner (0.77 against 0.84 mA at tt). mux_bias's 4u PMOS diode needed 0.94 V
  of Vsg at 100 uA there, which left its reference device's drain at 0.14 V,
  in triode.
- The replica set the tail current for the pair's on side alone. With a fixed
  iref the swing is iref x R_ref, 0.27 V per side at bcs, and at slow, hot
  devices the off side still conducts at that input, so a stage that a full
  swing drives gives less than a full swing. The DC gain at balance was 1.04
  for a delay cell and 0.89 for a mux, and the swing fell from 252 mV at tap 0
  to 163 mV at tap 7 and 126 mV after the muxes. clk_out's edge slowed to
  45.9 ps (20 to 80 %) against ref_clk's 32.4 ps, the delay at code (0, 0)
  grew to 412 ps, and the arbiter's balance point moved by 2.4 to 3.2 ps.
  The line ran short of its swing at the other corners too (about 260 mV at
  tap 7 and 230 mV after the muxes at tt).

The fix keeps the structure. mux_bias's reference is one unit at 50 uA into
the same 4u PMOS, whose Vsg then leaves the reference device's drain above its
knee, and a 1:6 mirror feeds the six diode units as before. The replica has a
second copy of its pair device, MPOFF, whose gate and drain sit on vref, the
low input level: its current adds to R_ref's, so the loop sets the on side's
current less the off side's to iref, and a stage driven by the full swing
gives the full swing at every corner. The tail current rises where the off
side conducts: at ss_bcs by 12 %, at tt by 6 % and at ff_cold by 9 %
(operating point). Holding its full swing at ss_hot (0.33 V with wcs
resistors), the line then kept only 45 mV of Vds - Vdsat on its tails against
the project's 50 mV, so the tail unit is now 10u/0.39u in place of 8u/0.39u
in every cell and in the replica, and the drawn fine buffer's tail has 36
fingers of 5u. out_stage takes 15 units in place of 16, and with the
replica's share for the off side its tail carries about what 16 units did, so
that the power at tt stays within 16 mW.

Attempts, each run on the whole macro with the extracted fine buffer:

==============================================  ==================================================
Change                                          Result
==============================================  ==================================================
mux_bias alone                                  swing 163 mV after the muxes and delay at (0, 0)
                                                377 ps at ss_bcs, so early arrivals still saturate
                                                (exploration runs)
16u pairs in the line and the muxes             swing held better (203 mV after the muxes), but the
                                                coarse step grew 21 % at ff_cold, which would take
                                                fine_over_coarse to about 1.05 (exploration runs)
the replica's off side with the on side's       residuals 0.64 and 0.08 ps at ss_bcs, but 16.47 mW
gate at the previous stage's high level         at tt against 16 (search bench)
off side with the on side's gate at vdd, 8u     residuals 0.54 and 0.82 ps at ss_bcs and 15.95 mW at
tail units                                      tt, but 45 mV of tail headroom at ss_hot (search and
                                                delay benches)
as above with 10u units                         headroom 54 mV at ss_hot and 52 at ss_bcs, but
                                                16.03 mW at tt
as above with half of mux_bias's current        15.76 mW, but the largest coarse step at ss_hot
                                                read 2.1 ps longer, because vbm settled more slowly
                                                after each coarse change
as built: off side with the on side's gate      residuals 0.38 and 0.47 ps, fine steps 0.55 to
at vdd, 10u units, out_stage 15 units,          0.71 ps and tail headroom 51.9 mV at ss_bcs;
mux_bias reference at 50 uA                     15.84 mW and tail headroom 54.5 mV at ss_hot; the
                                                ff_cold ratio rose from 1.268 to 1.295 (clean-clone
                                                CI run on commit f49fa8d)
==============================================  ==================================================

With the mux tails at their full current the delay overshoots after a coarse
change that moves the level-2 or level-3 mux: at tt, 0.5 ns after the change
from tap 3 to tap 4 it read 7.5 ps short and a cycle later 2.9 ps long. The
model bench's fit of SETTLE_TAU_PS then found no exponential approach and
stopped, so it now reads the approach from the overshoot on (model page).

Model fitted on delays that moved with the step
-----------------------------------------------

The model bench fitted and checked the model on one whole-macro run at a 5 ps
maximum step with gear integration. The fine steps and the other delay rows
are differences of two delays, in which the integration's error cancels, but
the taps, the insertion delay, the reference path and the check codes are
absolute delays, and the error adds up at every stage of the path. Read again
with a 1 ps step, every check code came out shorter, by 0.48 to 0.93 ps at
ss_cold, and the model then differed from the transistors by up to 1.10 ps
there (a review's run of the bench's own deck on commit 9ca4e7d, with only the
.tran changed; not rerun here). The model agreed with the run that it was
fitted on, not with the transistors.

The row model_step_converged now reads code (7, 10), the check code through
the most stages, at the bench's step and at half of it. At the old step its
delay moved by 0.620, 0.727, 0.542 and 0.589 ps at tt, ss_cold, ss_hot and
ff_cold (the bench's two step decks, run outside signoff on the netlists of
commit 9ca4e7d).

At code (7, 10), tt, held from the operating point for 13 ns (exploration
decks, not part of CI), the delay read long against gear at 0.25 ps by:

=========================================  ========  ==========================
Integration and maximum step               Error     CPU time, 13 ns
=========================================  ========  ==========================
gear, 5 ps (the old bench)                 0.87 ps   39 s
gear, 1 ps                                 0.04 ps   152 s
trapezoidal, 5 ps                          0.24 ps   36 s
trapezoidal, 3 ps                          0.09 ps   50 s
trapezoidal, 2 ps                          0.04 ps   75 s
trapezoidal, 1 ps                          0.01 ps   132 s
=========================================  ========  ==========================

The CPU times come from runs six or more side by side. At ss_cold and ff_cold
trapezoidal 2 ps read 0.035 ps long against gear at 0.5 ps. Gear at 5 ps with
trtol 1 read 0.85 ps long, with maxord 3 0.87 ps, and with trtol 1 and chgtol
1e-17, which lets the truncation error set the step, 0.25 ps in 98 s.

A uniform trapezoidal 2 ps step over the bench's 250 ns run had not finished
at tt after the bench's 20 minutes (signoff sim, 2026-12-23), more than 2.4
times the old run's 8.3 minutes a corner (clean-clone CI run on commit f49fa8d). The
fine step is needed only over the edges that are read,
not over the holds in which the bias settles. ``benches/stepped.py`` runs a
deck in ngspice's shared library and holds the step to the fine value inside
windows through the library's step callback. With a 10 ps step up to 0.1 ns
before the edge and 1 ps after, the edge read 405.919 ps against 405.921 ps
with a uniform 1 ps step.

Attempts:

==============================================  ==================================================
Bench                                           Result (signoff sim of bench model)
==============================================  ==================================================
trapezoidal, uniform 2 ps                       not finished at tt in 20 minutes
trapezoidal, 1 ps in windows 0.1 ns before to   tt: agreement 0.102 ps, step change 0.009 ps,
0.7 ns after every read edge, 10 ps between     716 s; ss_cold and ss_hot stopped, because the
                                                first edge after the change from tap 3 to tap 4
                                                crossed 0.68 ns after its input at ss_hot, outside
                                                its window (the bench fails such a read)
as built: trapezoidal, 2 ps in windows that     agreement 0.098, 0.201, 0.121, 0.058 ps; step
reach 1.3 ns after the first edge and after     change 0.031, 0.034, 0.026, 0.032 ps; 575, 576,
each coarse change, 10 ps between               579, 564 s at tt, ss_cold, ss_hot, ff_cold
                                                (benches of commit 976da07)
==============================================  ==================================================

Each window starts 0.1 ns before its edge; the bench fails a run in which a
measure triggers or targets outside every window, and stepped.py fails one in
which a step that overlaps a window is longer than the fine step. The
parameter sets were regenerated from these runs, and the logic bench on them
missed no case (worst residual 0.994 ps). INSERTION_PS is 0.34 to 0.49 ps
shorter than at the old step, and code (7, 10) at ss_cold reads 477.488 ps
against 478.423 ps.

The delay and search benches keep gear at 5 ps: their rows are differences of
edges (steps, ranges, the aligned window, residuals), but the absolute delays
that the delay bench gives the datasheet's characteristics read about 0.15 to
0.5 ps long.
