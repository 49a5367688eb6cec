// ----------------------------------------------------------------------------
// pk_ctrl_reset_tb.sv   unknown outputs of pk_ctrl under reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pk_ctrl_reset_tb;

    logic       sclk = 1'b0;
    logic       rst_n = 1'bx;
    logic       sen = 1'bx;
    logic       sdi = 1'bx;
    logic       sdo;
    logic       en;
    logic       ten;
    logic [4:0] trim;

    logic [7:0] unknown = '0;

    pk_ctrl ctrl (
        .sclk  (sclk),
        .rst_n (rst_n),
        .sen   (sen),
        .sdi   (sdi),
        .sdo   (sdo),
        .en    (en),
        .ten   (ten),
        .trim  (trim)
    );

    // Marks every output bit that is X or Z now. A bit counts once however
    // often it is found unknown.
    task automatic sample(input string when);
        logic [7:0] outputs;
        outputs = {sdo, ten, en, trim};
        for (int index = 0; index < 8; index++) begin
            if ($isunknown(outputs[index])) begin
                unknown[index] = 1'b1;
                $display("unknown %s: bit %0d of {sdo, ten, en, trim}", when, index);
            end
        end
    endtask

    // Inputs other than rst_n stay unknown and sclk never moves, so every
    // output must come from the reset alone. rst_n starts unknown and is
    // asserted at 1 ns, because a reset held low from time zero gives the
    // register no edge and leaves it unknown in simulation.
    initial begin
        #1 rst_n = 1'b0;
        #20;
        sample("with rst_n asserted");
        rst_n = 1'b1;
        #20;
        sample("after release");
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
