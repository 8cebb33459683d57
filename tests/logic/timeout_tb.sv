`timescale 1ps / 1ps

// nutiq_ctrl's acquisition time-out and bias start output, on the plant stub held out of the window
module timeout_tb;

    parameter real BAND0_HZ = 1.5e9;
    parameter real STEP     = 1.0613;

    localparam logic [3:0] CTRL_REG    = 4'h0;
    localparam logic [3:0] ACQUIRE_REG = 4'h8;
    localparam logic [3:0] STATUS_REG  = 4'h9;

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] START   = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] ALIGN   = 3'd5;
    localparam logic [2:0] MEASURE = 3'd6;
    localparam logic [2:0] TRIM    = 3'd7;

    localparam logic [15:0] RUN          = 16'h0041;
    localparam logic [15:0] RESTART      = 16'h8041;
    localparam logic [15:0] RESTART_HELD = 16'h8049;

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
    logic        disturb = 1'b1;

    nutiq_ctrl dut (.*);

    plant_stub #(.BAND0_HZ(BAND0_HZ), .STEP(STEP)) plant (
        .ref_clk(ref_clk), .band(band), .div_ratio(div_ratio), .preset(preset),
        .disturb(disturb), .fb_clk(fb_clk), .in_window(in_window), .bb_late(bb_late));

    always #2000 ref_clk = !ref_clk;

    int errors = 0;
    task automatic fail(string what);
        $display("FAIL %s at %0t", what, $time);
        errors++;
    endtask

    // bias_start is high exactly while the sequencer is in START, checked mid-cycle
    int start_cycles = 0;
    always @(negedge ref_clk) begin
        if (rst_n && bias_start !== (dut.state == START))
            fail($sformatf("bias_start %b in state %0d", bias_start, dut.state));
        if (bias_start === 1'b1) start_cycles++;
    end

    // reference edges, and the edge at which each search ended and each restart began
    int edges = 0;
    int align_edge = -1;
    int restart_edge = -1;
    int searches = 0;
    logic [2:0] last_state = START;
    always @(posedge ref_clk) begin
        edges++;
        #1;
        if (dut.state == ALIGN && (last_state == SEARCH || last_state == MEASURE)) begin
            align_edge = edges;
            searches++;
        end
        if (dut.state == START && last_state != START) restart_edge = edges;
        last_state = dut.state;
    end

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

    int waited;

    // Icarus has no ref ports, so the wait is a macro
    `define WAIT_FOR(condition, limit, what) \
        begin \
            waited = 0; \
            while (!(condition) && waited < limit) begin \
                @(posedge ref_clk); \
                waited++; \
            end \
            if (!(condition)) fail(what); \
        end

    // a search ends and the restart follows exactly cycles later
    task automatic expect_timeout(int cycles, string what);
        int searches_before;
        string no_search, no_restart;
        no_search = $sformatf("%s: no search", what);
        no_restart = $sformatf("%s: no restart", what);
        searches_before = searches;
        restart_edge = -1;
        `WAIT_FOR(searches > searches_before, 700, no_search);
        `WAIT_FOR(restart_edge > align_edge, cycles + 10, no_restart);
        if (restart_edge - align_edge != cycles)
            fail($sformatf("%s: restart %0d cycles after the search, expected %0d", what,
                           restart_edge - align_edge, cycles));
    endtask

    logic [15:0] data;
    int searches_in_lock;

    initial begin
        // bias_start rises with rst_n low, before any clock edge
        #100 rst_n = 1'b0;
        #1;
        if (bias_start !== 1'b1) fail("bias_start not high at once in reset");
        #1000;
        if (bias_start !== 1'b1 || preset !== 1'b1) fail("bias_start or preset low in reset");
        repeat (4) @(posedge ref_clk);
        #500 rst_n = 1'b1;

        // START for at least its 50 settle cycles, then the reset value's time-out, 2 x 1024
        start_cycles = 0;
        read_reg(ACQUIRE_REG, data);
        if (data !== 16'h20e0) fail($sformatf("ACQUIRE reads %h after reset", data));
        `WAIT_FOR(dut.state == SEARCH, 100, "no search after reset");
        if (start_cycles < 50) fail($sformatf("bias_start high for %0d cycles after release", start_cycles));
        read_reg(STATUS_REG, data);
        if (data[13]) fail("acquire_timeout set after reset");
        expect_timeout(2048, "reset value");
        read_reg(STATUS_REG, data);
        if (!data[13]) fail("acquire_timeout not set by the time-out");
        if (data[2]) fail("lock_lost set by the time-out");

        // the search runs again, and the sticky bit clears on a write of 1
        write_reg(STATUS_REG, 16'h2000);
        read_reg(STATUS_REG, data);
        if (data[13]) fail("acquire_timeout not cleared");
        expect_timeout(2048, "second attempt");

        // a time-out of 1 written through ACQUIRE takes effect with the restart
        write_reg(ACQUIRE_REG, 16'h10e0);
        write_reg(STATUS_REG, 16'h2000);
        read_reg(ACQUIRE_REG, data);
        if (data !== 16'h10e0) fail($sformatf("ACQUIRE reads %h", data));
        write_reg(CTRL_REG, RESTART);
        expect_timeout(1024, "time-out 1");
        expect_timeout(1024, "time-out 1, again");

        // With restart_hold the bit is set once and acquisition goes on in place.
        write_reg(CTRL_REG, RESTART_HELD);
        `WAIT_FOR(dut.state == ALIGN, 700, "no search with restart held");
        write_reg(STATUS_REG, 16'h2000);
        restart_edge = -1;
        repeat (1100) @(posedge ref_clk);
        read_reg(STATUS_REG, data);
        if (!data[13]) fail("acquire_timeout not set with restart held");
        if (restart_edge >= 0 || (dut.state != ACQUIRE && dut.state != TRIM) || preset) fail("restarted with restart held");
        write_reg(STATUS_REG, 16'h2000);
        repeat (2100) @(posedge ref_clk);
        read_reg(STATUS_REG, data);
        if (data[13]) fail("acquire_timeout set twice in one acquisition");
        disturb = 1'b0;
        `WAIT_FOR(lock === 1'b1, 200, "no lock after a held time-out");
        if (restart_edge >= 0) fail("restart on the way to lock with restart held");

        // a lock within the time-out stops the count, and lock is kept well past it
        write_reg(CTRL_REG, RESTART);
        `WAIT_FOR(dut.state == SEARCH, 100, "no restart from lock");
        `WAIT_FOR(dut.state == ALIGN, 700, "no search from lock");
        `WAIT_FOR(lock === 1'b1, 1024, "no lock within a time-out of 1024 cycles");
        searches_in_lock = searches;
        repeat (3000) @(posedge ref_clk);
        read_reg(STATUS_REG, data);
        if (data[13] || !lock || searches != searches_in_lock) fail("time-out in lock");

        // 0 turns the time-out off, so acquisition waits past the longest limit, 15 x 1024
        disturb = 1'b1;
        write_reg(ACQUIRE_REG, 16'h00e0);
        write_reg(CTRL_REG, RESTART);
        `WAIT_FOR(dut.state == ALIGN, 700, "no search with the time-out off");
        restart_edge = -1;
        repeat (16 * 1024) @(posedge ref_clk);
        read_reg(STATUS_REG, data);
        if (data[13] || restart_edge >= 0 || (dut.state != ACQUIRE && dut.state != TRIM)) fail("time-out with the field at 0");

        // idle has bias_start low, and a restart raises it again
        write_reg(CTRL_REG, 16'h0040);
        `WAIT_FOR(dut.state == IDLE, 4, "no idle");
        if (bias_start !== 1'b0) fail("bias_start in idle");
        write_reg(CTRL_REG, RUN);
        `WAIT_FOR(bias_start === 1'b1, 4, "bias_start not raised by run");

        // a warm reset between edges raises bias_start at once
        `WAIT_FOR(dut.state == ALIGN, 700, "no search before the warm reset");
        if (bias_start !== 1'b0) fail("bias_start high after the search");
        @(posedge ref_clk);
        #700 rst_n = 1'b0;
        #1;
        if (bias_start !== 1'b1) fail("bias_start not high at once in a warm reset");
        #2000 rst_n = 1'b1;

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
