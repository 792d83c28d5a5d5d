// ------------------------------------------------------------------
// sequencer_reset_tb.v: four-state power-up reset test
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    // ------------------------------------------------------------------
    // Bench settings
    // ------------------------------------------------------------------

    localparam real        HALF_PERIOD_NS = 192.3075;
    localparam             POWER_UP_NS    = 2.0;
    localparam integer     POR_CYCLES     = 6;
    localparam integer     SYNC_CYCLES    = 3;
    localparam integer     START_CYCLES   = 4;
    localparam integer     CYCLE_LIMIT    = 120;
    localparam integer     OUTPUT_BITS    = 11;
    localparam integer     WORD_BITS      = 10;
    localparam [10:0]      RESET_VALUE    = 11'b1_0_0000_0_0_0_0_0;
    localparam [9:0]       WORD_PASS      = 10'b1_111111_101;

    // ------------------------------------------------------------------
    // Bench signals
    // ------------------------------------------------------------------

    // Inputs stay unknown until the supply is up.
    reg       steer;
    reg       rx_en;
    reg       por_n;
    reg       start;
    reg       decision;
    reg [3:0] code_high;
    reg [3:0] code_low;

    wire       gain_hi;
    wire       test_en;
    wire [3:0] code;
    wire       thsel;
    wire       ratio;
    wire       capture;
    wire       sdo;
    wire       done;
    wire [10:0] outputs = {gain_hi, test_en, code, thsel, ratio, capture, sdo, done};

    integer unknown_outputs = 0;
    integer reset_errors    = 0;
    integer cycle;
    integer position;
    reg [9:0] word;

    sequencer dut (
        .steer     (steer),
        .rst_n     (rx_en),
        .por_n     (por_n),
        .start     (start),
        .decision  (decision),
        .code_high (code_high),
        .code_low  (code_low),
        .gain_hi   (gain_hi),
        .test_en   (test_en),
        .code      (code),
        .thsel     (thsel),
        .ratio     (ratio),
        .capture   (capture),
        .sdo       (sdo),
        .done      (done)
    );

    // ------------------------------------------------------------------
    // STEER and a passing channel
    // ------------------------------------------------------------------

    initial begin
        #(POWER_UP_NS);
        steer = 1'b0;
        forever #(HALF_PERIOD_NS) steer = ~steer;
    end

    // Steps with THSEL low see ones and steps with THSEL high see zeros,
    // ratio steps included, latched on the falling edge like the comparator.
    always @(negedge steer)
        if (test_en === 1'b1)
            decision <= ~thsel;

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    task count_unknown(input [8*24-1:0] when);
        integer i;
        begin
            for (i = 0; i < OUTPUT_BITS; i = i + 1)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                    unknown_outputs = unknown_outputs + 1;
                    $display("FAIL %0s: output bit %0d of {GAIN_HI TEST_EN CODE THSEL RATIO CAPTURE SDO DONE} is %b at %0t",
                             when, OUTPUT_BITS - 1 - i, outputs[i], $time);
                end
        end
    endtask

    task check_reset_value(input [8*24-1:0] when);
        begin
            count_unknown(when);
            if (outputs !== RESET_VALUE) begin
                reset_errors = reset_errors + 1;
                $display("FAIL %0s: outputs %b, reset value %b", when, outputs, RESET_VALUE);
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Power-up, reset release and one sequence
    // ------------------------------------------------------------------

    // POR_N reaches the flops through the synchroniser's asynchronous clear,
    // so the outputs must be at their reset values while POR_N is low, not
    // only after its release. Unknowns are counted from the first STEER
    // falling edge after power-up.
    initial begin
        // An output known before any input would hide a missing reset.
        #(POWER_UP_NS / 2.0);
        if (outputs !== 11'bx) begin
            reset_errors = reset_errors + 1;
            $display("FAIL outputs %b known before power-up", outputs);
        end

        #(POWER_UP_NS / 2.0);
        rx_en     = 1'b1;
        por_n     = 1'b0;
        start     = 1'b0;
        decision  = 1'b0;
        code_high = 4'd1;
        code_low  = 4'd12;

        // POR_N low with RX_EN high
        repeat (POR_CYCLES) begin
            @(negedge steer);
            check_reset_value("POR_N low");
        end

        // release between STEER edges
        #(HALF_PERIOD_NS / 4.0);
        por_n = 1'b1;
        repeat (SYNC_CYCLES) begin
            @(negedge steer);
            check_reset_value("after POR_N release");
        end

        // sequence
        start = 1'b1;
        cycle = 0;
        while (done !== 1'b1 && cycle < CYCLE_LIMIT) begin
            @(negedge steer);
            count_unknown("stepping");
            cycle = cycle + 1;
            if (cycle == START_CYCLES)
                start = 1'b0;
        end
        if (done !== 1'b1) begin
            reset_errors = reset_errors + 1;
            $display("FAIL no status frame within %0d STEER cycles of START", CYCLE_LIMIT);
        end else begin
            for (position = WORD_BITS - 1; position >= 0; position = position - 1) begin
                if (position < WORD_BITS - 1)
                    @(negedge steer);
                count_unknown("status frame");
                word[position] = sdo;
            end
            if (word !== WORD_PASS) begin
                reset_errors = reset_errors + 1;
                $display("FAIL status word %b, expected %b", word, WORD_PASS);
            end
            repeat (SYNC_CYCLES) begin
                @(negedge steer);
                check_reset_value("after the frame");
            end
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_errors = %0d", reset_errors);
        $finish;
    end

endmodule
