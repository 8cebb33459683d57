`timescale 1ps / 1ps

// nutiq_dtc_cal against a synthetic tap2 seen through the DTC's long range and a sampler with latency
module dtc_cal_tb;

    parameter real LSB_LONG_PS = 3.483;
    parameter real PERIOD_PS   = 312.5;
    parameter real DUTY        = 0.5;       // high share of tap2's period
    parameter real PHASE       = 0.0;       // tap2's phase at code 0, in periods
    parameter real SIGMA_PS    = 0.0;       // rms jitter of tap2 against fb_clk
    parameter int  LATENCY     = 1;
    parameter int  SEED        = 1;
    parameter int  STUCK       = -1;        // 0 or 1 holds ring_late
    parameter int  BUDGET      = 160;
    parameter real TOLERANCE   = 1.0;       // codes
    parameter int  EXPECT_FAILED = 0;
    parameter real EXPECT_PERIOD_PS = -1.0; // period the check expects, -1 for PERIOD_PS

    logic        fb_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        ring_late = 1'b0;
    logic        active;
    logic [7:0]  code;
    logic        done;
    logic        failed;
    logic [14:0] gain_long;

    nutiq_dtc_cal dut (
        .fb_clk   (fb_clk),
        .rst_n    (rst_n),
        .start    (start),
        .ring_late(ring_late),
        .latency  (3'(LATENCY)),
        .active   (active),
        .code     (code),
        .done     (done),
        .failed   (failed),
        .gain_long(gain_long)
    );

    // sampler: tap2 at the fb_clk edge that the registered code delays
    int  seed = SEED;
    real when, cycle_phase;
    bit  decisions [$];

    always @(posedge fb_clk) begin
        when        = PHASE * PERIOD_PS + code * LSB_LONG_PS + SIGMA_PS * $dist_normal(seed, 0, 1000) / 1000.0;
        cycle_phase = when / PERIOD_PS - $floor(when / PERIOD_PS);
        decisions.push_back(STUCK >= 0 ? STUCK != 0 : cycle_phase < DUTY);
        if (decisions.size() >= LATENCY) ring_late <= decisions[decisions.size() - LATENCY];
    end

    always #2000 fb_clk = !fb_clk;

    int  errors = 0;
    int  cycles = 0;
    real expected, measured, error;

    always @(posedge fb_clk) if (start && !done) cycles++;

    always @(posedge fb_clk) if (!active && code != 8'd0) begin
        $display("FAIL code %0d while inactive", code);
        errors++;
    end

    initial begin
        repeat (3) @(posedge fb_clk);
        @(posedge fb_clk) rst_n = 1'b1;
        repeat (4) @(posedge fb_clk);
        start = 1'b1;
        repeat (2) @(posedge fb_clk);
        if (!active) begin
            $display("FAIL not active after start");
            errors++;
        end
        fork
            wait (done);
            repeat (400) @(posedge fb_clk);
        join_any
        disable fork;
        expected = (EXPECT_PERIOD_PS > 0.0 ? EXPECT_PERIOD_PS : PERIOD_PS) / LSB_LONG_PS;
        measured = gain_long / 64.0;
        error    = measured - expected;
        $display("gain %.3f codes, expected %.3f, %s, %0d cycles", measured, expected,
                 dut.found == 2'd3 ? "pair" : "no pair", cycles);
        if (!done) begin
            $display("FAIL no done");
            errors++;
        end
        if (cycles > BUDGET) begin
            $display("FAIL %0d cycles over %0d", cycles, BUDGET);
            errors++;
        end
        if (EXPECT_FAILED != 0) begin
            if (!failed) begin
                $display("FAIL measurement did not report a failure");
                errors++;
            end
        end else begin
            if (failed) begin
                $display("FAIL measurement failed");
                errors++;
            end
            if ((error < 0.0 ? -error : error) > TOLERANCE) begin
                $display("FAIL gain %.3f off by %.3f codes", measured, error);
                errors++;
            end
        end
        repeat (4) @(posedge fb_clk);
        if (active || !done) begin
            $display("FAIL active %b done %b while start stays high", active, done);
            errors++;
        end
        start = 1'b0;
        repeat (4) @(posedge fb_clk);
        if (done || gain_long / 64.0 != measured) begin
            $display("FAIL done %b or the result lost after start fell", done);
            errors++;
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
