`timescale 1ps / 1ps

// nutiq_lock: 64 in a row to lock, bursts, 16 out in a row, and count slips
module lock_tb;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       in_window = 1'b0;
    logic [9:0] fb_count = '0;
    logic       lock;
    logic       lost;

    nutiq_lock dut (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .ready    (1'b1),
        .in_window(in_window),
        .fb_count (fb_count),
        .lock     (lock),
        .lost     (lost)
    );

    always #2000 ref_clk = !ref_clk;

    // one fb_clk edge a reference cycle, plus whatever a case adds
    int extra = 0;
    always @(posedge ref_clk) begin
        fb_count <= fb_count + 10'd1 + 10'(extra);
        extra = 0;
    end

    int errors = 0;
    int lost_pulses = 0;
    always @(negedge ref_clk) if (lost) lost_pulses++;

    task automatic expect_lock(logic value, string what);
        if (lock !== value) begin
            $display("FAIL %s: lock %0d", what, lock);
            errors++;
        end
    endtask

    // cycles with in_window set as given, changed after each rising edge
    task automatic window(logic value, int cycles);
        repeat (cycles) begin
            in_window = value;
            @(posedge ref_clk);
            #100;
        end
    endtask

    int lock_cycle;

    initial begin
        repeat (3) @(posedge ref_clk);
        rst_n = 1'b1;
        #100;
        enable = 1'b1;

        // 63 in a row do not lock, 64 do, at the edge that counts the 64th
        window(1, 63);
        window(0, 1);
        expect_lock(0, "63 in a row");
        window(1, 63);
        expect_lock(0, "63 in a row again");
        window(1, 1);
        expect_lock(1, "64 in a row");

        // a burst of 15 out is ridden through, twice
        window(0, 15);
        window(1, 1);
        window(0, 15);
        window(1, 3);
        expect_lock(1, "bursts of 15 out");
        if (lost_pulses != 0) begin
            $display("FAIL loss reported on a burst");
            errors++;
        end

        // 16 out clears lock
        window(0, 15);
        expect_lock(1, "15 out");
        window(0, 1);
        expect_lock(0, "16 out");
        @(negedge ref_clk); #10;
        if (lost_pulses != 1) begin
            $display("FAIL %0d loss pulses after 16 out", lost_pulses);
            errors++;
        end

        // relock, then counts of 65 and 63 in turn are the boundary's own and hold lock
        window(1, 65);
        expect_lock(1, "relock");
        lock_cycle = 0;
        repeat (6 * 64) begin
            if (lock_cycle % 64 == 60) extra = ((lock_cycle / 64) % 2 == 0) ? 1 : -1;
            window(1, 1);
            lock_cycle++;
        end
        expect_lock(1, "counts of 63 and 65");

        // one window of 62 is a slip
        extra = -2;
        window(1, 70);
        expect_lock(0, "count of 62");
        if (lost_pulses != 2) begin
            $display("FAIL %0d loss pulses after a slip down", lost_pulses);
            errors++;
        end

        // and one of 66
        window(1, 70);
        expect_lock(1, "relock after slip");
        extra = 2;
        window(1, 70);
        expect_lock(0, "count of 66");

        // disabled, nothing counts
        window(1, 70);
        enable = 1'b0;
        window(1, 2);
        expect_lock(0, "disabled");

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
