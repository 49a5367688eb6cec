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

    // gain-of-two stage
    parameter real gain     = 2.0,       // Cs over Cf
    parameter real beta     = 0.3,       // feedback factor, amplify phase

    // common-mode loop
    parameter real cm_gain     = 1.0,    // settled output common mode over ref
    parameter real cm_decay    = 0.67,   // error left by each refresh
    parameter real cm_tau      = 5.0e-9, // continuous settling, s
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
    real held;
    real internal;
    real drive;
    real unity;
    real slew_rate;
    real cm_held;
    real noise;
    int  noise_seed;
    bit  amplify;

    // static error of the input, h(v)/a0
    function automatic real static_input(input real v);
        return (v + k2 * v ** 2 + k3 * v ** 3 + k5 * v ** 5 + k7 * v ** 7) / a0;
    endfunction

    function automatic real clip(input real v, input real low, input real high);
        return v < low ? low : (v > high ? high : v);
    endfunction

    initial begin
        dt         = step * 1.0e-9;
        held       = 0.0;
        internal   = 0.0;
        vout       = 0.0;
        vcm        = 0.0;
        cm_held    = ref_nominal;
        noise      = 0.0;
        noise_seed = seed;
        amplify    = 0;
    end

    // sampling and refresh
    always @(negedge p1) if (en) begin
        held = vin;
        if (v_noise > 0.0)
            noise = v_noise * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    end

    // Each refresh moves the held common mode a share of the way to where
    // the loop settles.
    always @(posedge p2) if (en) begin
        amplify = 1;
        cm_held = cm_decay * cm_held
                + (1.0 - cm_decay) * (ref_nominal + cm_gain * (ref_level - ref_nominal));
    end

    always @(posedge p1) amplify = 0;

    // Parking: en low turns every current off and lifts both outputs to vdd.
    always @(negedge en) begin
        internal = 0.0;
        vout     = 0.0;
    end

    // one integration step
    always #(step) begin
        if (!en) begin
            vout    = 0.0;
            vcm     = vdd;
            cm_held = vdd;
        end else begin
            unity     = two_pi * f_unity * $sqrt(bias);
            slew_rate = slew * 1.0e6 * bias;

            // Reset in unity gain on p1. After p1 the summing nodes float,
            // and the charge of the amplify phase holds until the next p1.
            if (p1)
                drive = -vout;
            else if (amplify)
                drive = beta * (gain * held + noise - vout);
            else
                drive = -beta * vout;

            internal = internal + dt * (slew_rate * $tanh(unity * drive / slew_rate)
                                        - unity * static_input(internal));
            internal = clip(internal, v_low, v_high);
            vout     = vout + dt * two_pi * f_pole2 * (internal - vout);

            vcm = vcm + dt * (cm_held - vcm) / cm_tau;
        end
    end

endmodule
