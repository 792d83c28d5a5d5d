// ------------------------------------------------------------------
// tone_tb.sv: tone and noise records of the channel model
// ------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

// The model bench sets every parameter from its fit, so the defaults here
// are left unusable and are refused at time zero.
module tone_tb #(
    parameter real STEP_S          = 1.0e-9,
    parameter real ZT_HIGH_OHM     = 0.0,
    parameter real F0_HIGH_HZ      = 0.0,
    parameter real ZETA_HIGH       = 0.0,
    parameter real ZT_LOW_OHM      = 0.0,
    parameter real F0_LOW_HZ       = 0.0,
    parameter real ZETA_LOW        = 0.0,
    parameter real NOISE_WHITE     = 0.0,
    parameter real NOISE_CORNER_HZ = 0.0,
    parameter real OUT_REST_V      = 0.0,
    parameter bit  NOISE_ON        = 1'b0,
    parameter int  SEED            = 1
);

    localparam real PI = 3.14159265358979323846;

    // ------------------------------------------------------------------
    // Model
    // ------------------------------------------------------------------

    logic sample_clk;
    logic rx_en      = 1'b0;
    logic gain_hi    = 1'b1;
    real  i_in       = 0.0;
    real  out;
    /* verilator lint_off UNUSEDSIGNAL */
    logic decision;
    /* verilator lint_on UNUSEDSIGNAL */

    initial sample_clk = 1'b0;
    always #(STEP_S * 0.5e9) sample_clk = ~sample_clk;

    cmut_rx_model #(
        .STEP_S          (STEP_S),
        .ZT_HIGH_OHM     (ZT_HIGH_OHM),
        .F0_HIGH_HZ      (F0_HIGH_HZ),
        .ZETA_HIGH       (ZETA_HIGH),
        .ZT_LOW_OHM      (ZT_LOW_OHM),
        .F0_LOW_HZ       (F0_LOW_HZ),
        .ZETA_LOW        (ZETA_LOW),
        .NOISE_WHITE     (NOISE_WHITE),
        .NOISE_CORNER_HZ (NOISE_CORNER_HZ),
        .OUT_REST_V      (OUT_REST_V),
        .NOISE_ON        (NOISE_ON),
        .SEED            (SEED)
    ) model (
        .sample_clk (sample_clk),
        .i_in       (i_in),
        .rx_en      (rx_en),
        .gain_hi    (gain_hi),
        .test_en    (1'b0),
        .steer      (1'b0),
        .thsel      (1'b0),
        .ratio      (1'b0),
        .capture    (1'b0),
        .code       (4'd0),
        .vtref      (0.45),
        .vth_a      (0.348),
        .vth_b      (0.215),
        .out        (out),
        .decision   (decision)
    );

    // ------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------

    real    tone_hz, amplitude;
    int     settle_steps, record_steps, gains;
    string  record_path;
    int     record_file;
    longint step_index;

    initial begin
        if (ZT_HIGH_OHM <= 0.0 || ZT_LOW_OHM <= 0.0 || F0_HIGH_HZ <= 0.0 || F0_LOW_HZ <= 0.0
            || ZETA_HIGH <= 0.0 || ZETA_LOW <= 0.0)
            $fatal(1, "tone_tb: loop parameters not set");
        if (NOISE_ON && (NOISE_WHITE <= 0.0 || NOISE_CORNER_HZ <= 0.0))
            $fatal(1, "tone_tb: noise parameters not set");
        if (!$value$plusargs("tone_hz=%f", tone_hz)
            || !$value$plusargs("amplitude=%f", amplitude)
            || !$value$plusargs("settle_steps=%d", settle_steps)
            || !$value$plusargs("record_steps=%d", record_steps)
            || !$value$plusargs("gains=%d", gains)
            || !$value$plusargs("record=%s", record_path))
            $fatal(1, "tone_tb: needs +tone_hz +amplitude +settle_steps +record_steps +gains +record");
        if (gains < 1 || gains > 2 || record_steps < 1 || settle_steps < 0)
            $fatal(1, "tone_tb: bad record settings");

        record_file = $fopen(record_path, "w");
        if (record_file == 0) $fatal(1, "tone_tb: cannot open %s", record_path);
        $fwrite(record_file, "gain_hi i_in out\n");

        // power-up, then high gain and low gain on one running tone
        repeat (4) @(negedge sample_clk);
        rx_en      = 1'b1;
        step_index = 0;
        for (int gain = 0; gain < gains; gain++) begin
            gain_hi = (gain == 0);
            for (int step = 0; step < settle_steps + record_steps; step++) begin
                i_in = amplitude * $sin(2.0 * PI * tone_hz * STEP_S * real'(step_index));
                step_index++;
                @(negedge sample_clk);
                if (step >= settle_steps)
                    $fwrite(record_file, "%0d %.12e %.12e\n", gain_hi, i_in, out);
            end
        end

        $fclose(record_file);
        $finish;
    end

endmodule

`default_nettype wire
