// ------------------------------------------------------------------
// sequencer.sv: self-test sequencer of the receive channel
// ------------------------------------------------------------------

`default_nettype none

module sequencer (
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
    output reg        sdo,
    output reg        done
);

    // ------------------------------------------------------------------
    // Sequence constants
    // ------------------------------------------------------------------

    localparam logic [3:0] WAIT_CYCLES   = 4'd4;
    localparam logic [3:0] LAST_CYCLE    = 4'd11;
    localparam logic [3:0] LOW_MIN_ONES  = 4'd7;
    localparam logic [3:0] HIGH_MAX_ONES = 4'd1;
    localparam logic [2:0] FRAME         = 3'b101;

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
    reg   [1:0] step;
    reg   [3:0] cycle;
    reg   [3:0] ones;
    reg   [3:0] step_pass;
    reg   [2:0] bit_index;
    reg   [7:0] word;

    wire [3:0] ones_next = ones + {3'b000, decision & (cycle >= WAIT_CYCLES)};
    wire       at_vth_b  = step[0];
    wire       this_pass = at_vth_b ? (ones_next <= HIGH_MAX_ONES) : (ones_next >= LOW_MIN_ONES);
    wire [3:0] pass_next = {step_pass[2:0], this_pass};

    // (high, VTH_A), (high, VTH_B), (low, VTH_A), (low, VTH_B)
    task automatic apply_step(input logic [1:0] index);
        gain_hi <= ~index[1];
        thsel   <= index[0];
        code    <= index[1] ? code_low : code_high;
        test_en <= 1'b1;
    endtask

    always_ff @(posedge steer or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            step      <= 2'd0;
            cycle     <= 4'd0;
            ones      <= 4'd0;
            step_pass <= 4'd0;
            bit_index <= 3'd0;
            word      <= 8'd0;
            gain_hi   <= 1'b1;
            test_en   <= 1'b0;
            code      <= 4'd0;
            thsel     <= 1'b0;
            sdo       <= 1'b0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_rise) begin
                        state     <= RUN;
                        step      <= 2'd0;
                        cycle     <= 4'd0;
                        ones      <= 4'd0;
                        step_pass <= 4'd0;
                        done      <= 1'b0;
                        sdo       <= 1'b0;
                        apply_step(2'd0);
                    end
                end

                RUN: begin
                    if (cycle == LAST_CYCLE) begin
                        step_pass <= pass_next;
                        ones      <= 4'd0;
                        cycle     <= 4'd0;
                        if (step == 2'd3) begin
                            state     <= SHIFT;
                            word      <= {&pass_next, pass_next, FRAME};
                            bit_index <= 3'd7;
                            sdo       <= &pass_next;
                            done      <= 1'b1;
                            gain_hi   <= 1'b1;
                            test_en   <= 1'b0;
                            code      <= 4'd0;
                            thsel     <= 1'b0;
                        end else begin
                            step <= step + 2'd1;
                            apply_step(step + 2'd1);
                        end
                    end else begin
                        ones  <= ones_next;
                        cycle <= cycle + 4'd1;
                    end
                end

                SHIFT: begin
                    if (bit_index == 3'd0) begin
                        state <= IDLE;
                        sdo   <= 1'b0;
                        done  <= 1'b0;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        sdo       <= word[bit_index - 3'd1];
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

`default_nettype wire
