// ---------------------------------------------------------------------------
// loop_tb.sv  model run for the modulator, SNDR and sweep benches
// ---------------------------------------------------------------------------
// The input is a DC level (+dc=V) or a sine (+amplitude=V +bin=K, coherent
// over the counted cycles). The model starts from the state in its parameter
// file, runs +skip=N cycles, then counts +cycles=N cycles. The skipped
// cycles take +overload=V in place of the DC level where it is given. Every
// counted bit goes to +bits=FILE when it is given.
`timescale 1ns / 1ps
module loop_tb;

    localparam real PERIOD_NS = 3906.25;
    localparam real PI        = 3.14159265358979;

    logic clk = 0;
    real  vin;
    logic dout;

    argetta_model model (
        .clk         (clk),
        .vin         (vin),
        .input_short (1'b0),
        .loop_reset  (1'b0),
        .trim        (5'b10000),
        .dout        (dout)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    real    dc, overload, amplitude, x1_peak, x2_peak;
    int     bin, skip, cycles, ones, bits_fd;
    string  bits_path;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
            $fatal(1, "loop_tb: +cycles=N is required");
        if (!$value$plusargs("skip=%d", skip)) skip = 0;
        if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
        if (!$value$plusargs("overload=%f", overload)) overload = dc;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("bin=%d", bin)) bin = 0;
        bits_fd = 0;
        if ($value$plusargs("bits=%s", bits_path)) begin
            bits_fd = $fopen(bits_path, "w");
            if (bits_fd == 0) $fatal(1, "loop_tb: cannot write %s", bits_path);
        end

        // Each cycle's input is set just after the rising edge before the
        // one on which the model samples it, and the model's first rising
        // edge is the first cycle of the run.
        ones    = 0;
        x1_peak = 0.0;
        x2_peak = 0.0;
        for (int n = 0; n < skip + cycles; n++) begin
            int counted;
            counted = n - skip;
            vin = (counted >= 0) ? dc + amplitude * $sin(2.0 * PI * bin * counted / cycles) : overload;
            @(posedge clk);
            #1;
            if (counted >= 0) begin
                ones += dout;
                if (bits_fd != 0) $fdisplay(bits_fd, "%0d", dout);
                if (model.x1 > x1_peak) x1_peak = model.x1;
                if (-model.x1 > x1_peak) x1_peak = -model.x1;
                if (model.x2 > x2_peak) x2_peak = model.x2;
                if (-model.x2 > x2_peak) x2_peak = -model.x2;
            end
        end
        if (bits_fd != 0) $fclose(bits_fd);

        $display("mean = %.6f", 2.0 * ones / cycles - 1.0);
        $display("x1_peak_v = %.6f", x1_peak);
        $display("x2_peak_v = %.6f", x2_peak);
        $finish;
    end

endmodule
