// ----------------------------------------------------------------------------
// pk_thd_tb.sv   model on the THD test signal
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pk_thd_tb;

    // fitted at the corner by the model bench
    `include "pk_model_parameters.svh"

    localparam real period     = 100.0;     // ns
    localparam real transition = 0.3;       // ns
    localparam real gap        = 2.5;       // ns
    localparam real high       = period / 2.0 - gap - 2.0 * transition;
    localparam real fall1      = period / 2.0;
    localparam real rise2      = fall1 + 1.0 + transition + gap;
    localparam real first      = 1300.0;    // ns, first sample
    localparam int  count      = 128;

    logic en = 1'b1;
    logic p1 = 1'b1;
    logic p2 = 1'b0;
    real  frequency;
    real  amplitude;
    string samples;
    real  vin;
    real  vout;
    real  vcm;
    int   handle;

    // the thd bench's signal unless a sweep asks for another
    initial begin
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 234.375e3;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.411;
        if (!$value$plusargs("samples=%s", samples))     samples   = "model_samples.txt";
    end

    // The model samples on p1 falling, which here takes the time of the
    // bench's early phase p1e, 1 ns ahead of p1.
    initial begin
        #(fall1);
        forever begin
            p1 = 1'b0;
            #(rise2 - fall1);
            p2 = 1'b1;
            #(high + transition);
            p2 = 1'b0;
            #(transition + gap);
            p1 = 1'b1;
            #(period - (rise2 - fall1) - (high + transition) - (transition + gap));
        end
    end

    always #(0.1) vin = amplitude * $sin(6.283185307179586 * frequency * $realtime * 1.0e-9);

    pk_ota_model #(
        .a0          (fit_a0),
        .k2          (fit_k2),
        .k3          (fit_k3),
        .k5          (fit_k5),
        .k7          (fit_k7),
        .f_unity     (fit_f_unity),
        .f_pole2     (fit_f_pole2),
        .slew        (fit_slew),
        .v_high      (fit_v_high),
        .v_low       (fit_v_low),
        .beta        (fit_beta),
        .tau_s0      (fit_tau_s0),
        .tau_s2      (fit_tau_s2),
        .tau_s4      (fit_tau_s4),
        .tau_s6      (fit_tau_s6),
        .tau_s8      (fit_tau_s8),
        .cm_gain     (fit_cm_gain),
        .cm_decay    (fit_cm_decay),
        .cm_kick     (fit_cm_kick),
        .cm_memory   (fit_cm_memory),
        .cm_coupling (fit_cm_coupling),
        .v_noise     (fit_v_noise)
    ) ota (
        .en        (en),
        .p1        (p1),
        .p2        (p2),
        .bias      (1.0),
        .vdd       (1.8),
        .ref_level (0.9),
        .vin       (vin),
        .vout      (vout),
        .vcm       (vcm)
    );

    initial begin
        #(first);
        handle = $fopen(samples, "w");
        if (handle == 0) $fatal(1, "cannot write %s", samples);
        repeat (count) begin
            $fdisplay(handle, "%.6e %.9e", $realtime * 1.0e-9, vout);
            #(period);
        end
        $fclose(handle);
        $finish;
    end

endmodule
