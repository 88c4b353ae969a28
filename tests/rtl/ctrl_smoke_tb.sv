// Controller smoke test

`timescale 1ps / 1ps

module ctrl_smoke_tb;

    localparam int PERIOD = 1000;
    localparam int OUTPUT_DELAY = 400;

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
    real reference_fs;
    real offset_fs;
    logic [8:0] seen_code;
    logic       seen_swap;
    time        changed_at;
    int         failures = 0;
    int         passes = 0;

    function automatic real main_delay(input logic [8:0] value);
        return tap_fs[value[8:6]] + step_fs * value[5:0];
    endfunction

    always #(PERIOD / 2) clk = ~clk;

    // Apply the controller's outputs after its clock-to-output delay
    always @(code or swap) begin
        seen_code <= #(OUTPUT_DELAY) code;
        seen_swap <= #(OUTPUT_DELAY) swap;
        changed_at = $time + OUTPUT_DELAY;
    end

    // Compare on the reference's rising edge, midway between controller edges
    // A compare within 600 ps of a change is corrupted, as the first one after a change can be.
    always @(negedge clk) begin
        #10;
        if ($time - changed_at < 600)
            early <= $urandom_range(1, 0);
        else if (!seen_swap)
            early <= main_delay(seen_code) + offset_fs < reference_fs;
        else
            early <= reference_fs + offset_fs < main_delay(seen_code);
    end

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) passes++;
        else begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // A listed miss is reported and kept, and does not fail the test
    task automatic listed(input string name, input bit ok, input string detail, input string reason);
        if (ok) passes++;
        else $display("listed miss %s: %s (%s)", name, detail, reason);
    endtask

    task automatic search(input real target_fs, input real offset, input string known = "");
        int cycles;
        bit started;
        real residual_fs;
        reference_fs = target_fs;
        offset_fs = offset;
        @(posedge clk) #100 start = 1'b1;
        cycles = 0;
        started = 1'b0;
        do begin
            @(posedge clk);
            cycles++;
            if (busy) begin
                start = 1'b0;
                started = 1'b1;
            end
        end while (!(started && done) && cycles < 400);
        residual_fs = main_delay(code) - target_fs;
        if (residual_fs < 0) residual_fs = -residual_fs;
        $display("search: target %0.1f ps, offset %0.1f ps, code %0d/%0d, residual %0.2f ps, %0d cycles, saturated %b",
                 target_fs / 1000.0, offset / 1000.0, code[8:6], code[5:0], residual_fs / 1000.0, cycles, saturated);
        if (known == "")
            check("residual", residual_fs <= 1000.0, $sformatf("%0.2f ps at target %0.1f ps", residual_fs / 1000.0, target_fs / 1000.0));
        else
            listed("residual", residual_fs <= 1000.0, $sformatf("%0.2f ps at target %0.1f ps", residual_fs / 1000.0, target_fs / 1000.0), known);
        check("cycles", cycles <= 160, $sformatf("%0d cycles", cycles));
        repeat (4) @(posedge clk);
    endtask

    initial begin
        // Check reset
        #2300;
        check("reset", ((^{code, swap, busy, done, saturated}) !== 1'bx), "an output is unknown in reset");
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        check("idle", ((^{code, swap, busy, done, saturated}) !== 1'bx) && !busy, "not idle after reset");

        // Search across the range, with arbiter offsets
        // A target within the arbiter's offset of code 0 saturates the swapped pass.
        foreach (tap_fs[tap]) begin
            search(tap_fs[tap] + 5200.0, 0.0);
            search(tap_fs[tap] + 11700.0, 4000.0);
            search(tap_fs[tap] + 2100.0, -4000.0, tap == 0 ? "target within the offset of the range's start" : "");
        end

        // Load with code_in skewed around the load edge, at several phases
        for (int phase = 0; phase < 1000; phase += 125) begin
            #(phase) code_in = 9'h0ff;
            #30 load = 1'b1;
            #(3 * PERIOD + 200);
            #40 code_in[3:0] = 4'h0;
            load = 1'b0;
            #60 code_in = 9'h000;
            repeat (6) @(posedge clk);
            check("load", code == 9'h0ff, $sformatf("code %h after load at phase %0d ps", code, phase));
        end

        $display("%0d passed, %0d failed", passes, failures);
        $finish;
    end

endmodule
