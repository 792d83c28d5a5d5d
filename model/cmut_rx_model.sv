// ------------------------------------------------------------------
// cmut_rx_model.sv: real-number model of the receive channel
// ------------------------------------------------------------------

// The model leaves out slewing and clipping beyond the specified input,
// power-up and the regulator, the comparator's noise, metastability and
// zeroing (what offset remains is one fixed OFFSET_V), droop of its rest
// and held samples, CAPTURE's arrival time after STEER's fall, error of
// the ratio scales (exactly 20/23 and 22/23 here), injector mismatch, and
// flicker noise below the band.
//
// The defaults are the fit of the model bench (model/bench.py) at tt on
// the extracted core and bank, where it put the model 0.0014 dB from the
// transistors at 2.6 MHz.

`timescale 1ns / 1ps
`default_nettype none

module cmut_rx_model #(
    parameter real STEP_S          = 1.0e-9,        // period of sample_clk
    parameter real ZT_HIGH_OHM     = 1.537538e+05,
    parameter real F0_HIGH_HZ      = 1.764809e+07,
    parameter real ZETA_HIGH       = 1.610066e+00,
    parameter real ZT_LOW_OHM      = 1.390801e+04,
    parameter real F0_LOW_HZ       = 5.766297e+07,
    parameter real ZETA_LOW        = 6.944572e-01,
    parameter real NOISE_WHITE     = 3.563482e-13,  // A/rtHz, input-referred
    parameter real NOISE_CORNER_HZ = 2.376590e+06,  // density up by sqrt(2)
    parameter real OUT_REST_V      = 5.443919e-01,
    parameter real INJECT_STEP_A   = 1.0e-6,        // per code step
    parameter real OFFSET_V        = 0.0,           // offset left after zeroing
    parameter bit  NOISE_ON        = 1'b0,
    parameter int  SEED            = 1
) (
    input  wire       sample_clk,
    input  real       i_in,
    input  wire       rx_en,
    input  wire       gain_hi,
    input  wire       test_en,
    input  wire       steer,
    input  wire       thsel,
    input  wire       ratio,
    input  wire       capture,
    input  wire [3:0] code,
    input  real       vtref,
    input  real       vth_a,
    input  real       vth_b,
    output real       out,
    output logic      decision
);

    localparam real PI            = 3.14159265358979323846;
    localparam real PREWARP_HZ    = 2.6e6;
    localparam real RATIO_SCALE_A = 20.0 / 23.0;
    localparam real RATIO_SCALE_B = 22.0 / 23.0;

    // ------------------------------------------------------------------
    // Loop of the selected gain
    // ------------------------------------------------------------------

    real zt, w0, zeta;

    assign zt   = gain_hi ? ZT_HIGH_OHM : ZT_LOW_OHM;
    assign w0   = 2.0 * PI * (gain_hi ? F0_HIGH_HZ : F0_LOW_HZ);
    assign zeta = gain_hi ? ZETA_HIGH : ZETA_LOW;

    // Trapezoidal steps of h/2 = tan(pi f_p T) / (2 pi f_p) are the bilinear
    // transform pre-warped at f_p, so the response is exact at 2.6 MHz.
    localparam real HALF_STEP = $tan(PI * PREWARP_HZ * STEP_S) / (2.0 * PI * PREWARP_HZ);

    // ------------------------------------------------------------------
    // Noise source
    // ------------------------------------------------------------------

    // A white sequence of variance 1/(2T) has a one-sided density of 1/Hz
    // below Nyquist. The second one, differenced, rises as (f/f_c)^2.
    localparam real WHITE_SCALE  = NOISE_WHITE / $sqrt(2.0 * STEP_S);
    localparam real RISING_SCALE = WHITE_SCALE / (2.0 * PI * NOISE_CORNER_HZ * STEP_S);

    longint unsigned rng_state;

    function automatic longint unsigned splitmix64(input longint unsigned value);
        longint unsigned mixed;
        mixed = value + 64'h9E3779B97F4A7C15;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        return mixed ^ (mixed >> 31);
    endfunction

    // xorshift64, then the top 53 bits as a uniform on (0, 1]
    function automatic real next_uniform();
        rng_state = rng_state ^ (rng_state << 13);
        rng_state = rng_state ^ (rng_state >> 7);
        rng_state = rng_state ^ (rng_state << 17);
        return (real'(rng_state >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    // Box-Muller, both outputs used
    task automatic draw_gauss_pair(output real first, output real second);
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(next_uniform()));
        angle  = 2.0 * PI * next_uniform();
        first  = radius * $cos(angle);
        second = radius * $sin(angle);
    endtask

    initial begin
        rng_state = splitmix64(64'(SEED));
        if (rng_state == 0) rng_state = 64'h2545F4914F6CDD1D;
    end

    // ------------------------------------------------------------------
    // Channel
    // ------------------------------------------------------------------

    // OUT = OUT_REST_V - Zt(s) (i_in + i_test + i_noise)
    // Zt(s) = ZT w0^2 / (s^2 + 2 zeta w0 s + w0^2)

    real response, slope, drive_last, rising_last, i_test;

    initial begin
        response    = 0.0;
        slope       = 0.0;
        drive_last  = 0.0;
        rising_last = 0.0;
        out         = 0.0;
    end

    assign i_test = (test_en && steer) ? real'(code) * INJECT_STEP_A : 0.0;

    // State is y = Zt * i and dy/dt, so it carries over a gain change.
    always @(posedge sample_clk or negedge rx_en) begin : step
        real white, rising, i_noise, drive, carried, pushed, det, next_slope, next_response;

        if (!rx_en) begin
            response    <= 0.0;
            slope       <= 0.0;
            drive_last  <= 0.0;
            rising_last <= 0.0;
            out         <= 0.0;
        end else begin
            i_noise = 0.0;
            if (NOISE_ON) begin
                draw_gauss_pair(white, rising);
                i_noise = WHITE_SCALE * white + RISING_SCALE * (rising - rising_last);
                rising_last <= rising;
            end
            drive = i_in + i_test + i_noise;

            // y'' = w0^2 (Zt i - y) - 2 zeta w0 y', trapezoidal step
            carried       = response + HALF_STEP * slope;
            pushed        = slope + HALF_STEP * (w0 * w0 * (zt * (drive + drive_last) - response)
                                                 - 2.0 * zeta * w0 * slope);
            det           = 1.0 + 2.0 * HALF_STEP * zeta * w0 + HALF_STEP * HALF_STEP * w0 * w0;
            next_slope    = (pushed - HALF_STEP * w0 * w0 * carried) / det;
            next_response = carried + HALF_STEP * next_slope;

            response   <= next_response;
            slope      <= next_slope;
            drive_last <= drive;
            out        <= OUT_REST_V - next_response;
        end
    end

    // ------------------------------------------------------------------
    // Comparator and SR latch
    // ------------------------------------------------------------------

    // OUT's step is its level at STEER's rise less its level at the fall.
    // In ratio mode each fall with CAPTURE high holds its step, THSEL scales
    // it to the reference, and the decision of that fall carries no meaning.
    real rest_level, held_step;

    initial begin
        decision   = 1'b0;
        rest_level = 0.0;
        held_step  = 0.0;
    end

    always @(posedge steer)
        rest_level <= out;

    always @(negedge steer) begin : strobe
        real out_step, reference_step;

        if (test_en) begin
            out_step       = rest_level - out;
            if (ratio)
                reference_step = held_step * (thsel ? RATIO_SCALE_B : RATIO_SCALE_A);
            else
                reference_step = vtref - (thsel ? vth_b : vth_a);
            decision      <= out_step > reference_step + OFFSET_V;
            if (ratio && capture)
                held_step <= out_step;
        end
    end

endmodule

`default_nettype wire
