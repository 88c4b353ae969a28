// Skew-trim search controller

`timescale 1ps / 1ps

module skew_trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [8:0] code_in,
    input  logic       early,
    output logic [8:0] code,
    output logic       swap,
    output logic       busy,
    output logic       done,
    output logic       saturated
);

    // Slots of the window, Gray coded
    localparam logic [2:0] SLOT_FIRST = 3'b000;
    localparam logic [2:0] SLOT_VOTE  = 3'b101;
    localparam logic [2:0] SLOT_LAST  = 3'b100;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] start_sync;
    logic [2:0] load_sync;
    logic [2:0] slot;
    logic [2:0] next_slot;

    logic       counting;
    logic       finishing;
    logic       coarse_swapped;
    logic       fine_window;
    logic       first_window;
    logic       last_window;

    logic       coarse_phase;
    logic       fine_phase;
    logic       straight_vote;

    logic [2:0] coarse_trial;
    logic [5:0] fine_trial;

    logic       early_first;
    logic       early_second;
    logic       early_oldest;
    logic       straight_counts;
    logic       swapped_counts;
    logic       if_early;
    logic       if_late;

    logic       judged_coarse;
    logic       judged_fine;
    logic       judged_first;
    logic       fine_floor;
    logic       fine_ceiling;
    logic [2:0] coarse_kept;
    logic [5:0] fine_kept;
    logic       last_trial_bit;

    logic [2:0] coarse;
    logic [5:0] fine;
    logic [5:0] first_fine;
    logic [5:0] partial_sum;
    logic [5:1] carries;
    logic [5:1] trailing_ones;
    logic [5:0] mean;

    wire [8:0] trial = {coarse_trial, fine_trial};
    wire [9:0] below = {1'b0, trial};

    wire idle       = ~busy;
    wire load_rise  = load_sync[1] & ~load_sync[2];
    wire start_rise = start_sync[1] & ~start_sync[2];
    wire take       = idle & (load_rise | start_rise);
    wire take_load  = idle & load_rise;
    wire take_start = idle & start_rise & ~load_rise;
    wire last_slot  = slot == SLOT_LAST;

    // Count slots while searching
    always_comb begin
        case (slot)
            3'b000:  next_slot = 3'b001;
            3'b001:  next_slot = 3'b011;
            3'b011:  next_slot = 3'b010;
            3'b010:  next_slot = 3'b110;
            3'b110:  next_slot = 3'b111;
            3'b111:  next_slot = 3'b101;
            3'b101:  next_slot = 3'b100;
            default: next_slot = 3'b000;
        endcase
    end

    // Synchroniser clock
    // The synchronisers are read only while idle, so their clock stops during a
    // search. It runs again from the last window on, so that by the time busy
    // falls they hold the same three samples as an ungated chain would.
    logic sync_clk;
    wire  sync_enable = idle | last_window | finishing;

    sg13g2_lgcp_1 sync_gate (.CLK(clk), .GATE(sync_enable), .GCLK(sync_clk));

    // Release reset on a clock edge
    // rst_n is asserted at once and released two edges later, so that no
    // register leaves reset on the edge where rst_n rises. Reset clears busy,
    // which opens the synchroniser clock for the release.
    always_ff @(posedge sync_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Synchronisers
    always_ff @(posedge sync_clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= '0;
            load_sync  <= '0;
        end else begin
            start_sync <= {start_sync[1:0], start};
            load_sync  <= {load_sync[1:0], load};
        end
    end

    // Slot counter and busy
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            slot <= SLOT_FIRST;
            busy <= 1'b0;
        end else begin
            slot <= counting ? next_slot : SLOT_FIRST;
            busy <= busy ? ~finishing : start_rise & ~load_rise;
        end
    end

    // Clock gates
    // Every other register changes at most once a window and is clocked only on
    // the edges where it may change. Each enable is a flag of the window in
    // progress against the slot count, and the flags sit on a gate of their own,
    // because a gated flag reaches the gates one gate delay late.
    wire control_enable = take | (counting & last_slot) | finishing;
    wire coarse_enable  = take | (coarse_swapped & last_slot);
    wire fine_enable    = take | (fine_window & last_slot) | finishing;
    wire first_enable   = first_window & last_slot;
    wire sample_enable  = counting & slot[1];
    wire vote_enable    = counting & (slot == SLOT_VOTE);

    logic flag_clk;
    logic control_clk;
    logic coarse_clk;
    logic fine_clk;
    logic trial_clk;
    logic first_clk;
    logic sample_clk;
    logic vote_clk;
    logic kept_clk;
    logic sum_clk;
    logic carry_clk;
    logic ones_clk;
    logic mean_clk;

    sg13g2_lgcp_1 flag_gate    (.CLK(clk), .GATE(control_enable), .GCLK(flag_clk));
    sg13g2_lgcp_1 control_gate (.CLK(clk), .GATE(control_enable), .GCLK(control_clk));
    sg13g2_lgcp_1 coarse_gate  (.CLK(clk), .GATE(coarse_enable),  .GCLK(coarse_clk));
    sg13g2_lgcp_1 fine_gate    (.CLK(clk), .GATE(fine_enable),    .GCLK(fine_clk));
    sg13g2_lgcp_1 trial_gate   (.CLK(clk), .GATE(fine_enable),    .GCLK(trial_clk));
    sg13g2_lgcp_1 first_gate   (.CLK(clk), .GATE(first_enable),   .GCLK(first_clk));
    sg13g2_lgcp_1 sample_gate  (.CLK(clk), .GATE(sample_enable),  .GCLK(sample_clk));
    sg13g2_lgcp_1 vote_gate    (.CLK(clk), .GATE(vote_enable),    .GCLK(vote_clk));
    sg13g2_lgcp_1 kept_gate    (.CLK(clk), .GATE(vote_enable),    .GCLK(kept_clk));
    sg13g2_lgcp_1 sum_gate     (.CLK(clk), .GATE(last_window),    .GCLK(sum_clk));
    sg13g2_lgcp_1 carry_gate   (.CLK(clk), .GATE(last_window),    .GCLK(carry_clk));
    sg13g2_lgcp_1 ones_gate    (.CLK(clk), .GATE(last_window),    .GCLK(ones_clk));
    sg13g2_lgcp_1 mean_gate    (.CLK(clk), .GATE(last_window),    .GCLK(mean_clk));

    // Flags of the window in progress
    // Every flag is zero while idle, so the first window's flags follow from
    // the idle state.
    always_ff @(posedge flag_clk or negedge reset_n) begin
        if (!reset_n) begin
            counting       <= 1'b0;
            finishing      <= 1'b0;
            coarse_swapped <= 1'b0;
            fine_window    <= 1'b0;
            first_window   <= 1'b0;
            last_window    <= 1'b0;
        end else begin
            counting       <= busy ? counting & ~last_window : ~load_rise;
            finishing      <= last_window;
            coarse_swapped <= coarse_phase & ~swap;
            fine_window    <= (coarse_phase & coarse_trial[0]) | (fine_phase & ~last_window);
            first_window   <= fine_phase & ~swap & fine_trial[1];
            last_window    <= fine_phase & swap & fine_trial[1];
        end
    end

    // Search state
    always_ff @(posedge control_clk or negedge reset_n) begin
        if (!reset_n) begin
            coarse_phase  <= 1'b0;
            fine_phase    <= 1'b0;
            swap          <= 1'b0;
            straight_vote <= 1'b0;
            saturated     <= 1'b0;
            done          <= 1'b0;
        end else begin
            coarse_phase  <= busy ? coarse_phase & ~(swap & coarse_trial[0]) : ~load_rise;
            fine_phase    <= (coarse_phase & swap & coarse_trial[0]) | (fine_phase & ~last_window);
            swap          <= swap ^ (coarse_phase | fine_trial[0]);
            straight_vote <= judged_coarse;
            saturated     <= busy & (saturated | (judged_coarse ? fine_ceiling : fine_floor));
            done          <= busy & finishing;
        end
    end

    // Trial bits
    always_ff @(posedge coarse_clk or negedge reset_n) begin
        if (!reset_n)
            coarse_trial <= '0;
        else
            coarse_trial <= {take_start, busy & coarse_trial[2], busy & coarse_trial[1]};
    end

    // last_trial_bit is fine_trial[0] outside the first pass's last window,
    // where that trial bit is not kept.
    always_ff @(posedge trial_clk or negedge reset_n) begin
        if (!reset_n) begin
            fine_trial     <= '0;
            last_trial_bit <= 1'b0;
        end else begin
            fine_trial     <= {6{busy}} & {coarse_trial[0] | first_window, fine_trial[5:1]};
            last_trial_bit <= busy & fine_trial[1] & ~(fine_phase & ~swap);
        end
    end

    // Sample early in slots 2 to 5
    // The vote takes the samples of the edges 3, 4 and 5 ns after the change.
    // The first two are combined one slot ahead into the vote for either value
    // of the third, with the crossbar undone, so the registered vote is a
    // multiplexer on the last sample. In the coarse pass the swapped vote counts
    // only where the straight one called the main edge early.
    wire counts    = straight_vote | ~coarse_swapped;
    wire any_early = early_oldest | early_second;
    wire all_early = early_oldest & early_second;

    always_ff @(posedge sample_clk or negedge reset_n) begin
        if (!reset_n) begin
            early_first     <= 1'b0;
            early_second    <= 1'b0;
            early_oldest    <= 1'b0;
            straight_counts <= 1'b0;
            swapped_counts  <= 1'b0;
            if_early        <= 1'b0;
            if_late         <= 1'b0;
        end else begin
            early_first     <= early;
            early_second    <= early_first;
            early_oldest    <= early_second;
            straight_counts <= counts & ~swap;
            swapped_counts  <= counts & swap;
            if_early        <= (straight_counts & any_early) | (swapped_counts & ~any_early);
            if_late         <= (straight_counts & all_early) | (swapped_counts & ~all_early);
        end
    end

    // Vote, saturation compare and the code kept whatever the vote
    // The vote is copied for each group that reads it, to keep its fanout low.
    // The block is kept, because synthesis would merge the equal copies.
    wire last_trial = first_window | last_window;
    wire judged     = early_second ? if_early : if_late;

    (* keep *)
    always_ff @(posedge vote_clk or negedge reset_n) begin
        if (!reset_n) begin
            judged_coarse <= 1'b0;
            coarse_kept     <= '0;
            judged_fine   <= 1'b0;
            judged_first  <= 1'b0;
            fine_floor    <= 1'b0;
            fine_ceiling  <= 1'b0;
        end else begin
            judged_coarse <= judged;
            judged_fine   <= judged;
            judged_first  <= judged;
            fine_floor    <= last_trial & (fine[5:1] == 5'd0) & (coarse == 3'd0);
            fine_ceiling  <= last_trial & (fine[5:1] == 5'd31);
            coarse_kept     <= (coarse & ~coarse_trial) | below[9:7];
        end
    end

    // The trial bit is cleared and the bit below set; the first pass ends back
    // at the first fine trial (100000).
    always_ff @(posedge kept_clk or negedge reset_n) begin
        if (!reset_n)
            fine_kept <= '0;
        else
            fine_kept <= first_window ? 6'b100000 : (fine & ~fine_trial) | below[6:1];
    end

    // Code
    // At a decision the code is the kept code with the trial bit if it was
    // judged early. A start clears it to its first trial, a load takes code_in,
    // and the edge after the last decision takes the mean.
    wire [5:0] fine_trial_kept = {fine_trial[5:1], last_trial_bit};

    always_ff @(posedge coarse_clk or negedge reset_n) begin
        if (!reset_n)
            coarse <= '0;
        else
            coarse <= ({3{counting}} & coarse_kept) | ({3{judged_coarse}} & coarse_trial)
                    | ({3{take_load}} & code_in[8:6]) | {take_start, 2'b00};
    end

    always_ff @(posedge fine_clk or negedge reset_n) begin
        if (!reset_n)
            fine <= '0;
        else
            fine <= ({6{counting}} & fine_kept) | ({6{judged_fine}} & fine_trial_kept)
                  | ({6{take_load}} & code_in[5:0]) | ({6{finishing}} & mean);
    end

    // First pass result
    always_ff @(posedge first_clk or negedge reset_n) begin
        if (!reset_n)
            first_fine <= '0;
        else
            first_fine <= (fine & ~fine_trial) | ({6{judged_first}} & fine_trial);
    end

    // Mean of both passes
    // (f1 + f2 + 1) >> 1 equals first_fine[5:1] + fine[5:1], plus one where f1
    // or the last vote is odd. In the last window the two halves are added in
    // carry-save form, one level per slot, so that no adder has to settle in one
    // cycle: slot 0 loads them, slots 1 to 5 move the carries up, slot 6 finds
    // the run of trailing ones, and slot 7 adds the one.
    wire [4:0] first_high = first_fine[5:1];
    wire [4:0] fine_high  = fine[5:1];
    wire       increment  = first_fine[0] | judged_first;

    wire load_sum = slot == SLOT_FIRST;

    always_ff @(posedge sum_clk or negedge reset_n) begin
        if (!reset_n)
            partial_sum <= '0;
        else
            partial_sum <= load_sum ? {1'b0, first_high ^ fine_high} : partial_sum ^ {carries, 1'b0};
    end

    always_ff @(posedge carry_clk or negedge reset_n) begin
        if (!reset_n)
            carries <= '0;
        else
            carries <= load_sum ? first_high & fine_high : {partial_sum[4:1] & carries[4:1], 1'b0};
    end

    always_ff @(posedge ones_clk or negedge reset_n) begin
        if (!reset_n)
            trailing_ones <= '0;
        else
            trailing_ones <= {&partial_sum[4:0], &partial_sum[3:0], &partial_sum[2:0],
                              &partial_sum[1:0], partial_sum[0]};
    end

    always_ff @(posedge mean_clk or negedge reset_n) begin
        if (!reset_n)
            mean <= '0;
        else
            mean <= increment ? partial_sum ^ {trailing_ones, 1'b1} : partial_sum;
    end

    assign code = {coarse, fine};

endmodule
