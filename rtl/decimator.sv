// ---------------------------------------------------------------------------
// decimator.sv  decimation filter of the Argetta bitstream to 2 kS/s
// ---------------------------------------------------------------------------

// Output word: 22-bit two's complement, +1048576 (2^20) at +full scale (a
// bitstream of all ones), -1048576 at all zeros. Any bitstream gives at most
// 1.44 of full scale, so the word never wraps. Latency: a bit's largest
// effect on the word comes 1143 input cycles later, the filter's group
// delay of 1101.5 cycles and about 41 cycles of pipeline and serial sums.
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
    localparam int SAMPLE_WIDTH      = 22;
    localparam int CIC_DROP          = CIC_WIDTH - SAMPLE_WIDTH;
    localparam int COEFFICIENT_WIDTH = FIR_COEFFICIENT_WIDTH > HALFBAND_COEFFICIENT_WIDTH ?
                                       FIR_COEFFICIENT_WIDTH : HALFBAND_COEFFICIENT_WIDTH;
    localparam int ACCUMULATOR_WIDTH = 40;
    localparam int WORD_WIDTH        = 22;
    localparam int WORD_SHIFT        = COEFFICIENT_SHIFT + SAMPLE_WIDTH - WORD_WIDTH;

    // half-band taps in two polyphase branches
    localparam int CENTRE     = (HALFBAND_TAPS - 1) / 2;
    localparam int EVEN_TAPS  = (HALFBAND_TAPS + 1) / 2;
    localparam int ODD_DEPTH  = (CENTRE + 1) / 2;
    localparam int TAP_WIDTH  = $clog2(FIR_TAPS);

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
    logic signed [SAMPLE_WIDTH-1:0]      cic_sample;    // +-2^20 at full scale
    logic [CIC_WIDTH-1:0]                cic_rounded;

    assign difference[0] = integrator[CIC_ORDER-1] - comb_delay[0];

    for (genvar stage = 1; stage < CIC_ORDER; stage++) begin : combs
        assign difference[stage] = difference[stage-1] - comb_delay[stage];
    end

    // 2^25 scales to 2^21, so the rounding adds no carry out of 26 bits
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
                cic_sample <= $signed(SAMPLE_WIDTH'(cic_rounded >> CIC_DROP)) - SAMPLE_WIDTH'(1 << (SAMPLE_WIDTH - 2));
                cic_valid  <= 1'b1;
            end
        end
    end

    // -----------------------------------------------------------------------
    // FIR and half-band, one multiply-accumulate
    // -----------------------------------------------------------------------
    // Every second CIC sample starts the FIR's 21-tap sum, and every second
    // FIR output the half-band's 13 nonzero taps. The half-band sum ends 36
    // clocks after the FIR sum starts, well inside the 64 clocks between FIR
    // starts, so the two sums never meet. A new CIC sample comes 32 clocks
    // after a FIR start, when the FIR sum is over.
    typedef enum logic [1:0] {
        IDLE,
        FIR_SUM,
        HALFBAND_SUM
    } state_t;

    logic [FIR_TAPS-1:0][SAMPLE_WIDTH-1:0]  fir_samples;   // x[n] to x[n-20]
    logic [EVEN_TAPS-1:0][SAMPLE_WIDTH-1:0] even_samples;  // y[m], y[m-2] to y[m-22]
    logic [ODD_DEPTH-1:0][SAMPLE_WIDTH-1:0] odd_samples;   // y[m-1] to y[m-11]
    logic [TAP_WIDTH-1:0]                   fir_filled;    // samples since reset, to 21
    logic [TAP_WIDTH-1:0]                   halfband_filled;
    logic                                   fir_second;
    logic                                   halfband_second;
    state_t                                 state;
    logic [TAP_WIDTH-1:0]                   tap;
    logic                                   fir_done;
    logic                                   halfband_done;
    logic                                   last_tap;
    logic signed [ACCUMULATOR_WIDTH-1:0]    accumulator;

    logic signed [SAMPLE_WIDTH-1:0]                   operand;
    logic signed [COEFFICIENT_WIDTH-1:0]              coefficient;
    logic signed [SAMPLE_WIDTH+COEFFICIENT_WIDTH-1:0] product;
    logic signed [SAMPLE_WIDTH-1:0]                   fir_output;
    logic signed [WORD_WIDTH-1:0]                     halfband_output;

    always_comb begin
        operand = '0;
        if (state == FIR_SUM) begin
            if (fir_filled > tap)
                operand = fir_samples[tap];
            coefficient = COEFFICIENT_WIDTH'($signed(FIR_COEFFICIENTS[tap*FIR_COEFFICIENT_WIDTH +: FIR_COEFFICIENT_WIDTH]));
        end else if (tap == TAP_WIDTH'(EVEN_TAPS)) begin
            if (halfband_filled > TAP_WIDTH'(CENTRE))
                operand = odd_samples[ODD_DEPTH-1];
            coefficient = COEFFICIENT_WIDTH'($signed(HALFBAND_COEFFICIENTS[CENTRE*HALFBAND_COEFFICIENT_WIDTH +: HALFBAND_COEFFICIENT_WIDTH]));
        end else begin
            if (halfband_filled > 2 * tap)
                operand = even_samples[tap];
            coefficient = COEFFICIENT_WIDTH'($signed(HALFBAND_COEFFICIENTS[2*tap*HALFBAND_COEFFICIENT_WIDTH +: HALFBAND_COEFFICIENT_WIDTH]));
        end
    end

    assign product  = operand * coefficient;
    assign last_tap = tap == TAP_WIDTH'(state == FIR_SUM ? FIR_TAPS - 1 : EVEN_TAPS);

    assign fir_output      = SAMPLE_WIDTH'((accumulator + (ACCUMULATOR_WIDTH'(1) <<< (COEFFICIENT_SHIFT - 1))) >>> COEFFICIENT_SHIFT);
    assign halfband_output = WORD_WIDTH'((accumulator + (ACCUMULATOR_WIDTH'(1) <<< (WORD_SHIFT - 1))) >>> WORD_SHIFT);

    // The sample stores have no reset, to keep them to one enable flip-flop
    // a bit. Until a store has filled after reset, its unwritten samples
    // read as zero, so the words are those of a store reset to zero.
    always_ff @(posedge clk) begin
        if (cic_valid)
            fir_samples <= {fir_samples[FIR_TAPS-2:0], cic_sample};
        if (fir_done && halfband_second)
            even_samples <= {even_samples[EVEN_TAPS-2:0], fir_output};
        if (fir_done && !halfband_second)
            odd_samples <= {odd_samples[ODD_DEPTH-2:0], fir_output};
    end

    // sums and words
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            fir_filled      <= '0;
            halfband_filled <= '0;
            fir_second      <= 1'b0;
            halfband_second <= 1'b0;
            state           <= IDLE;
            tap             <= '0;
            fir_done        <= 1'b0;
            halfband_done   <= 1'b0;
            accumulator     <= '0;
            word            <= '0;
            valid           <= 1'b0;
        end else begin
            fir_done      <= 1'b0;
            halfband_done <= 1'b0;
            valid         <= 1'b0;

            if (cic_valid) begin
                if (fir_filled != TAP_WIDTH'(FIR_TAPS))
                    fir_filled <= fir_filled + 1'b1;
                fir_second <= ~fir_second;
                if (fir_second) begin
                    state       <= FIR_SUM;
                    tap         <= '0;
                    accumulator <= '0;
                end
            end

            if (state != IDLE) begin
                accumulator <= accumulator + ACCUMULATOR_WIDTH'(product);
                if (last_tap) begin
                    state         <= IDLE;
                    fir_done      <= state == FIR_SUM;
                    halfband_done <= state == HALFBAND_SUM;
                end else begin
                    tap <= tap + 1'b1;
                end
            end

            if (fir_done) begin
                if (halfband_filled != TAP_WIDTH'(HALFBAND_TAPS))
                    halfband_filled <= halfband_filled + 1'b1;
                halfband_second <= ~halfband_second;
                if (halfband_second) begin
                    state       <= HALFBAND_SUM;
                    tap         <= '0;
                    accumulator <= '0;
                end
            end

            if (halfband_done) begin
                word  <= halfband_output;
                valid <= 1'b1;
            end
        end
    end

endmodule
