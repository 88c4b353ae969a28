Crossings
=========

Each block's cell bench was run once, outside CI, at the crossings of the
specification's ranges that no locked corner covers, with ``scripts/crossings``
(``scripts/dev_sim`` on benches/cells/, schematic). The cell benches bias
their tails with a fixed 50 uA unit, not with the replica, so at bcs passives
the line's swing falls below 0.3 V here. The macro does the same: the replica
sets every tail current to iref x R_ref / R_load, which does not change with
the resistor corner, so with a fixed iref the swing falls with the rppd loads.
At ss devices, 1.08 V, 85 C and bcs passives the search misses row (4), which
signoff/pending lists. The ff crossing at low supply is also a row of the
project's configuration, run on the whole path with the extracted fine buffer
in every CI run.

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
input_buffer delay, ps                     19.7       17.8        17.6       20.0
delay_cell delay, ps                       21.3       18.8        18.5       20.9
delay_cell swing, mV                       261        196         158        357
delay_cell slope at tap 4, mV/ps           6.6        5.1         4.1        9.7
delay_cell tail Vds - Vdsat, mV            110        180         110        366
mux2 delay, ps                             21.7       18.3        18.2       21.3
mux2 tail Vds - Vdsat, mV                  129        198         128        384
fine_delay steps, ps                       0.60-0.72  0.41-0.52   0.40-0.50  0.63-0.75
fine_delay range, ps                       41.4       28.1        27.8       42.0
fine_delay tail Vds - Vdsat, mV            99         174         104        345
out_stage delay, 30 ps edge, ps            154        104         154        79
out_stage delay spread over edge rate, ps  62         32          48         30
out_stage duty cycle                       52 %       54 %        52 %       55 %
out_stage converter tail at crossing, mV   38         125         29         341
replica_bias error, mV                     0.6        -1.9        -0.3       -1.0
replica_bias unit headroom, mV             98         184         83         416
=========================================  =========  ==========  =========  =========

No block stopped working at any crossing on its cell bench. Two figures are
weak there, and both are listed rather than mended:

- The out_stage converter's tail keeps only 29 to 38 mV of Vds - Vdsat at its
  crossing at ss_cold and ss_bcs (it is in saturation, and the project's
  tail_headroom row covers the line and the fine buffer, not this stage).
- The fine range at ff_hot_low and ss_bcs is the smallest of all, which is
  why the ff 1.08 V 85 C crossing is a row (fine_over_coarse_ff_hot_low, 1.38
  on the whole path with the extracted fine buffer in the CI run named in the
  README). The passives-against-transistors crossings were run on the cells
  only, not on the whole path.
