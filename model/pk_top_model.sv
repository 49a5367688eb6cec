// ----------------------------------------------------------------------------
// pk_top_model.sv   real-number model of the phase-keeper macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pk_top_model #(
    // reference
    parameter real i_nominal  = 20.0,     // ibias at code 18, uA
    parameter real trim_step  = 0.0165,   // resistor step over nominal, one code
    parameter int  code_nominal = 18,

    // supply current over ibias, en high
    parameter real supply_ratio = 62.0
) (
    input  logic       en,
    input  logic       ten,
    input  logic [4:0] trim,
    input  logic       p1,
    input  logic       p2,
    input  real        vdd,
    input  real        ref_level,
    input  real        vin,               // differential input, V
    output real        vout,              // differential output, V
    output real        vcm,               // output common mode, V
    output real        ibias,             // reference current to pk_bias, uA
    output real        itest,             // itest current, uA
    output real        idd                // supply current, uA
);

    real resistance;
    real bias;

    // I goes as 1/R^2, and each set bit shorts one step of R
    always @* begin
        resistance = 1.0 + trim_step * (code_nominal - int'(trim));
        ibias      = en ? i_nominal / (resistance * resistance) : 0.0;
        itest      = (en && ten) ? ibias : 0.0;
        idd        = supply_ratio * ibias;
        bias       = ibias / i_nominal;
    end

    pk_ota_model ota (
        .en        (en),
        .p1        (p1),
        .p2        (p2),
        .bias      (bias),
        .vdd       (vdd),
        .ref_level (ref_level),
        .vin       (vin),
        .vout      (vout),
        .vcm       (vcm)
    );

endmodule
