// ---------------------------------------------------------------------------
// logic_reset_tb.sv  reset levels of the Argetta logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real PERIOD_NS    = 3906.25;
    localparam int  WORD_WIDTH   = 22;
    localparam int  DECIMATION   = 128;
    localparam int  RUN_CYCLES   = 32 * DECIMATION;
    localparam int  OUTPUT_COUNT = 9 + WORD_WIDTH;

    logic                         clk = 1'b0;
    logic                         rst;
    logic                         start;
    logic                         dout;
    logic [4:0]                   trim;
    logic                         input_short;
    logic                         loop_reset;
    logic                         done;
    logic signed [WORD_WIDTH-1:0] word;
    logic                         valid;

    argetta_logic dut (
        .clk         (clk),
        .rst         (rst),
        .start       (start),
        .dout        (dout),
        .trim        (trim),
        .input_short (input_short),
        .loop_reset  (loop_reset),
        .done        (done),
        .word        (word),
        .valid       (valid)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    logic [OUTPUT_COUNT-1:0] unknown = '0;
    int                      level_errors = 0;
    int                      words = 0;

    task automatic check_known();
        logic [OUTPUT_COUNT-1:0] outputs;
        outputs = {trim, input_short, loop_reset, done, valid, word};
        for (int index = 0; index < OUTPUT_COUNT; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
        end
    endtask

    task automatic check_reset_levels(input string phase);
        check_known();
        if ({trim, input_short, loop_reset, done, valid} !== 9'b10000_1_1_0_0) begin
            level_errors++;
            $display("level error %s: trim=%b input_short=%b loop_reset=%b done=%b valid=%b",
                     phase, trim, input_short, loop_reset, done, valid);
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    int last_word_cycle;

    initial begin
        rst   = 1'b1;
        start = 1'bx;
        dout  = 1'bx;

        // in reset, with the inputs unknown
        repeat (8) @(posedge clk);
        #(PERIOD_NS / 4) check_reset_levels("in reset");

        // Released with an idle bitstream and no start, so the calibration
        // outputs keep their reset levels while the filter delivers words.
        @(negedge clk) begin
            rst   = 1'b0;
            start = 1'b0;
        end
        last_word_cycle = -1;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            @(negedge clk) dout = cycle[0];
            check_known();
            if (valid === 1'b1) begin
                if (last_word_cycle >= 0 && cycle - last_word_cycle != DECIMATION) begin
                    level_errors++;
                    $display("level error after release: word %0d came %0d cycles after the last",
                             words, cycle - last_word_cycle);
                end
                last_word_cycle = cycle;
                words++;
            end
        end
        #(PERIOD_NS / 4);
        if ({trim, input_short, loop_reset, done} !== 8'b10000_1_1_0) begin
            level_errors++;
            $display("level error after release: trim=%b input_short=%b loop_reset=%b done=%b",
                     trim, input_short, loop_reset, done);
        end
        if (words < RUN_CYCLES / DECIMATION - 1) begin
            level_errors++;
            $display("level error after release: %0d words in %0d cycles", words, RUN_CYCLES);
        end

        // Reset asserted mid-word must clear VALID before the next edge.
        wait (valid === 1'b1);
        #(PERIOD_NS / 8) rst = 1'b1;
        #1 check_reset_levels("reset mid-word");

        $display("words = %0d", words);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("level_errors = %0d", level_errors);
        $finish;
    end

endmodule
