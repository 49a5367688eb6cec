// ----------------------------------------------------------------------------
// pk_ctrl.sv   serial configuration register of phase-keeper
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pk_ctrl (
    input  logic       sclk,
    input  logic       rst_n,
    input  logic       sen,
    input  logic       sdi,
    output logic       sdo,
    output logic       en,
    output logic       ten,
    output logic [4:0] trim
);

    // spare, ten, en, trim[4:0]; trim 18 with en and ten low
    localparam logic [7:0] RESET_VALUE = 8'b0001_0010;
    localparam logic [3:0] FRAME_BITS  = 4'd8;
    localparam logic [3:0] OVER_LENGTH = 4'd9;

    logic [7:0] config_q;
    logic [7:0] shift_q;
    logic [3:0] count_q;

    // The first edge with sen low loads a frame of exactly eight bits. The
    // count stops at nine, so a longer frame is refused like a short one.
    logic load;
    assign load = !sen && (count_q == FRAME_BITS);

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            config_q <= RESET_VALUE;
            shift_q  <= RESET_VALUE;
            count_q  <= 4'd0;
        end else if (sen) begin
            shift_q <= {shift_q[6:0], sdi};
            if (count_q != OVER_LENGTH)
                count_q <= count_q + 4'd1;
        end else begin
            // Between frames the shift register holds the configuration,
            // so the next frame reads it out on sdo, MSB first.
            if (load)
                config_q <= shift_q;
            else
                shift_q  <= config_q;
            count_q <= 4'd0;
        end
    end

    // outputs
    assign sdo  = shift_q[7];
    assign ten  = config_q[6];
    assign en   = config_q[5];
    assign trim = config_q[4:0];

endmodule
