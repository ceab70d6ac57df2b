// ---------------------------------------------------------------------------
// logic_top.sv  calibration logic and decimation filter of Argetta
// ---------------------------------------------------------------------------

module argetta_logic (
    input  logic               clk,
    input  logic               rst,
    input  logic               start,
    input  logic               dout,
    output logic [4:0]         trim,
    output logic               input_short,
    output logic               loop_reset,
    output logic               done,
    output logic signed [21:0] word,
    output logic               valid
);

    // -----------------------------------------------------------------------
    // Offset trim search
    // -----------------------------------------------------------------------
    calibration calibration (
        .clk         (clk),
        .rst         (rst),
        .start       (start),
        .dout        (dout),
        .trim        (trim),
        .input_short (input_short),
        .loop_reset  (loop_reset),
        .done        (done)
    );

    // -----------------------------------------------------------------------
    // Decimation to 2 kS/s
    // -----------------------------------------------------------------------
    // Each block keeps its own reset synchroniser, so both leave reset on the
    // same edge of CLK.
    decimator decimator (
        .clk   (clk),
        .rst   (rst),
        .dout  (dout),
        .word  (word),
        .valid (valid)
    );

endmodule
