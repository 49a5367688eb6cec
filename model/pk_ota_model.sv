// ----------------------------------------------------------------------------
// pk_ota_model.sv   real-number OTA in its gain-of-two stage
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pk_ota_model #(
    // differential path
    parameter real a0       = 700.0,     // DC gain, V/V
    parameter real k2       = 0.0,       // even compression, 1/V
    parameter real k3       = 0.0,       // odd compression, 1/V^2
    parameter real k5       = 0.0,       // odd compression near the top, 1/V^4
    parameter real k7       = 0.0,       // odd compression near the top, 1/V^6
    parameter real f_unity  = 150.0e6,   // unity-gain frequency, Hz
    parameter real f_pole2  = 400.0e6,   // second pole, Hz
    parameter real slew     = 150.0,     // slew rate, V/us
    parameter real v_high   = 1.2,       // differential output saturation, V
    parameter real v_low    = -1.2,      // differential output saturation, V

    // sampling network, delay tau_s0 + tau_s2 v^2 + ... + tau_s8 v^8
    parameter real tau_s0   = 0.0,       // s, 0 for an ideal sample
    parameter real tau_s2   = 0.0,       // s/V^2
    parameter real tau_s4   = 0.0,       // s/V^4
    parameter real tau_s6   = 0.0,       // s/V^6
    parameter real tau_s8   = 0.0,       // s/V^8

    // gain-of-two stage
    parameter real gain     = 2.0,       // Cs over Cf
    parameter real beta     = 0.3,       // feedback factor, amplify phase

    // common-mode loop
    parameter real cm_gain     = 1.0,    // settled output common mode over ref
    parameter real cm_decay    = 0.67,   // error left by each refresh
    parameter real cm_tau      = 5.0e-9, // continuous settling, s
    parameter real cm_kick     = 0.0,    // left by one amplify step, V/V^2
    parameter real cm_memory   = 0.0,    // held by the refreshes, V/V^2
    parameter real cm_coupling = 0.0,    // input error per V of common mode and V of output, 1/V
    parameter real ref_nominal = 0.9,    // V

    // noise
    parameter real v_noise  = 0.0,       // output noise of one sample, V rms
    parameter int  seed     = 1,

    parameter real step     = 0.02       // integration step, ns
) (
    input  logic en,
    input  logic p1,
    input  logic p2,
    input  real  bias,                   // bias current over nominal
    input  real  vdd,
    input  real  ref_level,
    input  real  vin,                    // differential input, V
    output real  vout,                   // differential output, V
    output real  vcm                     // output common mode, V
);

    localparam real two_pi = 6.283185307179586;

    real dt;
    real tracked;
    real held;
    real internal;
    real drive;
    real unity;
    real slew_rate;
    real cm_held;
    real last_output;
    real past_kicks;
    real cm_shift;
    real noise;
    int  noise_seed;
    bit  amplify;

    // static error of the input, h(v)/a0
    function automatic real static_input(input real v);
        return (v + k2 * v ** 2 + k3 * v ** 3 + k5 * v ** 5 + k7 * v ** 7) / a0;
    endfunction

    // Input error at the output v. The common mode held by past kicks
    // moves the gain.
    function automatic real input_error(input real v);
        return static_input(v) + cm_coupling * cm_shift * v;
    endfunction

    // delay of the sampling network at the input v
    function automatic real sample_delay(input real v);
        return tau_s0 + tau_s2 * v ** 2 + tau_s4 * v ** 4 + tau_s6 * v ** 6 + tau_s8 * v ** 8;
    endfunction

    function automatic real clip(input real v, input real low, input real high);
        return v < low ? low : (v > high ? high : v);
    endfunction

    initial begin
        dt          = step * 1.0e-9;
        tracked     = 0.0;
        held        = 0.0;
        internal    = 0.0;
        vout        = 0.0;
        vcm         = 0.0;
        cm_held     = ref_nominal;
        last_output = 0.0;
        past_kicks  = 0.0;
        cm_shift    = 0.0;
        noise       = 0.0;
        noise_seed  = seed;
        amplify     = 0;
    end

    // sampling and refresh
    always @(negedge p1) if (en) begin
        held = tracked;
        if (v_noise > 0.0)
            noise = v_noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    end

    // Each refresh moves the held common mode a share of the way to where
    // the loop settles, and takes in the kick of the last amplify step.
    always @(posedge p2) if (en) begin
        amplify    = 1;
        cm_held    = cm_decay * cm_held
                   + (1.0 - cm_decay) * (ref_nominal + cm_gain * (ref_level - ref_nominal));
        past_kicks = cm_decay * past_kicks + (1.0 - cm_decay) * last_output ** 2;
        cm_shift   = cm_memory * past_kicks;
    end

    always @(negedge p2) if (en) last_output = vout;

    // The bottom plates were shorted in the amplify phase, so Cs starts the
    // sample phase empty.
    always @(posedge p1) begin
        amplify = 0;
        tracked = 0.0;
    end

    // Parking: en low turns every current off and lifts both outputs to vdd.
    always @(negedge en) begin
        internal = 0.0;
        vout     = 0.0;
    end

    // one integration step
    always #(step) begin
        if (!en) begin
            vout       = 0.0;
            vcm        = vdd;
            cm_held    = vdd;
            past_kicks = 0.0;
            cm_shift   = 0.0;
        end else begin
            unity     = two_pi * f_unity * $sqrt(bias);
            slew_rate = slew * 1.0e6 * bias;

            // Cs follows the input through the source and the switches.
            if (p1)
                tracked = tau_s0 > 0.0
                        ? vin + (tracked - vin) * $exp(-dt / sample_delay(vin))
                        : vin;

            // Reset in unity gain on p1. After p1 the summing nodes float,
            // and the charge of the amplify phase holds until the next p1.
            if (p1)
                drive = -vout;
            else if (amplify)
                drive = beta * (gain * held + noise - vout);
            else
                drive = -beta * vout;

            internal = internal + dt * (slew_rate * $tanh(unity * drive / slew_rate)
                                        - unity * input_error(internal));
            internal = clip(internal, v_low, v_high);
            vout     = vout + dt * two_pi * f_pole2 * (internal - vout);

            vcm = vcm + dt * (cm_held + cm_shift + cm_kick * vout ** 2 - vcm) / cm_tau;
        end
    end

endmodule
