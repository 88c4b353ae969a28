Design review
=============

The plan of the macro was reviewed before design by reviewers who had no part
in it. Each finding below names the case that failed, its severity, what was
built, and the run that covers it. Findings R1 to R11 come from the first
review of the plan; C1 and C2 come from a second review of the plan and the
specification. F1 to F9 come from the review of the first cut's results, V1
to V12 from the review of the plan's revision after the first cut, D1 and
D2 from a review of the landed design's benches and documents, D3 from a
run of the whole path at a crossing of the specification's ranges, and D4 from
the model bench's deck rerun at a finer step. Where a run
is named, it is a bench of ``signoff/skew_trim.toml`` or
``signoff/fine_delay.toml`` or a project test, and the figures it gave are in
the README's results table.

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
       vote registered at cycle 7, next change at cycle 8 (see F5).
     - search rows cycles_early and cycles_late; RTL smoke test, which checks
       148 cycles from start to done; logic bench over the model (148 cycles
       on every parameter set, with start at twelve phases of ctrl_clk, and
       150 where start is held high through the reset synchroniser's release).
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
     - Every unit in fine_delay is 1.4 x 1.4 um (1.96 um2).
     - signoff drc of the drawn fine_delay (signoff/fine_delay.toml).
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
     - RTL smoke test with offsets of +-4 ps across every tap; logic bench
       with offsets of either sign up to each parameter set's tolerance
       across coarse boundaries, and one beyond it.
   * - R7
     - The flow's SDC left the divided clock's registers unclocked.
     - serious
     - One clock for every register (R2), and the clock gates' outputs are
       derived from it, so the SDC declares one clock on clk at 1 GHz. The
       flow's report step runs check_setup for unclocked registers and
       unconstrained endpoints and stops on any (flow/report.tcl). An SDC
       without the clock was tried once by hand and stopped the run with 101
       lines reported; no test repeats that.
     - bench flow (setup and hold slack at slow and fast, route violations,
       controller power).
   * - R8
     - All level-1 muxes shared code[6], so even and odd taps drove different
       loads and coarse steps alternated.
     - moderate
     - Off-path muxes are off. A tap paired with the selected one still saw a
       conducting mux's Cgd, so each mux pair device has a dummy that cancels
       it.
     - delay bench coarse sweep (largest coarse step); model bench, whose
       per-tap delays are timed through the mux tree on the main path.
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
   * - F1
     - The jitter bench counted out_stage as its input-referred noise to
       10 GHz over the fine buffer's slope, most of it above the stage's
       bandwidth, and held the inverters railed at a balanced input.
     - serious
     - benches/jitter.py runs .noise on the whole macro at the input offset
       that puts clk_out at vdd/2, and counts each gain stage with its own
       devices' generators at its own node, over that node's slope at code
       (7, 63). out_stage counts its converter at swing (with the mirror) and
       each inverter at its output.
     - jitter bench at every corner; the three attempts in the design notes;
       tests/test_benches.py (noise reading).
   * - F2
     - mc_fine_over_coarse divided one sample's fine range by another
       sample's coarse step, because two decks drew their own mismatch.
     - serious
     - The delay bench measures the taps and the fine sweep in one deck on
       the whole path, so every sample is paired with itself.
     - delay bench, mc rows at ss_cold with 16 samples.
   * - F3
     - The delay bench held each whole-path code 2 ns while the mux tails were
       still about 1 ps off after a coarse change at ss_cold.
     - serious
     - Each coarse code is held 4 ns. A fine code is held 1 ns, or 2 ns where
       the change opens three or more bank switches (see the design notes).
     - delay bench at every corner; tests/test_benches.py (schedule).
   * - F4
     - The start-up bench took its band around vbn's own final value and
       clamped the figure at 0, so it could not fail on a wrong final state.
     - serious
     - An op at full supply gives the closed loop's operating point, the band
       is 2 % around it, and the run fails when vbn ends outside the band.
     - startup bench at every corner.
   * - F5
     - At ss, compares of 1 ps or less settled about 520 ps after the later
       edge, at ctrl_clk's rising edge, so the synchroniser could take the
       previous compare.
     - serious
     - The window is 8 cycles (148 cycles in all). ctrl_clk is delayed by two
       more kit inverters after ref_clk's inverter (about 85 ps at tt and
       140 ps at ss_cold), so every compare of 0.2 ps or more settles at
       least 100 ps before the synchroniser samples.
     - arbiter bench at every corner (early read from 100 ps before ctrl_clk
       rises); RTL smoke test (vote with late compares); search rows.
   * - F6
     - At the ff crossing with 1.08 V and 85 C the fine range was 1.285 times
       the largest coarse step.
     - serious
     - The drawn unit grew to 1.4 um, and the crossing now reads 1.43. It is
       a row of the project's configuration (fine_over_coarse_ff_hot_low).
       The ratio is lowest at ff_cold now (1.295, open), because out_stage's
       delay still grows with a slower input edge (design notes).
     - delay bench at ff_cold with 1.08 V and 85 C, and at ff_cold.
   * - F7
     - The datasheet said the two output stages' delays cancel in the
       comparison, but they see different input edges.
     - moderate
     - The datasheet states that the search aligns clk_out and ref_clk at the
       arbiter, and that every residual is stated there.
     - datasheet, section Reference arrival.
   * - F8
     - The arbiter's schematic and its 403-line bench were written by Python
       generators.
     - moderate
     - xschem/arbiter.sch is drawn by hand, benches/arbiter.sp is a plain
       deck that steps the skew with alterparam, and the generators are
       removed. The netlist is the first cut's device for device.
     - arbiter bench at every corner.
   * - F9
     - benches/delay.py and benches/jitter.py repeated the macro's fixture.
     - minor
     - sources.macro writes it once for both.
     - delay and jitter benches.
   * - V1
     - A 12 to 13 ps step at 0.85 mA needs a gain under 1.
     - serious
     - The line runs at 0.8 mA with 12u pairs, which keeps a gain of about
       1.2 and a step of about 21 ps. A cross-coupled cell was tried and gave
       a longer step and more jitter (design notes).
     - delay bench coarse sweep at every corner; delay_cell cell bench.
   * - V2
     - A fine range of 1.5 to 1.7 coarse steps at tt falls under 1.3 at the
       ff 1.08 V 85 C crossing, and 0.69 R dC cannot size the bank.
     - serious
     - The bank is sized from the steps measured at clk_out on the drawn,
       extracted block. Read settled, the ratio is 1.78 at tt and 1.43 at the
       crossing, but 1.295 at ff_cold (open), and the largest step is 0.86 ps
       at ss_hot (met). A bank 0.5 to 16 % larger would meet both, an
       estimate not yet drawn (design notes).
     - delay bench fine_over_coarse at every corner and at the crossing row;
       mc_fine_over_coarse.
   * - V3
     - out_stage was carried at 50 fs at 0.5 mA.
     - serious
     - out_stage was rebuilt and measured per gain stage: about 210 fs at tt
       and 280 fs at ss_hot at 0.99 mA with the schematic bank, and 250 and
       330 fs behind the drawn bank's slower edge, so the jitter row stays
       open.
     - jitter bench at every corner; out_stage cell benches.
   * - V4
     - More current in the same devices would take the tail headroom at ss_hot
       to about 36 mV.
     - serious
     - Every line pair and tail was widened with its current.
     - tail_headroom row at every corner.
   * - V5
     - mux_bias at 0.1 mA would leave vbm unsettled in the window.
     - serious
     - mux_bias runs at 0.3 mA (0.1 mA reference and six diode units).
     - search rows at every corner; power_analog.
   * - V6
     - The logic bench's 4 ps offsets exceed the tolerance (63 s - t_c)/2.
     - moderate
     - The logic bench's offsets follow each parameter set's tolerance
       (63 s - t_c)/2, and one case goes beyond it with its result stated.
     - logic bench.
   * - V7
     - Without the t7 dummy the total range at ff_cold came to about 84 ps.
     - moderate
     - t7 keeps a delay_cell input as load with its tail off.
     - delay bench total_range at ff_cold.
   * - V8
     - A near-17 ps step fixes R x C_bank, so the fine edge stays near
       3 mV/ps whatever the fine buffer's current.
     - serious
     - The fine buffer keeps 0.9 mA, and its edge at code 63 is about 2.1
       mV/ps at tt with the drawn bank, a little under the prediction.
     - jitter bench slope figures.
   * - V9
     - Neither budget case meets 150 fs at ss_hot.
     - serious
     - Three attempts are recorded in the design notes. The best is about
       310 fs at tt and 400 fs at ss_hot with the schematic bank, and 292 and
       364 fs with the drawn one and the line that keeps its swing, and the
       row stays open.
     - jitter bench at every corner.
   * - V10
     - out_stage's first stage needs 1.4 to 2 mA for 50 to 60 fs.
     - serious
     - out_stage's converter takes 0.8 mA, which the power row allows, and
       gives about 160 to 190 fs on its own.
     - out_stage cell benches; power_analog.
   * - V11
     - The line's slope falls from tap to tap, so s grows along the line.
     - serious
     - The slope is measured at every tap and mux output by the jitter bench
       (11 mV/ps at t0 down to 4.6 mV/ps after the last mux at tt). No cell
       that held it within 16 mW was found.
     - jitter bench slope figures.
   * - V12
     - A cross-coupled cell raises F and loses slew.
     - serious
     - The cross-coupled cell was tried at equal current and rejected,
       because its per-stage jitter rose from about 60 fs to over 100 fs.
     - design notes, Jitter attempts (exploration deck, not a project bench).
   * - D1
     - Fine steps and the model were read before the bias settled.
     - serious
     - The fine sweep and every model code are read settled (design notes,
       Delays read before they settled).
     - rows fine_step_settled, model_check_settled.
   * - D2
     - The datasheet was silent on power-up wait, stored codes, clk_out load
       and residual placement.
     - moderate
     - Each is stated in the datasheet.
     - datasheet, sections Ports, Production trim and Characteristics.
   * - D3
     - At ss, 1.08 V, 85 C and bcs passives the line's swing shrank and the
       search missed row (4).
     - serious
     - mux_bias saturated; the replica counts the off side; 10u tail units.
     - rows ending in _ss_bcs.
   * - D4
     - The model was fitted and checked on delays read at a 5 ps gear step,
       0.4 to 0.9 ps long.
     - serious
     - Read edges integrate at 2 ps (design notes, Model fitted on delays
       that moved with the step).
     - row model_step_converged.
