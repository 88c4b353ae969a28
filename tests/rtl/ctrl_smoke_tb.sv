// Controller smoke test

`timescale 1ps / 1ps

module ctrl_smoke_tb;

    localparam int PERIOD = 1000;
    localparam int OUTPUT_DELAY = 400;
    localparam int SEARCH_CYCLES = 148;
    localparam int CYCLE_LIMIT = 160;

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
    bit  late_arbiter = 1'b0;
    int  stuck = -1;
    int  edges = 0;
    int  launched;
    logic [8:0] seen_code;
    logic       seen_swap;
    time        changed_at;
    time        age;
    int         failures = 0;
    int         passes = 0;

    function automatic real main_delay(input logic [8:0] value);
        return tap_fs[value[8:6]] + step_fs * value[5:0];
    endfunction

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) edges++;

    // Apply the controller's outputs after its clock-to-output delay
    always @(code or swap) begin
        seen_code <= #(OUTPUT_DELAY) code;
        seen_swap <= #(OUTPUT_DELAY) swap;
        changed_at = $time;
    end

    function automatic logic true_early();
        if (!seen_swap)
            return main_delay(seen_code) + offset_fs < reference_fs;
        return reference_fs + offset_fs < main_delay(seen_code);
    endfunction

    // Compare on the reference's rising edge, midway between controller edges
    // Compares that the vote must not use read inverted, and so does the one at 3.5 ns,
    // so that a vote over any other three compares of the window goes wrong. A late
    // arbiter settles after the sampling edge, so the vote takes compares one cycle
    // earlier and the one at 1.5 ns is then read right.
    always @(negedge clk) begin
        age = $time - changed_at;
        if (late_arbiter) #520;
        else #10;
        if (stuck >= 0)
            early <= stuck[0];
        else if (age < 1500 || age == 3500 || (age > 4500 && age < 8 * PERIOD))
            early <= ~true_early();
        else if (age == 1500 && !late_arbiter)
            early <= ~true_early();
        else
            early <= true_early();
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
        // Count the edges from start up to the one that sets done
        do begin
            @(posedge clk);
            #1;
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
        check("cycles", cycles == SEARCH_CYCLES && cycles <= CYCLE_LIMIT, $sformatf("%0d cycles", cycles));
        repeat (4) @(posedge clk);
    endtask

    // Start a search and wait for busy
    task automatic launch(input real target_fs);
        reference_fs = target_fs;
        offset_fs = 0.0;
        @(posedge clk) #100 start = 1'b1;
        launched = edges;
        wait (busy);
        @(posedge clk) #100 start = 1'b0;
    endtask

    // Count the edges from start up to the one that sets done
    task automatic finish(output int cycles);
        while (!done && edges - launched < 400) begin
            @(posedge clk);
            #1;
        end
        cycles = edges - launched;
    endtask

    // Search with no reference edge, early stuck at one level
    task automatic stuck_search(input int level);
        int cycles;
        stuck = level;
        launch(50000.0);
        finish(cycles);
        check("stuck", saturated && done && cycles == SEARCH_CYCLES,
              $sformatf("early stuck at %0d: saturated %b, code %0d/%0d, %0d cycles", level, saturated, code[8:6], code[5:0], cycles));
        stuck = -1;
        repeat (4) @(posedge clk);
    endtask

    // Raise start and load again while a search runs
    task automatic disturbed_search(input real target_fs);
        int cycles;
        real residual_fs;
        logic [8:0] result;
        launch(target_fs);
        repeat (40) @(posedge clk);
        #300 start = 1'b1;
        repeat (20) @(posedge clk);
        #200 code_in = 9'h155;
        load = 1'b1;
        repeat (6) @(posedge clk);
        #100 load = 1'b0;
        code_in = 9'h000;
        repeat (20) @(posedge clk);
        #400 start = 1'b0;
        finish(cycles);
        result = code;
        residual_fs = main_delay(code) - target_fs;
        if (residual_fs < 0) residual_fs = -residual_fs;
        check("disturbed", residual_fs <= 1000.0 && cycles == SEARCH_CYCLES,
              $sformatf("residual %0.2f ps after %0d cycles with start and load raised while busy", residual_fs / 1000.0, cycles));
        repeat (20) @(posedge clk);
        check("ignored", !busy && done && code == result, "start or load raised while busy acted after the search");
    endtask

    // Reset in the middle of a search
    task automatic reset_search(input real target_fs);
        launch(target_fs);
        repeat (70) @(posedge clk);
        #250 rst_n = 1'b0;
        #10;
        check("mid reset", code == 9'd0 && !swap && !busy && !done && !saturated, "outputs not cleared by reset during a search");
        #1700 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        check("after reset", code == 9'd0 && !busy && !done && !saturated, "controller not idle after reset");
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

        // Repeat some searches with early settling after the sampling edge
        late_arbiter = 1'b1;
        foreach (tap_fs[tap]) begin
            if (tap % 3 == 1) begin
                search(tap_fs[tap] + 5200.0, 0.0);
                search(tap_fs[tap] + 11700.0, 4000.0);
            end
        end
        late_arbiter = 1'b0;

        // Saturate with no reference edge
        stuck_search(0);
        stuck_search(1);

        // Disturb and reset searches
        disturbed_search(tap_fs[3] + 7300.0);
        reset_search(tap_fs[5] + 3100.0);
        search(tap_fs[5] + 3100.0, 0.0);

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
