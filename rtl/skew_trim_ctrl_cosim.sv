// Controller wrapper for ngspice d_cosim

`timescale 1ps / 1ps

module skew_trim_ctrl_cosim (
    input  logic [13:0] to_logic,
    output logic [12:0] from_logic
);

    skew_trim_ctrl ctrl (
        .clk      (to_logic[0]),
        .rst_n    (to_logic[1]),
        .start    (to_logic[2]),
        .load     (to_logic[3]),
        .code_in  (to_logic[12:4]),
        .early    (to_logic[13]),
        .code     (from_logic[8:0]),
        .swap     (from_logic[9]),
        .busy     (from_logic[10]),
        .done     (from_logic[11]),
        .saturated(from_logic[12])
    );

    // Report each code as the search tries it
    // ngspice reads this through a pipe, so each line is flushed at once.
    always @(from_logic[9:0]) begin
        $display("search: %0t ps, code %0d/%0d, swap %b", $time, from_logic[8:6], from_logic[5:0], from_logic[9]);
        $fflush;
    end

endmodule
