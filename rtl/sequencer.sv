// ------------------------------------------------------------------
// sequencer.sv: self-test sequencer of the receive channel
// ------------------------------------------------------------------

`default_nettype none

module sequencer #(
    parameter logic [3:0] RATIO_CODE = 4'd12
) (
    input  wire       steer,
    input  wire       rst_n,
    input  wire       por_n,
    input  wire       start,
    input  wire       decision,
    input  wire [3:0] code_high,
    input  wire [3:0] code_low,
    output reg        gain_hi,
    output reg        test_en,
    output reg  [3:0] code,
    output reg        thsel,
    output reg        ratio,
    output reg        capture,
    output reg        sdo,
    output reg        done
);

    // ------------------------------------------------------------------
    // Sequence constants
    // ------------------------------------------------------------------

    localparam logic [3:0] WAIT_CYCLES   = 4'd4;
    localparam logic [3:0] LAST_CYCLE    = 4'd11;
    localparam logic [3:0] CAPTURE_LAST  = 4'd1;
    localparam logic [3:0] CAPTURE_CYCLES = 4'd3;
    localparam logic [3:0] LOW_MIN_ONES  = 4'd7;
    localparam logic [3:0] HIGH_MAX_ONES = 4'd1;
    localparam logic [2:0] LAST_STEP     = 3'd5;
    localparam logic [2:0] FRAME         = 3'b101;
    localparam logic [3:0] WORD_MSB      = 4'd9;

    typedef enum logic [1:0] {IDLE, RUN, SHIFT} state_t;

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------

    // RX_EN alone does not reset the flops when the channel powers up with
    // RX_EN already high, so the chip's power-good joins it here.
    wire reset_request_n = rst_n & por_n;
    reg  [1:0] reset_sync;
    wire reset_n = reset_sync[1];

    always_ff @(posedge steer or negedge reset_request_n) begin
        if (!reset_request_n) reset_sync <= 2'b00;
        else                  reset_sync <= {reset_sync[0], 1'b1};
    end

    // ------------------------------------------------------------------
    // START synchroniser and edge
    // ------------------------------------------------------------------

    // The history resets high, so a START already high when reset ends is
    // not taken for a rising edge.
    reg  [2:0] start_sync;
    wire start_rise = start_sync[1] & ~start_sync[2];

    always_ff @(posedge steer or negedge reset_n) begin
        if (!reset_n) start_sync <= 3'b111;
        else          start_sync <= {start_sync[1:0], start};
    end

    // ------------------------------------------------------------------
    // Step control
    // ------------------------------------------------------------------

    state_t     state;
    reg   [2:0] step;
    reg   [3:0] cycle;
    reg   [3:0] ones;
    reg   [5:0] step_pass;
    reg   [3:0] bit_index;
    reg   [9:0] word;

    wire [3:0] ones_next  = ones + {3'b000, decision & (cycle >= WAIT_CYCLES)};
    wire       want_zeros = step[0];
    wire       this_pass  = want_zeros ? (ones_next <= HIGH_MAX_ONES) : (ones_next >= LOW_MIN_ONES);
    wire [5:0] pass_next  = {step_pass[4:0], this_pass};

    // Steps 0 to 3: (high, VTH_A), (high, VTH_B), (low, VTH_A), (low, VTH_B).
    // Steps 4 and 5 open at low gain, where the comparator captures the
    // low-gain step at RATIO_CODE, and compare the high-gain step at
    // CODE_HIGH with it from cycle 3. In ratio mode THSEL scales the held
    // step, 26/30 in step 4 and 29/30 in step 5, so it follows bit 0 of
    // the step in every step.
    task automatic apply_step(input logic [2:0] index);
        gain_hi <= ~index[2] & ~index[1];
        thsel   <= index[0];
        ratio   <= index[2];
        if (index[2])
            code <= RATIO_CODE;
        else
            code <= index[1] ? code_low : code_high;
        test_en <= 1'b1;
    endtask

    // ratio steps: high gain and CODE_HIGH from cycle 3
    task automatic apply_compare();
        gain_hi <= 1'b1;
        code    <= code_high;
    endtask

    always_ff @(posedge steer or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            step      <= 3'd0;
            cycle     <= 4'd0;
            ones      <= 4'd0;
            step_pass <= 6'd0;
            bit_index <= 4'd0;
            word      <= 10'd0;
            gain_hi   <= 1'b1;
            test_en   <= 1'b0;
            code      <= 4'd0;
            thsel     <= 1'b0;
            ratio     <= 1'b0;
            sdo       <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state     <= RUN;
                        step      <= 3'd0;
                        cycle     <= 4'd0;
                        ones      <= 4'd0;
                        step_pass <= 6'd0;
                        done      <= 1'b0;
                        sdo       <= 1'b0;
                        apply_step(3'd0);
                    end
                end

                RUN: begin
                    if (cycle == LAST_CYCLE) begin
                        step_pass <= pass_next;
                        ones      <= 4'd0;
                        cycle     <= 4'd0;
                        if (step == LAST_STEP) begin
                            state     <= SHIFT;
                            word      <= {&pass_next, pass_next, FRAME};
                            bit_index <= WORD_MSB;
                            sdo       <= &pass_next;
                            done      <= 1'b1;
                            gain_hi   <= 1'b1;
                            test_en   <= 1'b0;
                            code      <= 4'd0;
                            thsel     <= 1'b0;
                            ratio     <= 1'b0;
                        end else begin
                            step <= step + 3'd1;
                            apply_step(step + 3'd1);
                        end
                    end else begin
                        ones  <= ones_next;
                        cycle <= cycle + 4'd1;
                        if (ratio && cycle == CAPTURE_CYCLES - 4'd1)
                            apply_compare();
                    end
                end

                SHIFT: begin
                    if (bit_index == 4'd0) begin
                        state <= IDLE;
                        sdo   <= 1'b0;
                        done  <= 1'b0;
                    end else begin
                        bit_index <= bit_index - 4'd1;
                        sdo       <= word[bit_index - 4'd1];
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Capture window
    // ------------------------------------------------------------------

    // CAPTURE alone is launched on STEER's fall. It rises in cycle 0, so the
    // comparator's held plate tracks OUT for a whole cycle before the
    // capture, and falls at the fall that ends cycle 2, where the step is
    // held. The comparator starts zeroing about 30 ns after a fall, so a
    // change at STEER's rise would overwrite the held step.
    always_ff @(negedge steer or negedge reset_n) begin
        if (!reset_n) capture <= 1'b0;
        else          capture <= (state == RUN) && ratio && (cycle <= CAPTURE_LAST);
    end

endmodule

`default_nettype wire
