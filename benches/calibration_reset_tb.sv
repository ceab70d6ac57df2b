// ---------------------------------------------------------------------------
// calibration_reset_tb.sv  reset levels of the calibration logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module calibration_reset_tb;

    localparam real PERIOD_NS = 3906.25;

    logic       clk = 1'b0;
    logic       rst;
    logic       start;
    logic       dout;
    logic [4:0] trim;
    logic       input_short;
    logic       loop_reset;
    logic       done;

    calibration dut (
        .clk         (clk),
        .rst         (rst),
        .start       (start),
        .dout        (dout),
        .trim        (trim),
        .input_short (input_short),
        .loop_reset  (loop_reset),
        .done        (done)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    logic [7:0] unknown = '0;
    int         level_errors = 0;

    task automatic check_outputs(input string phase);
        logic [7:0] outputs;
        outputs = {trim, input_short, loop_reset, done};
        for (int index = 0; index < 8; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
        end
        if (outputs !== 8'b10000_1_1_0) begin
            level_errors++;
            $display("level error %s: trim=%b input_short=%b loop_reset=%b done=%b",
                     phase, trim, input_short, loop_reset, done);
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin
        rst   = 1'b1;
        start = 1'bx;
        dout  = 1'bx;

        // in reset, with the inputs unknown
        repeat (8) @(posedge clk);
        #(PERIOD_NS / 4) check_outputs("in reset");

        // released, before start, DOUT still unknown
        @(negedge clk) begin
            rst   = 1'b0;
            start = 1'b0;
        end
        repeat (40) @(posedge clk);
        #(PERIOD_NS / 4) check_outputs("before start");

        // Reset asserted mid-search must restore the levels before the next edge.
        start = 1'b1;
        dout  = 1'b1;
        repeat (5000) @(posedge clk);
        #(PERIOD_NS / 4);
        if (trim === 5'b10000) begin
            level_errors++;
            $display("level error mid-search: trim still at 10000");
        end
        rst = 1'b1;
        #1 check_outputs("reset mid-search");

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("level_errors = %0d", level_errors);
        $finish;
    end

endmodule
