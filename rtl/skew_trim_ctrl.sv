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

    // A window runs from the code or swap change (slot 0) to the registered
    // vote (slot 7); the next change is made one cycle later. The vote takes
    // the compares 2.5, 3.5 and 4.5 ns after the change, or those one cycle
    // earlier if early settles after the sampling edge.
    localparam logic [2:0] VOTE_SLOT = 3'd7;
    localparam logic [2:0] LAST_SLOT = 3'd7;

    typedef enum logic [2:0] {
        IDLE,
        COARSE,
        FINE_STRAIGHT,
        FINE_SWAPPED,
        AVERAGE
    } phase_t;

    phase_t      phase;
    logic [2:0]  slot;
    logic [2:0]  bit_index;
    logic        vote;
    logic        straight_vote;
    logic [5:0]  first_fine;
    logic [2:0]  coarse;
    logic [5:0]  fine;

    // Synchronise the asynchronous inputs
    // early is the arbiter's output and changes once a cycle, half a period
    // away from this clock's edge; start and load come from a host clock.
    logic [1:0] early_sync;
    logic [1:0] early_history;
    logic [2:0] start_sync;
    logic [2:0] load_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early_sync    <= '0;
            early_history <= '0;
            start_sync    <= '0;
            load_sync     <= '0;
        end else begin
            early_sync    <= {early_sync[0], early};
            early_history <= {early_history[0], early_sync[1]};
            start_sync    <= {start_sync[1:0], start};
            load_sync     <= {load_sync[1:0], load};
        end
    end

    wire start_rise = start_sync[1] & ~start_sync[2];
    wire load_rise  = load_sync[1] & ~load_sync[2];

    // Majority of the last three compares, corrected for the crossbar
    wire majority = (early_sync[1] & early_history[0]) | (early_sync[1] & early_history[1])
                  | (early_history[0] & early_history[1]);
    wire main_early = majority ^ swap;

    // Successive approximation: a bit tried and judged early is kept
    wire [5:0] fine_bit = 6'b1 << bit_index;
    wire [2:0] coarse_bit = 3'b1 << bit_index;
    wire [6:0] fine_sum = {1'b0, first_fine} + {1'b0, fine} + 7'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            slot          <= '0;
            bit_index     <= '0;
            vote          <= 1'b0;
            straight_vote <= 1'b0;
            first_fine    <= '0;
            coarse        <= '0;
            fine          <= '0;
            swap          <= 1'b0;
            done          <= 1'b0;
            saturated     <= 1'b0;
        end else begin
            if (phase != IDLE && phase != AVERAGE)
                slot <= (slot == LAST_SLOT) ? '0 : slot + 3'd1;
            if (slot == VOTE_SLOT - 3'd1)
                vote <= main_early;

            case (phase)
                IDLE: begin
                    if (load_rise) begin
                        // code_in is stable while load is high, so it is taken once
                        {coarse, fine} <= code_in;
                        done           <= 1'b0;
                        saturated      <= 1'b0;
                    end else if (start_rise) begin
                        phase     <= COARSE;
                        slot      <= '0;
                        bit_index <= 3'd2;
                        coarse    <= 3'b100;
                        fine      <= '0;
                        swap      <= 1'b0;
                        done      <= 1'b0;
                        saturated <= 1'b0;
                    end
                end

                // Judge each coarse trial straight, then swapped
                COARSE: begin
                    if (slot == LAST_SLOT) begin
                        if (!swap) begin
                            straight_vote <= vote;
                            swap          <= 1'b1;
                        end else begin
                            swap <= 1'b0;
                            if (bit_index == 0) begin
                                coarse    <= (straight_vote & vote) ? coarse : coarse & ~coarse_bit;
                                phase     <= FINE_STRAIGHT;
                                bit_index <= 3'd5;
                                fine      <= 6'b100000;
                            end else begin
                                coarse    <= ((straight_vote & vote) ? coarse : coarse & ~coarse_bit) | (coarse_bit >> 1);
                                bit_index <= bit_index - 3'd1;
                            end
                        end
                    end
                end

                // Search the fine code twice, with the coarse code kept
                FINE_STRAIGHT, FINE_SWAPPED: begin
                    if (slot == LAST_SLOT) begin
                        if (bit_index == 0) begin
                            if ((fine & ~fine_bit) == 6'd0 && !vote || (fine | fine_bit) == 6'd63 && vote)
                                saturated <= 1'b1;
                            if (phase == FINE_STRAIGHT) begin
                                first_fine <= vote ? fine : fine & ~fine_bit;
                                phase      <= FINE_SWAPPED;
                                bit_index  <= 3'd5;
                                fine       <= 6'b100000;
                                swap       <= 1'b1;
                            end else begin
                                fine  <= vote ? fine : fine & ~fine_bit;
                                phase <= AVERAGE;
                                swap  <= 1'b0;
                            end
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            fine      <= (vote ? fine : fine & ~fine_bit) | (fine_bit >> 1);
                        end
                    end
                end

                AVERAGE: begin
                    fine  <= fine_sum[6:1];
                    done  <= 1'b1;
                    phase <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

    assign code = {coarse, fine};
    assign busy = phase != IDLE;

endmodule
