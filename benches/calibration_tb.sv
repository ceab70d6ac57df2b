// ---------------------------------------------------------------------------
// calibration_tb.sv  trim search against the modulator model, one case
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module calibration_tb;

    localparam real PERIOD_NS    = 3906.25;
    localparam int  LIMIT_CYCLES = 25000;
    localparam real WINDOW_MV    = 0.4;

    logic       clk = 1'b0;
    logic       rst;
    logic       start;
    logic       dout;
    logic [4:0] trim;
    logic       input_short;
    logic       loop_reset;
    logic       done;

    // The model's noise is on only where its parameter file gives the noise
    // parameters. The logic bench's cases give none, so they repeat exactly.
    argetta_model model (
        .clk         (clk),
        .vin         (0.0),
        .input_short (input_short),
        .loop_reset  (loop_reset),
        .trim        (trim),
        .dout        (dout)
    );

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
    // Case parameters, from the model's own parameter file
    // -----------------------------------------------------------------------
    string case_name;
    string expect_text;
    real   offset_v;
    real   shift_v [5];
    bit    found   [6];
    real   table_v [32];
    int    table_count = 0;

    task automatic read_parameters();
        string path;
        string name;
        real   value;
        int    handle;
        int    fields;
        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "no +model_params");
        if (!$value$plusargs("case=%s", case_name))    $fatal(1, "no +case");
        if (!$value$plusargs("expect=%s", expect_text)) $fatal(1, "no +expect");
        if (expect_text != "pass" && expect_text != "miss") $fatal(1, "bad +expect=%s", expect_text);
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%s %g\n", name, value);
            if (fields != 2) $fatal(1, "unreadable line in %s", path);
            if      (name == "offset_v") begin offset_v   = value; found[5] = 1; end
            else if (name == "shift4_v") begin shift_v[4] = value; found[4] = 1; end
            else if (name == "shift3_v") begin shift_v[3] = value; found[3] = 1; end
            else if (name == "shift2_v") begin shift_v[2] = value; found[2] = 1; end
            else if (name == "shift1_v") begin shift_v[1] = value; found[1] = 1; end
            else if (name == "shift0_v") begin shift_v[0] = value; found[0] = 1; end
            else if (name.substr(0, 3) == "trim" && name.len() == 8) begin
                string digits;
                int    code;
                digits = name.substr(4, 5);
                code   = digits.atoi();
                table_v[code] = value;
                table_count++;
            end
        end
        $fclose(handle);
        if (table_count != 0 && table_count != 32) $fatal(1, "%0d of 32 trim codes in %s", table_count, path);
        if (table_count == 0)
            foreach (found[index]) if (!found[index]) $fatal(1, "parameter %0d missing in %s", index, path);
    endtask

    function automatic real offset_mv(input logic [4:0] code);
        real total;
        if (table_count == 32) return 1e3 * table_v[code];
        total = offset_v;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            total += ((code[bit_index] ? 1.0 : 0.0) - (bit_index == 4 ? 1.0 : 0.0)) * shift_v[bit_index];
        end
        return 1e3 * total;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // -----------------------------------------------------------------------
    // Run and checks
    // -----------------------------------------------------------------------
    int failures = 0;

    task automatic fail(input string reason);
        failures++;
        $display("failure %s: %s", case_name, reason);
    endtask

    initial begin
        logic [4:0] best;
        logic [4:0] final_code;
        real        largest_step;
        real        bound;
        real        residual;
        int         cycles;
        int         distance;

        read_parameters();

        best         = 5'b00000;
        largest_step = 0.0;
        for (int code = 0; code < 32; code++) begin
            if (magnitude(offset_mv(code)) < magnitude(offset_mv(best))) best = code;
            if (code < 31 && magnitude(offset_mv(code + 1) - offset_mv(code)) > largest_step)
                largest_step = magnitude(offset_mv(code + 1) - offset_mv(code));
        end
        bound = largest_step / 2.0 + WINDOW_MV;

        // reset, then idle before start
        rst   = 1'b1;
        start = 1'b0;
        repeat (4) @(posedge clk);
        @(negedge clk) rst = 1'b0;
        repeat (20) @(posedge clk);
        @(negedge clk);
        if ({trim, input_short, loop_reset, done} !== 8'b10000_1_1_0)
            fail($sformatf("levels before start trim=%b input_short=%b loop_reset=%b done=%b",
                           trim, input_short, loop_reset, done));

        // search
        start  = 1'b1;
        cycles = 0;
        while (done !== 1'b1 && cycles < LIMIT_CYCLES) begin
            @(posedge clk);
            cycles++;
        end
        if (done !== 1'b1) fail($sformatf("done not raised within %0d cycles", LIMIT_CYCLES));

        // outcome, and held for a while after done
        @(negedge clk);
        final_code = trim;
        repeat (50) @(posedge clk);
        @(negedge clk);
        if (input_short !== 1'b0) fail("SHORT not released");
        if (loop_reset !== 1'b0)  fail("RESET not released");
        if (done !== 1'b1)        fail("done not held");
        if (trim !== final_code)  fail("code moved after done");

        distance = int'(final_code) - int'(best);
        if (distance < -1 || distance > 1)
            fail($sformatf("code %b is more than one code from %b", final_code, best));

        residual = magnitude(offset_mv(final_code));
        $display("case %s code %b best %b cycles %0d residual_mv %.3f bound_mv %.3f",
                 case_name, final_code, best, cycles, residual, bound);
        if (residual > bound) begin
            if (expect_text == "miss") $display("expected miss %s: residual %.3f mV above %.3f mV",
                                                case_name, residual, bound);
            else fail($sformatf("residual %.3f mV above %.3f mV", residual, bound));
        end else if (expect_text == "miss") begin
            fail("listed as a miss but met its bound");
        end

        $display("case_failures = %0d", failures);
        $finish;
    end

endmodule
