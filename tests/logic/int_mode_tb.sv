`timescale 1ps / 1ps

// nutiq_ctrl in integer mode: DTC parked at code 0, modulus fixed, LMS frozen
module int_mode_tb;

    parameter real BAND0_HZ = 1.5e9;
    parameter real STEP     = 1.0613;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        fb_clk, bb_late, in_window;
    logic        ring_late = 1'b0;
    logic [7:0]  lock_trim;
    logic        lms_converged;
    logic [4:0]  band, div_ratio;
    logic [7:0]  dtc_code;
    logic        dtc_range, preset, gear, bias_start, lock, cal_fail;
    logic [1:0]  cp_trim;

    nutiq_ctrl dut (.*);

    plant_stub #(.BAND0_HZ(BAND0_HZ), .STEP(STEP), .ALIGN_PERIOD(1000)) plant (
        .ref_clk(ref_clk), .band(band), .div_ratio(div_ratio), .preset(preset),
        .disturb(1'b0), .fb_clk(fb_clk), .in_window(in_window), .bb_late(bb_late));

    always #2000 ref_clk = !ref_clk;

    int errors = 0;
    task automatic fail(string what);
        $display("FAIL %s at %0t", what, $time);
        errors++;
    endtask

    task automatic write_reg(logic [3:0] address, logic [15:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1; reg_addr = address; reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read_reg(logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    logic [15:0] gain_before, gain_after;
    int cycles, moves, nonzero;

    initial begin
        #100 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #500 rst_n = 1'b1;

        // fractional from reset, then integer mode through a restart
        cycles = 0;
        while (!lock && cycles < 2000) begin
            @(posedge ref_clk);
            cycles++;
        end
        if (!lock) fail("no lock in fractional mode");
        $display("fractional lock %0d cycles after reset release", cycles);
        write_reg(4'h0, 16'h0043);
        moves = 0;
        repeat (40) @(posedge ref_clk) if (div_ratio == 5'd13) moves++;
        if (moves == 0) fail("integer mode acted before the restart");
        write_reg(4'h0, 16'h8043);
        repeat (3) @(posedge ref_clk);
        #1;
        if (!preset || lock) fail("no restart");

        cycles = 0;
        while (!lock && cycles < 2000) begin
            @(posedge ref_clk);
            cycles++;
        end
        if (!lock) fail("no lock in integer mode");
        if (band != 5'd12) fail($sformatf("band %0d for 3.0 GHz", band));

        read_reg(4'hb, gain_before);
        nonzero = 0;
        moves = 0;
        repeat (500) begin
            @(negedge fb_clk);
            if (dtc_code != 8'd0) nonzero++;
            if (div_ratio != 5'd12) moves++;
        end
        read_reg(4'hb, gain_after);
        if (nonzero != 0) fail($sformatf("%0d nonzero DTC codes", nonzero));
        if (moves != 0) fail($sformatf("%0d moduli other than 12", moves));
        if (gain_after !== gain_before) fail("gain moved with the LMS frozen");
        if (dtc_range || cal_fail) fail("range or cal_fail in integer mode");

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
