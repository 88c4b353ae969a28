// Controller activity during one search

`timescale 1ps / 1ps

module activity_tb;

    localparam int PERIOD = 1000;
    localparam int CYCLE_LIMIT = 400;
    localparam real REFERENCE_FS = 47300.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       load = 1'b0;
    logic [8:0] code_in = '0;
    logic       early = 1'b0;
    wire  [8:0] code;
    wire        swap, busy, done, saturated;

    skew_trim_ctrl dut (.*);

    // Delay line and arbiter stand-ins, in fs
    real tap_fs [8] = '{0.0, 13500.0, 26200.0, 39500.0, 52300.0, 65800.0, 78400.0, 91600.0};
    real step_fs = 400.0;
    logic [8:0] line_code = '0;
    logic       line_swap = 1'b0;
    int         cycles = 0;

    always #(PERIOD / 2) clk = ~clk;

    // Let code and swap reach the line one period late
    always @(code) line_code <= #(PERIOD) code;
    always @(swap) line_swap <= #(PERIOD) swap;

    // Decide on the falling edge, as the arbiter does
    always @(negedge clk) begin
        #10;
        early <= ((tap_fs[line_code[8:6]] + step_fs * line_code[5:0]) < REFERENCE_FS) ^ line_swap;
    end

    always @(posedge clk) if (busy) cycles++;

    initial begin
        // Reset, then one search from its synchronised start
        repeat (4) @(posedge clk);
        #200 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        $dumpfile(`VCD_FILE);
        $dumpvars(0, dut);
        #200 start = 1'b1;
        repeat (4) @(posedge clk);
        #200 start = 1'b0;
        fork
            wait (done);
            repeat (CYCLE_LIMIT) @(posedge clk);
        join_any
        if (!done) begin
            $display("activity: no done after %0d cycles", CYCLE_LIMIT);
            $finish;
        end
        @(posedge clk);
        $dumpoff;
        $display("activity: search done code %0d/%0d cycles %0d saturated %b at %0t ps",
                 code[8:6], code[5:0], cycles, saturated, $time);
        $finish;
    end

endmodule
