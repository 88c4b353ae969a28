Design review
=============

The plan of the macro was reviewed before design by reviewers who had no part
in it. Each finding below names the case that failed, its severity, what was
built, and the run that covers it. Findings R1 to R11 come from the first
review of the plan; C1 and C2 come from a second review of the plan and the
specification. Where a run is named, it is a bench of ``signoff/skew_trim.toml``
or a project test, and the figures it gave are in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - ID
     - Failing case
     - Severity
     - Fix as built, or reason for none
     - Covered by
   * - R1
     - The hold latch followed the mutex grants, so the hand-over when the first
       input fell flipped it before the controller read it.
     - serious
     - The hold latch is set by grant_first and both inputs, and reset by
       grant_second and both inputs, in the arbiter schematic.
     - arbiter bench at every corner (errors, offset_ps); search rows. The
       arbiter bench does not show the fault itself at tt, because this
       mutex hands over more slowly than the bench's 100 ps read margin.
   * - R2
     - Two clock domains made a decision take five slots, and the search came
       to 158 to 160 cycles.
     - serious
     - One clock (ctrl_clk), a two-flop synchroniser and a two-deep history,
       vote registered at cycle 6, next change at cycle 7.
     - search rows cycles_early and cycles_late (131 cycles at tt from start
       to done); RTL smoke test. The logic bench over the model is not built
       yet.
   * - R3
     - The jitter budget gave each CML stage less than its own load's kT/C
       noise.
     - serious
     - The path stages run at 0.7 to 0.9 mA with the off-path muxes switched
       off. The measured stage noise is still about twice the budget (see the
       design notes), so the jitter row is open.
     - jitter bench at every corner; single-stage .noise of delay_cell and
       mux2 (benches/cells/delay_cell_noise.sp, mux2_noise.sp).
   * - R4
     - A 1.14 x 1.14 um cap_cmim is under the MIM.f area rule.
     - serious
     - Every unit in fine_delay is 1.15 x 1.15 um (1.3225 um2).
     - fine_delay schematic; DRC waits for the drawn block.
   * - R5
     - A series select switch under a mux pair went into triode at ss_cold,
       and the OTA's short pair had no headroom.
     - serious
     - The OTA pair is 2 um long. Switching the mux tail gates, as the plan
       fixed it, drew charge from vbn at every code change (see the design
       notes), so each mux tail is now switched by a wide device at its
       source, biased from its own line vbm with the same source drop in its
       reference.
     - delay bench tail-headroom figure at every corner.
   * - R6
     - An arbiter offset of +3 ps made the fine pass clip at 0, leaving
       1.13 ps at tt.
     - serious
     - Each coarse trial is judged straight and swapped and kept only when
       both call the main edge early; the coarse pass runs with fine at 0.
     - RTL smoke test with offsets of +-4 ps across every tap. The logic
       bench over the model with per-corner parameter sets is not built yet.
   * - R7
     - The flow's SDC left the divided clock's registers unclocked.
     - serious
     - One clock for every register (R2). The SDC and the flow script are not
       built yet.
     - flow rows, pending.
   * - R8
     - All level-1 muxes shared code[6], so even and odd taps drove different
       loads and coarse steps alternated.
     - moderate
     - Off-path muxes are off. A tap paired with the selected one still saw a
       conducting mux's Cgd, so each mux pair device has a dummy that cancels
       it.
     - delay bench coarse sweep (largest coarse step); the per-tap model is
       not built yet.
   * - R9
     - The bias-loop bench loaded vbn with 16 tails instead of the whole macro.
     - moderate
     - The top cell holds the replica and its join; the bias_loop bench opens
       the loop there and loads vbn with the whole core at code (3, 32).
     - bias_loop bench (phase_margin_deg) at every corner.
   * - R10
     - The start-up bench counted settling from t = 0.
     - moderate
     - settle_ns counts from the end of the later ramp, in both power-up
       orders, on the whole macro.
     - startup bench (settle_ns) at every corner.
   * - R11
     - The search run was costed at 5 minutes, so CI came near its aim before
       extraction.
     - moderate
     - The fine sweep runs on a short path; only coarse codes and (7, 63) use
       the whole path.
     - per-bench run times of the CI run, in the README: the search run is
       the longest at up to 15 minutes, and the whole run took 21 minutes on
       8 cores (about 85 minutes on 2 is an estimate, not a run).
   * - C1
     - The search bench re-centred the reference at every corner, which hid
       the main path's insertion delay.
     - serious
     - The reference arrival is one nominal figure for every corner, stated
       in the datasheet, and the search bench moves it 30 ps each way without
       calibration. The delay bench prints the window of arrivals that each
       corner can align.
     - search rows at every corner; delay bench arrival_min_ps and
       arrival_max_ps.
   * - C2
     - load and code_in entered the controller's clock domain unsynchronised,
       so a mixture of old and new code bits could be kept.
     - serious
     - load passes a two-flop synchroniser, and code_in is taken once, on the
       synchronised rising edge of load. code_in must be stable from before
       load rises until load falls, and load must stay high for at least four
       ctrl_clk cycles.
     - RTL smoke test: load at eight phases with code_in changing 40 ps to
       100 ps around load's falling edge.
