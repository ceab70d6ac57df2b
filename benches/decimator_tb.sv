// ---------------------------------------------------------------------------
// decimator_tb.sv  decimation filter on a bitstream or on impulses
// ---------------------------------------------------------------------------
// With +bits=FILE the bitstream's last WARMUP_CYCLES bits run first and the
// whole file then runs again, so the words of the second pass see a periodic
// input in steady state. Each of those words goes to +words=FILE. With
// +impulse single +1 bits on a -1 baseline, one at each input phase, give
// the impulse response at the input rate in +response=FILE.
`timescale 1ns / 1ps
module decimator_tb;

    localparam real PERIOD_NS       = 3906.25;
    localparam int  WORD_PERIOD     = 128;
    localparam int  RESET_CYCLES    = 4;
    localparam int  WARMUP_CYCLES   = 4096;
    localparam int  IMPULSE_SPACING = 4096;
    localparam int  BASELINE_CYCLES = 4096;
    localparam int  MAXIMUM_BITS    = 1 << 22;

    logic               clk = 1'b0;
    logic               rst;
    logic               dout;
    logic signed [21:0] word;
    logic               valid;

    decimator dut (
        .clk   (clk),
        .rst   (rst),
        .dout  (dout),
        .word  (word),
        .valid (valid)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    int failures = 0;

    // -----------------------------------------------------------------------
    // Word checks
    // -----------------------------------------------------------------------
    // Checked just after every rising edge once reset is released, so both
    // outputs must be known from the first cycle on.
    int  cycle        = 0;
    int  edges        = 0;
    bit  checking     = 0;
    int  last_valid   = -1;
    int  valid_count  = 0;

    always @(posedge clk) begin
        #1;
        edges++;
        if (checking) begin
            if ($isunknown(valid) || $isunknown(word)) begin
                if (failures < 10) $display("decimator_tb: unknown output at cycle %0d", cycle);
                failures++;
            end
            if (valid === 1'b1) begin
                if (last_valid >= 0 && edges - last_valid != WORD_PERIOD) begin
                    if (failures < 10)
                        $display("decimator_tb: valid at edge %0d, %0d cycles after the last", edges, edges - last_valid);
                    failures++;
                end
                last_valid = edges;
                valid_count++;
            end
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    bit    stream [];
    int    word_at [];
    int    word_phase = -1;
    string path;

    // One bit a cycle, set just after a rising edge, so the filter samples
    // it on the next edge, which is cycle number n.
    task automatic drive(input bit value);
        dout = value;
        @(posedge clk);
        #1;
        cycle++;
    endtask

    task automatic read_bits(input string bits_path);
        int handle, fields, value, count;
        handle = $fopen(bits_path, "r");
        if (handle == 0) $fatal(1, "decimator_tb: cannot read %s", bits_path);
        stream = new[MAXIMUM_BITS];
        count = 0;
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%d\n", value);
            if (fields != 1 || (value != 0 && value != 1)) $fatal(1, "decimator_tb: %s line %0d is not 1 or 0", bits_path, count + 1);
            if (count == MAXIMUM_BITS) $fatal(1, "decimator_tb: %s holds more than %0d bits", bits_path, MAXIMUM_BITS);
            stream[count] = value;
            count++;
        end
        $fclose(handle);
        if (count < WARMUP_CYCLES || count % WORD_PERIOD != 0)
            $fatal(1, "decimator_tb: %s holds %0d bits, a multiple of %0d from %0d expected", bits_path, count, WORD_PERIOD, WARMUP_CYCLES);
        stream = new[count](stream);
    endtask

    task automatic run_bits(input string words_path);
        int  handle, first, written;
        real total;
        read_bits(path);
        handle = $fopen(words_path, "w");
        if (handle == 0) $fatal(1, "decimator_tb: cannot write %s", words_path);
        for (int index = stream.size() - WARMUP_CYCLES; index < stream.size(); index++)
            drive(stream[index]);

        // recorded pass
        first = cycle;
        written = 0;
        total = 0.0;
        for (int index = 0; index < stream.size(); index++) begin
            drive(stream[index]);
            if (valid) begin
                $fdisplay(handle, "%0d", word);
                total += word;
                written++;
            end
        end
        $fclose(handle);
        $display("word_mean = %.6f", total / written);
        if (written != stream.size() / WORD_PERIOD) begin
            $display("decimator_tb: %0d words written, %0d expected", written, stream.size() / WORD_PERIOD);
            failures++;
        end
    endtask

    // The impulse at phase k comes IMPULSE_SPACING + 1 cycles after the one
    // at phase k - 1, so the 128 impulses meet every residue of the word
    // period once, and each lag of the response is seen exactly once.
    task automatic run_impulse(input string response_path);
        int    handle, start, total, baseline, lag;
        int    impulse_cycle [WORD_PERIOD];
        real   response [IMPULSE_SPACING];
        bit    seen [IMPULSE_SPACING];

        start = cycle + BASELINE_CYCLES;
        total = BASELINE_CYCLES + WORD_PERIOD * (IMPULSE_SPACING + 1) + IMPULSE_SPACING;
        for (int phase = 0; phase < WORD_PERIOD; phase++)
            impulse_cycle[phase] = start + phase * (IMPULSE_SPACING + 1);
        word_at = new[cycle + total + 1];
        for (int index = 0; index < word_at.size(); index++) word_at[index] = 0;

        baseline = 0;
        for (int step = 0; step < total; step++) begin
            int next;
            bit pulse;
            next = cycle + 1 - start;
            pulse = next >= 0 && next % (IMPULSE_SPACING + 1) == 0 && next / (IMPULSE_SPACING + 1) < WORD_PERIOD;
            drive(pulse);
            if (valid) begin
                word_at[cycle] = word;
                word_phase = cycle % WORD_PERIOD;
                if (cycle < start && cycle > start - BASELINE_CYCLES / 2) begin
                    if (baseline == 0) baseline = word;
                    else if (word != baseline) begin
                        $display("decimator_tb: baseline word %0d, then %0d", baseline, word);
                        failures++;
                    end
                end
            end
        end
        if (baseline != -(1 << 20)) begin
            $display("decimator_tb: baseline word %0d, %0d expected", baseline, -(1 << 20));
            failures++;
        end

        for (int index = 0; index < IMPULSE_SPACING; index++) seen[index] = 0;
        for (int phase = 0; phase < WORD_PERIOD; phase++) begin
            for (lag = 0; lag < IMPULSE_SPACING; lag++) begin
                int at;
                at = impulse_cycle[phase] + lag;
                if (at % WORD_PERIOD == word_phase) begin
                    if (seen[lag]) begin
                        $display("decimator_tb: lag %0d seen twice", lag);
                        failures++;
                    end
                    seen[lag] = 1;
                    response[lag] = (word_at[at] - baseline) / 2.0;
                end
            end
        end

        handle = $fopen(response_path, "w");
        if (handle == 0) $fatal(1, "decimator_tb: cannot write %s", response_path);
        for (int index = 0; index < IMPULSE_SPACING; index++) begin
            if (!seen[index]) begin
                $display("decimator_tb: lag %0d never seen", index);
                failures++;
            end
            $fdisplay(handle, "%.1f", response[index]);
        end
        $fclose(handle);
    endtask

    // -----------------------------------------------------------------------
    // Run
    // -----------------------------------------------------------------------
    initial begin
        string words_path, response_path;
        bit    impulse;

        impulse = $test$plusargs("impulse");
        if (impulse) begin
            if (!$value$plusargs("response=%s", response_path)) $fatal(1, "decimator_tb: +impulse needs +response=FILE");
        end else begin
            if (!$value$plusargs("bits=%s", path))        $fatal(1, "decimator_tb: +bits=FILE or +impulse is required");
            if (!$value$plusargs("words=%s", words_path)) $fatal(1, "decimator_tb: +bits needs +words=FILE");
        end

        // reset, asserted between edges
        dout = 1'b0;
        rst  = 1'b0;
        #(PERIOD_NS / 4);
        rst = 1'b1;
        repeat (RESET_CYCLES) @(posedge clk);
        #1;
        rst = 1'b0;
        checking = 1;

        if (impulse) run_impulse(response_path);
        else         run_bits(words_path);

        if (valid_count == 0) begin
            $display("decimator_tb: no valid word");
            failures++;
        end
        $display("decimator_failures = %0d", failures);
        $finish;
    end

endmodule
