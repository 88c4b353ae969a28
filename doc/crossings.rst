Crossings
=========

Each block's cell bench was run once, outside CI, at the crossings of the
specification's ranges that no locked corner covers, with ``scripts/crossings``
(``scripts/dev_sim`` on benches/cells/, schematic). The cell benches bias
their tails with a fixed 50 uA unit, not with the replica. In the macro the
replica sets the swing to iref x R_ref, which follows the rppd corner with a
fixed iref (0.27 V per side at bcs, 0.33 V at wcs), and it sets the tail
current so that a stage that this swing drives gives this swing, counting the
current that the pair's off side still draws at that input, most where the
devices are slow and hot and the loads low (design notes, Swing lost at slow
devices with low-resistance passives). So the cell benches understate the
line's swing, and most at ss_bcs.

Two crossings are rows of the project's configuration, run on the whole path
with the extracted fine buffer in every CI run: ff devices at 1.08 V and 85 C
with bcs passives (fine_over_coarse_ff_hot_low), and ss devices at 1.08 V and
85 C with bcs passives, where the rows ending in _ss_bcs hold the delay
bench's fine steps, fine range over coarse step, total range and tail
headroom, and the search's residuals and cycles, to the specification's
limits.

==========  =====  ======  ========================================
Crossing    Proc.  Supply  Passives, temperature
==========  =====  ======  ========================================
ss_cold     ss     1.08 V  wcs, 0 C (also a locked corner)
ff_hot_low  ff     1.08 V  bcs, 85 C
ss_bcs      ss     1.08 V  bcs, 85 C (slow devices, low R and C)
ff_wcs      ff     1.32 V  wcs, 0 C (fast devices, high R and C)
==========  =====  ======  ========================================

=========================================  =========  ==========  =========  =========
Figure (cell bench)                        ss_cold    ff_hot_low  ss_bcs     ff_wcs
=========================================  =========  ==========  =========  =========
input_buffer delay, ps                     19.8       17.9        17.6       20.0
delay_cell delay, ps                       21.4       18.8        18.5       20.9
delay_cell swing, mV                       262        202         160        367
delay_cell slope at tap 4, mV/ps           6.6        5.2         4.2        10.0
delay_cell tail Vds - Vdsat, mV            119        185         117        372
mux2 delay, ps                             21.8       18.3        18.2       21.3
mux2 tail Vds - Vdsat, mV                  139        206         137        392
fine_delay steps, ps                       0.61-0.71  0.41-0.52   0.40-0.50  0.63-0.74
fine_delay range, ps                       41.2       28.0        27.7       41.7
fine_delay tail Vds - Vdsat, mV            108        179         112        348
out_stage delay, 30 ps edge, ps            155        104         154        79
out_stage delay spread over edge rate, ps  61         32          47         29
out_stage duty cycle                       52 %       54 %        52 %       56 %
out_stage converter tail at crossing, mV   47         135         39         349
replica_bias error, mV                     0.0        -2.3        -0.8       -1.6
replica_bias unit headroom, mV             102        169         68         418
=========================================  =========  ==========  =========  =========

No block stopped working at any crossing on its cell bench. Two figures are
weak there, and both are listed rather than mended:

- The out_stage converter's tail keeps only 39 to 47 mV of Vds - Vdsat at its
  crossing at ss_bcs and ss_cold (it is in saturation, and the project's
  tail_headroom row covers the line and the fine buffer, not this stage).
- The fine range at ff_hot_low and ss_bcs is the smallest of all on the cell
  benches. Both crossings are rows on the whole path with the extracted fine
  buffer: fine_over_coarse_ff_hot_low reads 1.428, and at ss_bcs the fine
  steps run from 0.546 to 0.707 ps, the ratio is 1.817, the tail headroom
  51.9 mV and the search leaves 0.380 and 0.471 ps (clean-clone CI run on
  commit f49fa8d). ff_wcs was run on the cells only, not on the whole path.

The cell-bench figures in the table come from ``scripts/crossings`` on commit
65c92d5 (2026-12-23).
