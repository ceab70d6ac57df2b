// ---------------------------------------------------------------------------
// calibration.sv  offset trim search of the Argetta modulator
// ---------------------------------------------------------------------------

module calibration (
    input  logic       clk,
    input  logic       rst,
    input  logic       start,
    input  logic       dout,
    output logic [4:0] trim,
    output logic       input_short,
    output logic       loop_reset,
    output logic       done
);

    localparam logic [4:0] MIDSCALE      = 5'b10000;
    localparam int         RESET_CYCLES  = 2;
    localparam int         WAIT_CYCLES   = 16;
    localparam int         COUNT_CYCLES  = 4096;
    localparam int         TIMER_WIDTH   = $clog2(COUNT_CYCLES);
    localparam int         COUNT_WIDTH   = $clog2(COUNT_CYCLES) + 2;

    typedef enum logic [2:0] {
        IDLE,
        TRIAL,
        CLEAR,
        SETTLE,
        COUNT,
        DECIDE,
        FINISHED
    } state_t;

    // -----------------------------------------------------------------------
    // Reset and start synchronisers
    // -----------------------------------------------------------------------
    // rst is asserted asynchronously and released on a clock edge, so that
    // every register leaves reset in the same cycle.
    logic [1:0] reset_sync;
    logic       reset;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) reset_sync <= 2'b11;
        else     reset_sync <= {reset_sync[0], 1'b0};
    end

    assign reset = reset_sync[1];

    logic [1:0] start_sync;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) start_sync <= 2'b00;
        else       start_sync <= {start_sync[0], start};
    end

    // -----------------------------------------------------------------------
    // Search
    // -----------------------------------------------------------------------
    state_t                          state;
    logic [2:0]                      bit_index;
    logic                            final_step;
    logic [TIMER_WIDTH-1:0]          timer;
    logic signed [COUNT_WIDTH-1:0]   count;
    logic signed [COUNT_WIDTH-1:0]   saved_count;
    logic [4:0]                      result;

    logic [COUNT_WIDTH-1:0] count_size;
    logic [COUNT_WIDTH-1:0] saved_size;

    assign count_size = count[COUNT_WIDTH-1]       ? -count       : count;
    assign saved_size = saved_count[COUNT_WIDTH-1] ? -saved_count : saved_count;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state       <= IDLE;
            bit_index   <= 3'd4;
            final_step  <= 1'b0;
            timer       <= '0;
            count       <= '0;
            saved_count <= '0;
            result      <= MIDSCALE;
            trim        <= MIDSCALE;
            input_short <= 1'b1;
            loop_reset  <= 1'b1;
            done        <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_sync[1]) begin
                        bit_index <= 3'd4;
                        result    <= 5'b00000;
                        state     <= TRIAL;
                    end
                end

                TRIAL: begin
                    if (!final_step) trim <= result | (5'b00001 << bit_index);
                    loop_reset <= 1'b1;
                    timer      <= TIMER_WIDTH'(RESET_CYCLES - 1);
                    state      <= CLEAR;
                end

                CLEAR: begin
                    if (timer == 0) begin
                        loop_reset <= 1'b0;
                        timer      <= TIMER_WIDTH'(WAIT_CYCLES - 1);
                        state      <= SETTLE;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                SETTLE: begin
                    if (timer == 0) begin
                        count <= '0;
                        timer <= TIMER_WIDTH'(COUNT_CYCLES - 1);
                        state <= COUNT;
                    end else begin
                        timer <= timer - 1'b1;
                    end
                end

                COUNT: begin
                    count <= dout ? count + 1'b1 : count - 1'b1;
                    if (timer == 0) state <= DECIDE;
                    else            timer <= timer - 1'b1;
                end

                // A positive count means the offset is still positive, so the
                // trial bit is kept and the code must rise further.
                DECIDE: begin
                    if (final_step) begin
                        if (count_size < saved_size) result <= trim;
                        state <= FINISHED;
                    end else if (bit_index != 0) begin
                        if (count > 0) result <= trim;
                        bit_index <= bit_index - 1'b1;
                        state     <= TRIAL;
                    end else begin
                        // The LSB trial code is one end of the final bracket,
                        // and the other end is measured next unless the code
                        // is already 11111.
                        result      <= trim;
                        saved_count <= count;
                        if (count > 0 && trim == 5'b11111) begin
                            state <= FINISHED;
                        end else begin
                            trim       <= count > 0 ? trim + 1'b1 : trim - 1'b1;
                            final_step <= 1'b1;
                            state      <= TRIAL;
                        end
                    end
                end

                FINISHED: begin
                    trim        <= result;
                    input_short <= 1'b0;
                    loop_reset  <= 1'b0;
                    done        <= 1'b1;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
