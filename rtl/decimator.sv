// ---------------------------------------------------------------------------
// decimator.sv  decimation filter of the Argetta bitstream to 2 kS/s
// ---------------------------------------------------------------------------

// A sample enters on in_valid, and every second sample starts one
// multiply-accumulate a clock over all taps. Samples arrive at least
// TAPS + 2 clocks apart, so the sample store never shifts under a sum.
module decimator_stage #(
    parameter int                                          TAPS              = 3,
    parameter int                                          INPUT_WIDTH       = 8,
    parameter int                                          COEFFICIENT_WIDTH = 8,
    parameter int                                          ACCUMULATOR_WIDTH = 18,
    parameter int                                          OUTPUT_WIDTH      = 8,
    parameter int                                          SHIFT             = 7,
    parameter logic [TAPS*COEFFICIENT_WIDTH-1:0]           COEFFICIENTS      = '0
) (
    input  logic                           clk,
    input  logic                           reset,
    input  logic                           in_valid,
    input  logic signed [INPUT_WIDTH-1:0]  in_sample,
    output logic                           out_valid,
    output logic signed [OUTPUT_WIDTH-1:0] out_sample
);

    localparam int                                    TAP_WIDTH = $clog2(TAPS);
    localparam logic signed [ACCUMULATOR_WIDTH-1:0]   HALF      = ACCUMULATOR_WIDTH'(1) <<< (SHIFT - 1);

    logic [TAPS-1:0][INPUT_WIDTH-1:0]          samples;     // newest in samples[0]
    logic                                      odd;         // second sample of a pair
    logic                                      busy;
    logic                                      finish;
    logic [TAP_WIDTH-1:0]                      tap;         // 0 to TAPS - 1
    logic signed [ACCUMULATOR_WIDTH-1:0]       accumulator;

    // tap product
    logic signed [INPUT_WIDTH-1:0]                   operand;
    logic signed [COEFFICIENT_WIDTH-1:0]             coefficient;
    logic signed [INPUT_WIDTH+COEFFICIENT_WIDTH-1:0] product;
    logic signed [ACCUMULATOR_WIDTH-1:0]             rounded;

    assign operand     = samples[tap];
    assign coefficient = COEFFICIENTS[tap*COEFFICIENT_WIDTH +: COEFFICIENT_WIDTH];
    assign product     = operand * coefficient;
    assign rounded     = (accumulator + HALF) >>> SHIFT;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            samples     <= '0;
            odd         <= 1'b0;
            busy        <= 1'b0;
            finish      <= 1'b0;
            tap         <= '0;
            accumulator <= '0;
            out_valid   <= 1'b0;
            out_sample  <= '0;
        end else begin
            out_valid <= 1'b0;
            finish    <= 1'b0;

            if (in_valid) begin
                samples <= {samples[TAPS-2:0], in_sample};
                odd     <= ~odd;
                if (odd) begin
                    busy        <= 1'b1;
                    tap         <= '0;
                    accumulator <= '0;
                end
            end else if (busy) begin
                accumulator <= accumulator + ACCUMULATOR_WIDTH'(product);
                if (tap == TAP_WIDTH'(TAPS - 1)) begin
                    busy   <= 1'b0;
                    finish <= 1'b1;
                end else begin
                    tap <= tap + 1'b1;
                end
            end

            if (finish) begin
                out_sample <= OUTPUT_WIDTH'(rounded);
                out_valid  <= 1'b1;
            end
        end
    end

endmodule

// Output word: 22-bit two's complement, +1048576 (2^20) at +full scale (a
// bitstream of all ones), -1048576 at all zeros. Any bitstream gives at most
// 1.44 of full scale, so the word never wraps. Latency: a bit's largest
// effect on the word comes 1154 input cycles later, the filter's group
// delay of 1101.5 cycles and 52 cycles of pipeline and serial sums.
module decimator (
    input  logic               clk,
    input  logic               rst,
    input  logic               dout,
    output logic signed [21:0] word,
    output logic               valid
);

    `include "decimator_coefficients.svh"

    localparam int RATIO_WIDTH       = $clog2(CIC_RATIO);
    localparam int CIC_WIDTH         = 1 + CIC_ORDER * RATIO_WIDTH;
    localparam int FIR_INPUT_WIDTH   = 24;
    localparam int CIC_DROP          = CIC_WIDTH - FIR_INPUT_WIDTH;
    localparam int ACCUMULATOR_WIDTH = 42;
    localparam int WORD_WIDTH        = 22;

    // -----------------------------------------------------------------------
    // Reset synchroniser
    // -----------------------------------------------------------------------
    logic [1:0] reset_sync;
    logic       reset;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) reset_sync <= 2'b11;
        else     reset_sync <= {reset_sync[0], 1'b0};
    end

    assign reset = reset_sync[1];

    // -----------------------------------------------------------------------
    // CIC, sinc^5 by 32
    // -----------------------------------------------------------------------
    // The bit enters as 1 or 0, not +1 or -1, so the comb output lies in 0 to
    // 2^25 and fits CIC_WIDTH = 26 bits unsigned. Integrators wrap modulo
    // 2^26 by design, and the combs undo the wrap exactly.
    logic [CIC_ORDER-1:0][CIC_WIDTH-1:0] integrator;    // 26 bits, modular
    logic [CIC_ORDER-1:0][CIC_WIDTH-1:0] comb_delay;    // 26 bits, modular
    logic [CIC_ORDER-1:0][CIC_WIDTH-1:0] difference;
    logic [RATIO_WIDTH-1:0]              phase;         // 0 to 31
    logic                                cic_valid;
    logic signed [FIR_INPUT_WIDTH-1:0]   cic_sample;    // +-2^22 at full scale
    logic [CIC_WIDTH-1:0]                cic_rounded;

    assign difference[0] = integrator[CIC_ORDER-1] - comb_delay[0];

    for (genvar stage = 1; stage < CIC_ORDER; stage++) begin : combs
        assign difference[stage] = difference[stage-1] - comb_delay[stage];
    end

    // 2^25 scales to 2^23, so the rounding adds no carry out of 26 bits
    assign cic_rounded = difference[CIC_ORDER-1] + CIC_WIDTH'(1 << (CIC_DROP - 1));

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            integrator <= '0;
            comb_delay <= '0;
            phase      <= '0;
            cic_valid  <= 1'b0;
            cic_sample <= '0;
        end else begin
            integrator[0] <= integrator[0] + CIC_WIDTH'(dout);
            for (int stage = 1; stage < CIC_ORDER; stage++)
                integrator[stage] <= integrator[stage] + integrator[stage-1];

            phase     <= phase + 1'b1;
            cic_valid <= 1'b0;
            if (phase == RATIO_WIDTH'(CIC_RATIO - 1)) begin
                comb_delay[0] <= integrator[CIC_ORDER-1];
                for (int stage = 1; stage < CIC_ORDER; stage++)
                    comb_delay[stage] <= difference[stage-1];
                cic_sample <= $signed(FIR_INPUT_WIDTH'(cic_rounded >> CIC_DROP)) - FIR_INPUT_WIDTH'(1 << 22);
                cic_valid  <= 1'b1;
            end
        end
    end

    // -----------------------------------------------------------------------
    // Droop-correcting FIR by 2
    // -----------------------------------------------------------------------
    // Input +-2^22 and a sum of coefficient magnitudes below 2^18 bound the
    // accumulator below 2^40, so 42 bits. The output keeps the 2^22 scale,
    // at most 1.29 of full scale, in 24 bits.
    logic                               fir_valid;
    logic signed [FIR_INPUT_WIDTH-1:0]  fir_sample;     // +-2^22 at full scale

    decimator_stage #(
        .TAPS              (FIR_TAPS),
        .INPUT_WIDTH       (FIR_INPUT_WIDTH),
        .COEFFICIENT_WIDTH (FIR_COEFFICIENT_WIDTH),
        .ACCUMULATOR_WIDTH (ACCUMULATOR_WIDTH),
        .OUTPUT_WIDTH      (FIR_INPUT_WIDTH),
        .SHIFT             (COEFFICIENT_SHIFT),
        .COEFFICIENTS      (FIR_COEFFICIENTS)
    ) fir (
        .clk        (clk),
        .reset      (reset),
        .in_valid   (cic_valid),
        .in_sample  (cic_sample),
        .out_valid  (fir_valid),
        .out_sample (fir_sample)
    );

    // -----------------------------------------------------------------------
    // Half-band by 2
    // -----------------------------------------------------------------------
    // Input below 1.29 * 2^22 and coefficient magnitudes summing below
    // 1.35 * 2^17 bound the accumulator below 2^40, so 42 bits. Two more
    // bits of shift take the 2^22 scale to the word's 2^20.
    decimator_stage #(
        .TAPS              (HALFBAND_TAPS),
        .INPUT_WIDTH       (FIR_INPUT_WIDTH),
        .COEFFICIENT_WIDTH (HALFBAND_COEFFICIENT_WIDTH),
        .ACCUMULATOR_WIDTH (ACCUMULATOR_WIDTH),
        .OUTPUT_WIDTH      (WORD_WIDTH),
        .SHIFT             (COEFFICIENT_SHIFT + 2),
        .COEFFICIENTS      (HALFBAND_COEFFICIENTS)
    ) halfband (
        .clk        (clk),
        .reset      (reset),
        .in_valid   (fir_valid),
        .in_sample  (fir_sample),
        .out_valid  (valid),
        .out_sample (word)
    );

endmodule
