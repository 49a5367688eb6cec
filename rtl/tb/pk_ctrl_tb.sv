// ----------------------------------------------------------------------------
// pk_ctrl_tb.sv   self-checking testbench of pk_ctrl with the macro model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module pk_ctrl_tb;

    localparam real SCLK_PERIOD = 50.0;      // 20 MHz
    localparam real PHASE_PERIOD = 100.0;    // 10 MHz p1, p2
    localparam real NON_OVERLAP = 2.5;
    localparam logic [7:0] RESET_VALUE = 8'h12;

    // bit positions of the register
    localparam int TEN_BIT   = 6;
    localparam int EN_BIT    = 5;

    logic       sclk = 1'b0;
    logic       rst_n = 1'bx;
    logic       sen = 1'b0;
    logic       sdi = 1'b0;
    logic       sdo;
    logic       en;
    logic       ten;
    logic [4:0] trim;

    logic       p1 = 1'b0;
    logic       p2 = 1'b0;
    real        vdd = 1.8;
    real        ref_level = 0.9;
    real        vin = 0.0;
    real        vout;
    real        vcm;
    real        ibias;
    real        itest;
    real        idd;

    int         failures = 0;
    int         checks = 0;
    bit         sclk_run = 1'b1;
    logic [7:0] expected = RESET_VALUE;

    // ends, both sides of the 15 to 16 carry, nominal last
    logic [4:0] codes [7] = '{5'd0, 5'd31, 5'd15, 5'd16, 5'd1, 5'd30, 5'd18};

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

    pk_top_model dut (
        .en        (en),
        .ten       (ten),
        .trim      (trim),
        .p1        (p1),
        .p2        (p2),
        .vdd       (vdd),
        .ref_level (ref_level),
        .vin       (vin),
        .vout      (vout),
        .vcm       (vcm),
        .ibias     (ibias),
        .itest     (itest),
        .idd       (idd)
    );

    // ------------------------------------------------------------ stimulus

    always #(SCLK_PERIOD / 2.0) if (sclk_run) sclk = ~sclk;

    // non-overlapping phases
    initial forever begin
        p1 = 1'b1;
        #(PHASE_PERIOD / 2.0 - NON_OVERLAP);
        p1 = 1'b0;
        #(NON_OVERLAP);
        p2 = 1'b1;
        #(PHASE_PERIOD / 2.0 - NON_OVERLAP);
        p2 = 1'b0;
        #(NON_OVERLAP);
    end

    // 0.3 V differential sine at 1.1 MHz
    initial forever begin
        #1.0;
        vin = 0.3 * $sin(6.283185307179586 * 1.1e6 * $realtime * 1.0e-9);
    end

    // ------------------------------------------------------------ checks

    function automatic real law(input logic [7:0] value);
        real resistance;
        if (!value[EN_BIT])
            return 0.0;
        resistance = 1.0 + dut.trim_step * (dut.code_nominal - int'(value[4:0]));
        return dut.i_nominal / (resistance * resistance);
    endfunction

    function automatic bit near(input real value, input real target, input real tolerance);
        return (value - target <= tolerance) && (target - value <= tolerance);
    endfunction

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    // outputs, model currents and parking against one register value
    task automatic check_state(input logic [7:0] value, input string step);
        real current;
        current = law(value);
        check({ten, en, trim} === value[6:0],
              $sformatf("%s: en %b ten %b trim %0d, expected register %02h", step, en, ten, trim, value));
        check(near(ibias, current, 1.0e-6 * dut.i_nominal),
              $sformatf("%s: ibias %.4f uA, expected %.4f uA", step, ibias, current));
        check(near(itest, value[TEN_BIT] ? current : 0.0, 1.0e-6 * dut.i_nominal),
              $sformatf("%s: itest %.4f uA with ten %b", step, itest, value[TEN_BIT]));
        if (!value[EN_BIT]) begin
            check(vcm == vdd, $sformatf("%s: vcm %.4f V with en low, expected vdd", step, vcm));
            check(vout == 0.0, $sformatf("%s: vout %.4f V with en low", step, vout));
        end
    endtask

    // One frame, MSB first. sen and sdi change on the falling edge of sclk,
    // and sdo is read there, ahead of the rising edge that shifts. The
    // outputs must not move while the frame shifts.
    task automatic frame(input logic [8:0] data, input int bits, output logic [8:0] readback);
        logic [6:0] held;
        held = {ten, en, trim};
        readback = 'x;
        for (int index = bits - 1; index >= 0; index--) begin
            @(negedge sclk);
            sen = 1'b1;
            sdi = data[index];
            readback[index] = sdo;
            check({ten, en, trim} === held, "outputs moved during a frame");
        end
        @(negedge sclk);
        sen = 1'b0;
        sdi = 1'b0;
        check({ten, en, trim} === held, "outputs moved before the load edge");
        @(negedge sclk);
    endtask

    // a full frame that loads, with read-back of the value it replaces
    task automatic write(input logic [7:0] value, input string step);
        logic [8:0] readback;
        frame({1'b0, value}, 8, readback);
        check(readback[7:0] === expected,
              $sformatf("%s: read-back %02h, expected %02h", step, readback[7:0], expected));
        expected = value;
        #1;
        check_state(expected, step);
    endtask

    // a frame that must change nothing
    task automatic refused(input logic [8:0] value, input int bits, input string step);
        logic [8:0] readback;
        frame(value, bits, readback);
        #1;
        check_state(expected, step);
    endtask

    // peak output over a window with en high
    task automatic peak_output(input real window, output real peak);
        real stop;
        peak = 0.0;
        stop = $realtime + window;
        while ($realtime < stop) begin
            #1.0;
            if (vout > peak) peak = vout;
            if (-vout > peak) peak = -vout;
        end
    endtask

    // ------------------------------------------------------------ sequence

    initial begin
        real peak;

        $timeformat(-9, 1, " ns", 0);

        // reset, asserted ahead of the first sclk edge
        #1 rst_n = 1'b0;
        #(3.0 * SCLK_PERIOD);
        check_state(RESET_VALUE, "in reset");
        rst_n = 1'b1;
        #(2.0 * SCLK_PERIOD);
        check_state(RESET_VALUE, "after reset");

        // enable at code 18, common mode settles, output swings
        write(8'h32, "enable at code 18");
        #10000;
        check(near(vcm, ref_level, 0.005),
              $sformatf("vcm %.4f V 10 us after enable, expected ref %.4f V", vcm, ref_level));
        peak_output(2000.0, peak);
        check(peak > 0.1, $sformatf("peak output %.4f V with en high", peak));

        // trim codes with the test mirror on
        foreach (codes[index]) write(8'h60 | codes[index], $sformatf("code %0d, ten high", codes[index]));

        // test mirror off, then en low with ten high
        write(8'h2B, "code 11, ten low");
        write(8'h47, "en low, ten high, code 7");
        #500;
        check_state(expected, "en low, 500 ns later");

        // spare bit only read back
        write(8'hB9, "spare set, code 25");
        write(8'h39, "spare clear, code 25");

        // frames that must change nothing
        refused(9'h0C6, 7, "seven-bit frame");
        refused(9'h001, 1, "one-bit frame");
        refused(9'h1C6, 9, "nine-bit frame");
        write(8'h3A, "full frame after refused ones");

        // sen strobe with no data
        @(posedge sclk);
        #5 sen = 1'b1;
        #10 sen = 1'b0;
        repeat (3) @(posedge sclk);
        #1;
        check_state(expected, "sen strobe between edges");

        // sclk stopped and restarted between frames
        @(negedge sclk);
        sclk_run = 1'b0;
        #200;
        sclk_run = 1'b1;
        repeat (3) @(posedge sclk);
        #1;
        check_state(expected, "sclk stopped and restarted");

        // reset in mid-load, then the rest of the frame
        @(negedge sclk);
        sen = 1'b1;
        for (int index = 7; index >= 4; index--) begin
            sdi = index[0];
            @(negedge sclk);
        end
        rst_n = 1'b0;
        #1;
        expected = RESET_VALUE;
        check_state(expected, "reset in mid-load");
        @(negedge sclk);
        rst_n = 1'b1;
        for (int index = 3; index >= 0; index--) begin
            sdi = index[0];
            @(negedge sclk);
        end
        sen = 1'b0;
        repeat (2) @(negedge sclk);
        #1;
        check_state(expected, "rest of the frame after reset");
        write(8'h35, "first frame after reset");

        // reset while loaded
        @(negedge sclk);
        rst_n = 1'b0;
        #1;
        expected = RESET_VALUE;
        check_state(expected, "reset while loaded");
        @(negedge sclk);
        rst_n = 1'b1;
        write(8'h32, "enable after reset");

        $display("checks run: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #200000;
        $display("pk_ctrl_tb: timed out");
        $finish;
    end

endmodule
