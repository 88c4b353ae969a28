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
    logic       start_first;
    logic       load_first;
    logic [2:1] start_sync;
    logic [2:1] load_sync;
    logic [2:0] slot;
    logic [2:0] next_slot;

    logic       finishing;
    logic       closing;
    logic       first_ending;
    logic       coarse_ending;
    logic       fine_ending;
    logic       coarse_swapped;
    logic       fine_window;
    logic       first_window;
    logic       last_window;

    logic       coarse_phase;
    logic       fine_phase;
    logic       crossed;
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
    logic       round_up;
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
    wire counting   = busy & ~finishing;
    wire load_rise  = load_sync[1] & ~load_sync[2];
    wire start_rise = start_sync[1] & ~start_sync[2];
    wire take       = idle & (load_rise | start_rise);
    wire take_load  = idle & load_rise;
    wire take_start = idle & start_rise & ~load_rise;
    wire last_slot  = slot == SLOT_LAST;
    wire last_two   = slot[2] & ~slot[1];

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
    // The first synchroniser stages are read only while idle, so their clock
    // stops during a search. It runs in the last two slots of every window and
    // on the edge where busy falls, so that by then all three stages hold the
    // same samples as an ungated chain would.
    logic sync_clk;
    wire  sync_enable = idle | finishing | last_two;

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
    // The second and third stages take every edge, because the edge detection
    // behind them reaches the clock gates and busy in the same cycle.
    always_ff @(posedge sync_clk or negedge reset_n) begin
        if (!reset_n) begin
            start_first <= 1'b0;
            load_first  <= 1'b0;
        end else begin
            start_first <= start;
            load_first  <= load;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync <= '0;
            load_sync  <= '0;
        end else begin
            start_sync <= {start_sync[1], start_first};
            load_sync  <= {load_sync[1], load_first};
        end
    end

    // Slot counter, busy and the edge after the last window
    // The counter runs while busy and rests at SLOT_FIRST otherwise. After the
    // last window it steps once more, to 001, as busy falls, and returns to
    // SLOT_FIRST on the next edge, which no slot decode reads.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            slot      <= SLOT_FIRST;
            busy      <= 1'b0;
            finishing <= 1'b0;
        end else begin
            slot      <= busy ? next_slot : SLOT_FIRST;
            busy      <= busy ? ~finishing : start_rise & ~load_rise;
            finishing <= closing;
        end
    end

    // Window ends
    // Each of these is set in the last slot of a window of its kind, so that
    // the clock gates and finishing read a register instead of a flag and the
    // slot count.
    logic tail_clk;

    sg13g2_lgcp_1 tail_gate (.CLK(clk), .GATE(last_two), .GCLK(tail_clk));

    always_ff @(posedge tail_clk or negedge reset_n) begin
        if (!reset_n) begin
            closing       <= 1'b0;
            first_ending  <= 1'b0;
            coarse_ending <= 1'b0;
            fine_ending   <= 1'b0;
        end else begin
            closing       <= last_window & slot[0];
            first_ending  <= first_window & slot[0];
            coarse_ending <= coarse_swapped & slot[0];
            fine_ending   <= fine_window & slot[0];
        end
    end

    // Clock gates
    // Every other register changes at most once a window and is clocked only on
    // the edges where it may change. A gated register reaches its output one
    // gate delay after the ungated ones, which leaves no time for logic between
    // it and a GATE pin. So each enable is built from ungated registers, apart
    // from last_window and the window-end registers, which reach their gates
    // directly or through one OR. The slot decodes need no search flag, because
    // the slot counter rests outside a search.
    wire control_enable = take | last_slot | finishing;
    wire coarse_enable  = take | coarse_ending;
    wire fine_enable    = take | fine_ending | finishing;
    wire first_enable   = first_ending;
    wire sample_enable  = slot[1];
    wire vote_enable    = slot == SLOT_VOTE;

    logic flag_clk;
    logic control_clk;
    logic coarse_clk;
    logic fine_clk;
    logic trial_clk;
    logic fine_line_clk;
    logic coarse_line_clk;
    logic first_clk;
    logic sample_clk;
    logic vote_clk;
    logic kept_clk;
    logic sum_clk;
    logic carry_clk;
    logic ones_clk;
    logic mean_clk;

    sg13g2_lgcp_1 flag_gate        (.CLK(clk), .GATE(control_enable), .GCLK(flag_clk));
    sg13g2_lgcp_1 control_gate     (.CLK(clk), .GATE(control_enable), .GCLK(control_clk));
    sg13g2_lgcp_1 coarse_gate      (.CLK(clk), .GATE(coarse_enable),  .GCLK(coarse_clk));
    sg13g2_lgcp_1 fine_gate        (.CLK(clk), .GATE(fine_enable),    .GCLK(fine_clk));
    sg13g2_lgcp_1 trial_gate       (.CLK(clk), .GATE(fine_enable),    .GCLK(trial_clk));
    sg13g2_lgcp_1 fine_line_gate   (.CLK(clk), .GATE(fine_enable),    .GCLK(fine_line_clk));
    sg13g2_lgcp_1 coarse_line_gate (.CLK(clk), .GATE(coarse_enable),  .GCLK(coarse_line_clk));
    sg13g2_lgcp_1 first_gate       (.CLK(clk), .GATE(first_enable),   .GCLK(first_clk));
    sg13g2_lgcp_1 sample_gate      (.CLK(clk), .GATE(sample_enable),  .GCLK(sample_clk));
    sg13g2_lgcp_1 vote_gate        (.CLK(clk), .GATE(vote_enable),    .GCLK(vote_clk));
    sg13g2_lgcp_1 kept_gate        (.CLK(clk), .GATE(vote_enable),    .GCLK(kept_clk));
    sg13g2_lgcp_1 sum_gate         (.CLK(clk), .GATE(last_window),    .GCLK(sum_clk));
    sg13g2_lgcp_1 carry_gate       (.CLK(clk), .GATE(last_window),    .GCLK(carry_clk));
    sg13g2_lgcp_1 ones_gate        (.CLK(clk), .GATE(last_window),    .GCLK(ones_clk));
    sg13g2_lgcp_1 mean_gate        (.CLK(clk), .GATE(last_window),    .GCLK(mean_clk));

    // Flags of the window in progress
    // Every flag is zero while idle, so the first window's flags follow from
    // the idle state.
    always_ff @(posedge flag_clk or negedge reset_n) begin
        if (!reset_n) begin
            coarse_swapped <= 1'b0;
            fine_window    <= 1'b0;
            first_window   <= 1'b0;
            last_window    <= 1'b0;
        end else begin
            coarse_swapped <= coarse_phase & ~crossed;
            fine_window    <= (coarse_phase & coarse_trial[0]) | (fine_phase & ~last_window);
            first_window   <= fine_phase & ~crossed & fine_trial[1];
            last_window    <= fine_phase & crossed & fine_trial[1];
        end
    end

    // Search state
    wire next_crossed = crossed ^ (coarse_phase | fine_trial[0]);

    always_ff @(posedge control_clk or negedge reset_n) begin
        if (!reset_n) begin
            coarse_phase  <= 1'b0;
            fine_phase    <= 1'b0;
            crossed       <= 1'b0;
            straight_vote <= 1'b0;
            saturated     <= 1'b0;
            done          <= 1'b0;
        end else begin
            coarse_phase  <= busy ? coarse_phase & ~(crossed & coarse_trial[0]) : ~load_rise;
            fine_phase    <= (coarse_phase & crossed & coarse_trial[0]) | (fine_phase & ~last_window);
            crossed       <= next_crossed;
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
            last_trial_bit <= busy & fine_trial[1] & ~(fine_phase & ~crossed);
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
            straight_counts <= counts & ~crossed;
            swapped_counts  <= counts & crossed;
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
    // at the first fine trial (100000). round_up is the mean's carry in, taken
    // here so that the mean register reads a single registered select.
    always_ff @(posedge kept_clk or negedge reset_n) begin
        if (!reset_n) begin
            fine_kept <= '0;
            round_up  <= 1'b0;
        end else begin
            fine_kept <= first_window ? 6'b100000 : (fine & ~fine_trial) | below[6:1];
            round_up  <= first_fine[0] | judged;
        end
    end

    // Code
    // At a decision the code is the kept code with the trial bit if it was
    // judged early. A start clears it to its first trial, a load takes code_in,
    // and the edge after the last decision takes the mean.
    wire [5:0] fine_trial_kept = {fine_trial[5:1], last_trial_bit};

    wire [2:0] next_coarse = ({3{counting}} & coarse_kept) | ({3{judged_coarse}} & coarse_trial)
                           | ({3{take_load}} & code_in[8:6]) | {take_start, 2'b00};
    wire [5:0] next_fine   = ({6{counting}} & fine_kept) | ({6{judged_fine}} & fine_trial_kept)
                           | ({6{take_load}} & code_in[5:0]) | ({6{finishing}} & mean);

    always_ff @(posedge coarse_clk or negedge reset_n) begin
        if (!reset_n)
            coarse <= '0;
        else
            coarse <= next_coarse;
    end

    always_ff @(posedge fine_clk or negedge reset_n) begin
        if (!reset_n)
            fine <= '0;
        else
            fine <= next_fine;
    end

    // Code and swap ports
    // The ports have registers of their own that drive nothing else, so that
    // the internal fanout of the code stays off the clock-to-code path. swap
    // shares the flags' gate, which has room for it.
    always_ff @(posedge flag_clk or negedge reset_n) begin
        if (!reset_n)
            swap <= 1'b0;
        else
            swap <= next_crossed;
    end

    always_ff @(posedge fine_line_clk or negedge reset_n) begin
        if (!reset_n)
            code[5:0] <= '0;
        else
            code[5:0] <= next_fine;
    end

    always_ff @(posedge coarse_line_clk or negedge reset_n) begin
        if (!reset_n)
            code[8:6] <= '0;
        else
            code[8:6] <= next_coarse;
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
            mean <= round_up ? partial_sum ^ {trailing_ones, 1'b1} : partial_sum;
    end

endmodule
