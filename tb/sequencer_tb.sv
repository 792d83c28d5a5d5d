// ------------------------------------------------------------------
// sequencer_tb.sv: self-checking sequencer bench on the channel model
// ------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module sequencer_tb;

    // ------------------------------------------------------------------
    // Bench settings
    // ------------------------------------------------------------------

    localparam real        STEER_PERIOD_NS  = 384.615;
    localparam real        SAMPLE_STEP_NS   = 1.0;
    localparam real        VTREF_V          = 0.45;
    localparam real        VTH_A_V          = VTREF_V - 0.115;
    localparam real        VTH_B_V          = VTREF_V - 0.220;
    localparam logic [3:0] CODE_HIGH        = 4'd1;
    localparam logic [3:0] CODE_LOW         = 4'd12;
    localparam logic [3:0] RATIO_CODE       = 4'd12;
    localparam real        RATIO_SCALE_A    = 20.0 / 23.0;
    localparam real        RATIO_SCALE_B    = 22.0 / 23.0;

    localparam int STEPS          = 6;
    localparam int FIRST_RATIO    = 4;
    localparam int STEP_CYCLES    = 12;
    localparam int WAIT_CYCLES    = 4;
    localparam int CAPTURE_CYCLES = 3;
    localparam int CAPTURE_OPEN   = 1;
    localparam int CAPTURE_CLOSE  = 2;
    localparam int LOW_MIN_ONES   = 7;
    localparam int HIGH_MAX_ONES  = 1;
    localparam int RUN_CYCLES     = STEPS * STEP_CYCLES;
    localparam int WORD_BITS      = 10;
    localparam int TAIL_CYCLES    = 4;
    localparam int START_LATENCY  = 6;
    localparam int CYCLE_LIMIT    = 3000;

    localparam logic [9:0]  WORD_PASS   = 10'b1_111111_101;
    localparam logic [10:0] RESET_VALUE = 11'b1_0_0000_0_0_0_0_0;

    // Off-nominal channels, as factors on the model's fitted low-gain Zt.
    // 1.15 and 0.85 move only the ratio steps, 1.4 also lifts the low-gain
    // step over VTH_B. The fit puts step 4's edge at x1.0579 and step 5's
    // at x0.9618, and the edge channels sit about 0.5 mV of compared step
    // either side of them.
    localparam real ZT_LOW_FIT_OHM         = 1.390801e+04;
    localparam real ZT_LOW_RAISED          = 1.15;
    localparam real ZT_LOW_LOWERED         = 0.85;
    localparam real ZT_LOW_FAR             = 1.4;
    localparam real ZT_LOW_RAISED_INSIDE   = 1.0545;
    localparam real ZT_LOW_RAISED_OUTSIDE  = 1.0615;
    localparam real ZT_LOW_LOWERED_INSIDE  = 0.965;
    localparam real ZT_LOW_LOWERED_OUTSIDE = 0.9585;

    typedef enum int {
        NOMINAL, RAISED, LOWERED, FAR,
        RAISED_INSIDE, RAISED_OUTSIDE, LOWERED_INSIDE, LOWERED_OUTSIDE,
        CHANNELS
    } channel_t;

    function automatic real zt_low_factor(input int index);
        case (index)
            RAISED:          return ZT_LOW_RAISED;
            LOWERED:         return ZT_LOW_LOWERED;
            FAR:             return ZT_LOW_FAR;
            RAISED_INSIDE:   return ZT_LOW_RAISED_INSIDE;
            RAISED_OUTSIDE:  return ZT_LOW_RAISED_OUTSIDE;
            LOWERED_INSIDE:  return ZT_LOW_LOWERED_INSIDE;
            LOWERED_OUTSIDE: return ZT_LOW_LOWERED_OUTSIDE;
            default:         return 1.0;
        endcase
    endfunction

    // ------------------------------------------------------------------
    // Clocks and bench controls
    // ------------------------------------------------------------------

    logic       sample_clk  = 1'b0;
    logic       steer       = 1'b0;
    logic       rx_en       = 1'b0;
    logic       por_n       = 1'b0;
    logic       start       = 1'b0;
    logic [3:0] code_high   = CODE_HIGH;
    logic [3:0] code_low    = CODE_LOW;
    logic       force_on    = 1'b0;
    logic       force_value = 1'b0;
    logic       gain_stuck  = 1'b0;
    channel_t   channel     = NOMINAL;

    real i_in  = 0.0;
    real vtref = VTREF_V;
    real vth_a = VTH_A_V;
    real vth_b = VTH_B_V;

    always #(SAMPLE_STEP_NS / 2.0) sample_clk = ~sample_clk;
    always #(STEER_PERIOD_NS / 2.0) steer = ~steer;

    // ------------------------------------------------------------------
    // Sequencer and channel models
    // ------------------------------------------------------------------

    wire       gain_hi;
    wire       test_en;
    wire [3:0] code;
    wire       thsel;
    wire       ratio;
    wire       capture;
    wire       sdo;
    wire       done;

    wire       model_gain_hi = gain_hi | gain_stuck;
    real       out_of [CHANNELS];
    wire       decision_of [CHANNELS];
    real       out;

    always_comb out = out_of[channel];

    // The forced patterns enter through this multiplexer only, never inside
    // the sequencer or the model.
    wire decision = force_on ? force_value : decision_of[channel];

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

    // One model a channel of channel_t, the nominal one first
    for (genvar index = 0; index < CHANNELS; index++) begin : channels
        cmut_rx_model #(
            .STEP_S     (SAMPLE_STEP_NS * 1.0e-9),
            .ZT_LOW_OHM (zt_low_factor(index) * ZT_LOW_FIT_OHM)
        ) channel (
            .sample_clk (sample_clk),
            .i_in       (i_in),
            .rx_en      (rx_en),
            .gain_hi    (model_gain_hi),
            .test_en    (test_en),
            .steer      (steer),
            .thsel      (thsel),
            .ratio      (ratio),
            .capture    (capture),
            .code       (code),
            .vtref      (vtref),
            .vth_a      (vth_a),
            .vth_b      (vth_b),
            .out        (out_of[index]),
            .decision   (decision_of[index])
        );
    end

    // ------------------------------------------------------------------
    // Failure count and watchdog
    // ------------------------------------------------------------------

    int    failures = 0;
    int    cycles   = 0;
    string case_name = "power-up";

    function automatic void fail(input string message);
        failures++;
        $display("FAIL %s: %s", case_name, message);
    endfunction

    function automatic void check_bit(input string name, input int cycle, input logic got, input logic want);
        if (got !== want)
            fail($sformatf("cycle %0d %s is %b, expected %b", cycle, name, got, want));
    endfunction

    task automatic finish_run();
        $display("failures = %0d", failures);
        $finish;
    endtask

    always @(posedge steer) begin
        cycles++;
        if (cycles > CYCLE_LIMIT) begin
            fail($sformatf("bench did not reach its end within %0d STEER cycles", CYCLE_LIMIT));
            finish_run();
        end
    end

    // ------------------------------------------------------------------
    // OUT's step as the comparator sees it
    // ------------------------------------------------------------------

    real rest_v = 0.0;

    always @(posedge steer)
        rest_v <= out;

    // ------------------------------------------------------------------
    // CAPTURE timing
    // ------------------------------------------------------------------

    // CAPTURE may move only on STEER's fall, or in reset. Its level
    // over each rise is checked against the step's cycle in run_sequence.
    realtime last_fall_ns    = -1.0;
    logic    capture_at_rise = 1'b0;

    always @(negedge steer)
        last_fall_ns = $realtime;

    always @(posedge steer)
        capture_at_rise <= capture;

    always @(capture) begin
        if (rx_en && por_n && ($realtime != last_fall_ns || steer !== 1'b0))
            fail($sformatf("CAPTURE moved to %b at %.3f ns, away from STEER's fall (last fall %.3f ns)",
                           capture, $realtime, last_fall_ns));
    end

    // ------------------------------------------------------------------
    // Output checks
    // ------------------------------------------------------------------

    function automatic void check_idle(input int cycle);
        check_bit("GAIN_HI", cycle, gain_hi, 1'b1);
        check_bit("TEST_EN", cycle, test_en, 1'b0);
        check_bit("THSEL",   cycle, thsel,   1'b0);
        check_bit("RATIO",   cycle, ratio,   1'b0);
        check_bit("CAPTURE", cycle, capture, 1'b0);
        if (code !== 4'd0)
            fail($sformatf("cycle %0d CODE is %0d, expected 0", cycle, code));
    endfunction

    function automatic void check_reset(input string when);
        if ({gain_hi, test_en, code, thsel, ratio, capture, sdo, done} !== RESET_VALUE)
            fail($sformatf("%s outputs %b, reset values %b (GAIN_HI TEST_EN CODE THSEL RATIO CAPTURE SDO DONE)",
                           when, {gain_hi, test_en, code, thsel, ratio, capture, sdo, done}, RESET_VALUE));
    endfunction

    function automatic bit ratio_step(input int step);
        return step >= FIRST_RATIO;
    endfunction

    // (high, VTH_A), (high, VTH_B), (low, VTH_A), (low, VTH_B), then the
    // two ratio steps, at low gain and RATIO_CODE in cycles 0 to 2 and at
    // high gain and CODE_HIGH after them, THSEL following bit 0 of the step
    function automatic void check_step(input int cycle, input int step, input int position);
        logic       want_gain;
        logic [3:0] want_code;

        if (!ratio_step(step)) begin
            want_gain = step < 2;
            want_code = step < 2 ? code_high : code_low;
        end else if (position < CAPTURE_CYCLES) begin
            want_gain = 1'b0;
            want_code = RATIO_CODE;
        end else begin
            want_gain = 1'b1;
            want_code = code_high;
        end

        check_bit("TEST_EN", cycle, test_en, 1'b1);
        check_bit("GAIN_HI", cycle, gain_hi, want_gain);
        check_bit("THSEL",   cycle, thsel,   step % 2 == 1);
        check_bit("RATIO",   cycle, ratio,   ratio_step(step));
        check_bit("CAPTURE over the rise", cycle, capture_at_rise,
                  ratio_step(step) && position >= CAPTURE_OPEN && position <= CAPTURE_CLOSE);
        if (code !== want_code)
            fail($sformatf("cycle %0d CODE is %0d, expected %0d", cycle, code, want_code));
    endfunction

    // ------------------------------------------------------------------
    // Forced decision patterns
    // ------------------------------------------------------------------

    // One step: the four wait cycles in the low bits, then the eight
    // counted cycles, cycle 4 first.
    function automatic logic [STEP_CYCLES-1:0] step_pattern(input logic [3:0] waits, input logic [7:0] counted);
        return {counted, waits};
    endfunction

    function automatic logic [RUN_CYCLES-1:0] alternating();
        logic [RUN_CYCLES-1:0] pattern;
        for (int g = 0; g < RUN_CYCLES; g++)
            pattern[g] = (g % 2 == 0);
        return pattern;
    endfunction

    // ------------------------------------------------------------------
    // Reference word
    // ------------------------------------------------------------------

    function automatic logic [9:0] reference_word(input int ones [STEPS]);
        logic [5:0] pass;
        for (int s = 0; s < STEPS; s++)
            pass[STEPS - 1 - s] = (s % 2 == 1) ? (ones[s] <= HIGH_MAX_ONES) : (ones[s] >= LOW_MIN_ONES);
        return {&pass, pass, 3'b101};
    endfunction

    function automatic real threshold_gap(input int step);
        return VTREF_V - ((step % 2 == 1) ? VTH_B_V : VTH_A_V);
    endfunction

    function automatic real ratio_scale(input int step);
        return (step % 2 == 1) ? RATIO_SCALE_B : RATIO_SCALE_A;
    endfunction

    // ------------------------------------------------------------------
    // One sequence
    // ------------------------------------------------------------------

    real step_v [STEPS];
    real held_v [STEPS];

    // Raises START, follows the whole sequence cycle by cycle and compares
    // the serial word with the bench's own reference. With reset_at set, RX_EN
    // drops in that cycle and the task ends after the reset checks.
    task automatic run_sequence(input logic [9:0]            intended,
                                input bit                    forced = 1'b0,
                                input logic [RUN_CYCLES-1:0] pattern = '0,
                                input bit                    hold_start = 1'b0,
                                input int                    reset_at = -1);
        int         ones [STEPS];
        real        level_sum [STEPS];
        logic [9:0] expected;
        logic [9:0] received;
        int         latency;
        int         step;
        int         position;
        real        out_step;
        real        held;
        bit         reference;

        for (int s = 0; s < STEPS; s++) begin
            ones[s]      = 0;
            level_sum[s] = 0.0;
            held_v[s]    = 0.0;
        end
        expected = 10'h000;
        received = 10'h000;
        held     = 0.0;

        // Ones before the first step must not be counted.
        force_on    = forced;
        force_value = 1'b1;

        // start
        @(negedge steer);
        start   = 1'b1;
        latency = 0;
        do begin
            @(negedge steer);
            latency++;
        end while (test_en !== 1'b1 && latency < START_LATENCY);
        if (test_en !== 1'b1) begin
            fail($sformatf("no step within %0d cycles of START", START_LATENCY));
            start    = 1'b0;
            force_on = 1'b0;
            return;
        end

        for (int g = 0; g < RUN_CYCLES + WORD_BITS + TAIL_CYCLES; g++) begin
            if (g > 0)
                @(negedge steer);
            if (g == 3 && !hold_start)
                start = 1'b0;

            if (g == reset_at) begin
                #(STEER_PERIOD_NS / 8.0);
                if (g < RUN_CYCLES)
                    check_bit("CAPTURE before the reset", g, capture,
                              ratio_step(g / STEP_CYCLES) && g % STEP_CYCLES < CAPTURE_CLOSE);
                rx_en = 1'b0;
                #1;
                check_reset($sformatf("cycle %0d, RX_EN low:", g));
                repeat (3) begin
                    @(negedge steer);
                    check_reset("RX_EN held low:");
                end
                start    = 1'b0;
                force_on = 1'b0;
                #(STEER_PERIOD_NS / 8.0);
                rx_en = 1'b1;
                return;
            end

            if (g < RUN_CYCLES) begin
                // stepping
                step     = g / STEP_CYCLES;
                position = g % STEP_CYCLES;
                check_step(g, step, position);
                out_step = rest_v - out;
                if (ratio_step(step) && position == CAPTURE_CLOSE) begin
                    held         = out_step;
                    held_v[step] = out_step;
                end
                if (forced) begin
                    force_value = pattern[g];
                    reference   = pattern[g];
                end else begin
                    reference = out_step > (ratio_step(step) ? ratio_scale(step) * held
                                                             : threshold_gap(step));
                    if (position >= WAIT_CYCLES)
                        level_sum[step] += out_step;
                end
                if (position >= WAIT_CYCLES && reference)
                    ones[step]++;
            end else if (g < RUN_CYCLES + WORD_BITS) begin
                // status frame
                position = g - RUN_CYCLES;
                if (position == 0)
                    expected = reference_word(ones);
                force_value = 1'b1;
                check_idle(g);
                check_bit("DONE", g, done, 1'b1);
                check_bit($sformatf("SDO bit %0d", WORD_BITS - 1 - position), g, sdo,
                          expected[WORD_BITS - 1 - position]);
                received[WORD_BITS - 1 - position] = sdo;
            end else begin
                // after the frame
                check_idle(g);
                check_bit("DONE", g, done, 1'b0);
                check_bit("SDO",  g, sdo,  1'b0);
            end
        end

        for (int s = 0; s < STEPS; s++)
            step_v[s] = level_sum[s] / (STEP_CYCLES - WAIT_CYCLES);
        if (!forced) begin
            $display("%s: steps %.1f %.1f %.1f %.1f %.1f %.1f mV, ones %0d %0d %0d %0d %0d %0d", case_name,
                     1.0e3 * step_v[0], 1.0e3 * step_v[1], 1.0e3 * step_v[2],
                     1.0e3 * step_v[3], 1.0e3 * step_v[4], 1.0e3 * step_v[5],
                     ones[0], ones[1], ones[2], ones[3], ones[4], ones[5]);
            $display("%s: held steps %.1f %.1f mV", case_name, 1.0e3 * held_v[4], 1.0e3 * held_v[5]);
        end
        $display("%s: word %b, reference %b", case_name, received, expected);

        if (received !== expected)
            fail($sformatf("status word %b, reference %b", received, expected));
        if (received[2:0] !== 3'b101)
            fail($sformatf("frame bits %b, expected 101", received[2:0]));
        if (expected !== intended)
            fail($sformatf("reference word %b differs from the case's word %b", expected, intended));

        force_on = 1'b0;
        start    = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------

    localparam real EDGE_SPAN = 0.01;

    function automatic void check_edge_channel(input string name, input real factor, input real boundary);
        if (factor < boundary * (1.0 - EDGE_SPAN) || factor > boundary * (1.0 + EDGE_SPAN))
            fail($sformatf("%s channel x%.4f lies more than %.0f%% from its edge x%.4f",
                           name, factor, 100.0 * EDGE_SPAN, boundary));
    endfunction

    real unit_low_v;
    real upper_low_v;
    real raised_edge;
    real lowered_edge;

    initial begin
        // The off-nominal channels scale the fit that the bench copies.
        if (channels[NOMINAL].channel.ZT_LOW_OHM != ZT_LOW_FIT_OHM)
            fail($sformatf("bench copy of ZT_LOW_OHM %g differs from the model's %g",
                           ZT_LOW_FIT_OHM, channels[NOMINAL].channel.ZT_LOW_OHM));

        // power-up with RX_EN already high
        rx_en = 1'b1;
        por_n = 1'b0;
        repeat (3) @(negedge steer);
        check_reset("POR_N low:");
        #(STEER_PERIOD_NS / 8.0);
        por_n = 1'b1;
        repeat (4) @(negedge steer);
        check_reset("after POR_N release:");

        // nominal codes
        case_name = "nominal";
        run_sequence(WORD_PASS);
        unit_low_v = step_v[2] / CODE_LOW;

        // The held step scales with the low-gain Zt, so the nominal run
        // places both ratio edges as factors on it. Each edge channel must
        // stay within EDGE_SPAN of its edge, or a refit leaves it testing
        // nothing near the edge.
        raised_edge  = step_v[4] / (RATIO_SCALE_A * held_v[4]);
        lowered_edge = step_v[5] / (RATIO_SCALE_B * held_v[5]);
        $display("%s: ratio edges at low-gain Zt x%.4f and x%.4f", case_name, raised_edge, lowered_edge);
        check_edge_channel("raised inside",   ZT_LOW_RAISED_INSIDE,   raised_edge);
        check_edge_channel("raised outside",  ZT_LOW_RAISED_OUTSIDE,  raised_edge);
        check_edge_channel("lowered inside",  ZT_LOW_LOWERED_INSIDE,  lowered_edge);
        check_edge_channel("lowered outside", ZT_LOW_LOWERED_OUTSIDE, lowered_edge);

        // codes below the window
        case_name = "CODE_HIGH 0";
        code_high = 4'd0;
        run_sequence(10'b0_011101_101);
        code_high = CODE_HIGH;

        case_name = "CODE_LOW 2";
        code_low = 4'd2;
        run_sequence(10'b0_110111_101);
        code_low = CODE_LOW;

        // codes above the window
        case_name = "CODE_HIGH 3";
        code_high = 4'd3;
        run_sequence(10'b0_101110_101);
        code_high = CODE_HIGH;

        // The model's low-gain transimpedance may leave even code 15 under
        // VTH_B, so the expected word follows the measured step per unit code.
        case_name   = "CODE_LOW 15";
        code_low    = 4'd15;
        upper_low_v = 15.0 * unit_low_v;
        $display("%s: %.1f mV expected from the nominal low-gain step", case_name, 1.0e3 * upper_low_v);
        run_sequence(upper_low_v > threshold_gap(3) ? 10'b0_111011_101 : WORD_PASS);
        code_low = CODE_LOW;

        // A gain select stuck high lifts the low-gain steps far above VTH_B
        // and the captured steps far above the compared one.
        case_name  = "GAIN_HI stuck high";
        gain_stuck = 1'b1;
        run_sequence(10'b0_111001_101);
        gain_stuck = 1'b0;

        // gain step too small, then too large
        case_name = "low-gain Zt x1.15";
        channel   = RAISED;
        run_sequence(10'b0_111101_101);

        case_name = "low-gain Zt x0.85";
        channel   = LOWERED;
        run_sequence(10'b0_111110_101);

        case_name = "low-gain Zt x1.4";
        channel   = FAR;
        run_sequence(10'b0_111001_101);

        // either side of each ratio edge
        case_name = "low-gain Zt x1.058";
        channel   = RAISED_INSIDE;
        run_sequence(WORD_PASS);

        case_name = "low-gain Zt x1.065";
        channel   = RAISED_OUTSIDE;
        run_sequence(10'b0_111101_101);

        case_name = "low-gain Zt x0.955";
        channel   = LOWERED_INSIDE;
        run_sequence(WORD_PASS);

        case_name = "low-gain Zt x0.948";
        channel   = LOWERED_OUTSIDE;
        run_sequence(10'b0_111110_101);
        channel   = NOMINAL;

        // forced decisions
        case_name = "alternating";
        run_sequence(10'b0_000000_101, 1'b1, alternating());

        // 7 and 1 ones pass, 6 and 2 fail, wait-cycle ones ignored
        case_name = "bounds 7 1 6 2 7 1";
        run_sequence(10'b0_110011_101, 1'b1,
                     {step_pattern(4'hF, 8'h01), step_pattern(4'h0, 8'hFE),
                      step_pattern(4'h0, 8'h81), step_pattern(4'hF, 8'h3F),
                      step_pattern(4'hF, 8'h80), step_pattern(4'h0, 8'h7F)});

        case_name = "bounds 6 2 7 1 6 2";
        run_sequence(10'b0_001100_101, 1'b1,
                     {step_pattern(4'h0, 8'h18), step_pattern(4'hF, 8'h3F),
                      step_pattern(4'hF, 8'h01), step_pattern(4'hF, 8'hFE),
                      step_pattern(4'h0, 8'h42), step_pattern(4'hF, 8'hFC)});

        // START held high
        case_name = "START held";
        run_sequence(WORD_PASS, 1'b0, '0, 1'b1);
        for (int g = 0; g < 2 * STEP_CYCLES; g++) begin
            @(negedge steer);
            if (test_en !== 1'b0 || done !== 1'b0)
                fail($sformatf("cycle %0d after the frame a sequence ran with START held high", g));
        end

        case_name = "START new edge";
        start = 1'b0;
        repeat (3) @(negedge steer);
        run_sequence(WORD_PASS);

        // RX_EN low while stepping, then a whole sequence
        case_name = "reset while stepping";
        run_sequence(WORD_PASS, 1'b0, '0, 1'b0, STEP_CYCLES + 7);
        repeat (4) @(negedge steer);
        check_reset("after RX_EN release:");
        case_name = "after reset while stepping";
        run_sequence(WORD_PASS);

        // RX_EN low with CAPTURE high
        case_name = "reset while capturing";
        run_sequence(WORD_PASS, 1'b0, '0, 1'b0, FIRST_RATIO * STEP_CYCLES + CAPTURE_OPEN);
        repeat (4) @(negedge steer);
        check_reset("after RX_EN release:");
        case_name = "after reset while capturing";
        run_sequence(WORD_PASS);

        // RX_EN low while the word is shifted out
        case_name = "reset while shifting";
        run_sequence(WORD_PASS, 1'b0, '0, 1'b0, RUN_CYCLES + 3);
        repeat (4) @(negedge steer);
        check_reset("after RX_EN release:");
        case_name = "after reset while shifting";
        run_sequence(WORD_PASS);

        // START already high when RX_EN returns
        case_name = "START high at reset release";
        @(negedge steer);
        start = 1'b1;
        #(STEER_PERIOD_NS / 8.0);
        rx_en = 1'b0;
        repeat (3) @(negedge steer);
        rx_en = 1'b1;
        for (int g = 0; g < 2 * STEP_CYCLES; g++) begin
            @(negedge steer);
            if (test_en !== 1'b0 || done !== 1'b0)
                fail($sformatf("cycle %0d after RX_EN returned a sequence ran with START already high", g));
        end
        start = 1'b0;
        repeat (3) @(negedge steer);
        case_name = "after START high at reset release";
        run_sequence(WORD_PASS);

        finish_run();
    end

endmodule

`default_nettype wire
