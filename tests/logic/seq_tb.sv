`timescale 1ps / 1ps

// nutiq_ctrl through start-up, loss of lock, held restart, register writes and idle
module seq_tb;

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
    logic        disturb = 1'b0;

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

    // gear and preset never together, gear only a cycle after preset has gone, and both switched
    // within seven cycles of a cycle in the lock window
    realtime preset_fell = 0;
    realtime window_seen = -1e9;
    int releases = 0;
    always @(preset or gear) if (preset && gear) fail("gear and preset both on");
    always @(posedge gear) begin
        if ($realtime - preset_fell < 4000) fail("gear within a cycle of preset");
        if ($realtime - window_seen > 28000) fail("gear on without a cycle in the window");
    end
    always @(negedge preset) begin
        releases++;
        preset_fell = $realtime;
        if ($realtime - window_seen > 28000) fail("preset released without a cycle in the window");
    end
    always @(negedge ref_clk) if (in_window) window_seen = $realtime;

    // last time the trim converged, as the ref_clk domain sees it
    realtime trim_reached = -1;
    always @(posedge dut.trim_converged_ref) trim_reached = $realtime;

    // register port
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

    task automatic expect_reg(logic [3:0] address, logic [15:0] value, string what);
        logic [15:0] data;
        read_reg(address, data);
        if (data !== value) begin
            $display("FAIL %s: register %0d reads %h, expected %h", what, address, data, value);
            errors++;
        end
    endtask

    function automatic int nearest_band(real nf);
        int best = 0;
        for (int b = 1; b < 32; b++)
            if ($abs(BAND0_HZ * STEP ** b - nf * 250e6) < $abs(BAND0_HZ * STEP ** best - nf * 250e6))
                best = b;
        return best;
    endfunction

    function automatic int gain_preset(int nf_int, int nf_frac);
        longint word = nf_int * 65536 + nf_frac;
        return int'((longint'(38906) * 262144 + word / 2) / word);
    endfunction

    int waited;

    // Icarus has no ref ports, so the wait is a macro
    `define WAIT_FOR(signal, value, limit, what) \
        begin \
            waited = 0; \
            while (signal !== value && waited < limit) begin \
                @(posedge ref_clk); \
                waited++; \
            end \
            if (signal !== value) fail(what); \
        end

    realtime released, search_end, lock_time, gear_on;
    logic [15:0] data;
    int ratios_low, ratios_high;
    int gear_seen, preset_seen;
    int kept_gain;

    initial begin
        #100 rst_n = 1'b0;
        #1000;
        if (preset !== 1'b1 || gear !== 1'b0 || bias_start !== 1'b1 || lock !== 1'b0 || cal_fail !== 1'b0)
            fail("outputs in reset");
        if ((^{reg_rdata, band, div_ratio, dtc_code, dtc_range, cp_trim}) === 1'bx)
            fail("unknown output in reset");
        repeat (4) @(posedge ref_clk);
        #500 rst_n = 1'b1;
        released = $realtime;

        // reset values
        expect_reg(4'h0, 16'h0041, "CTRL");
        expect_reg(4'h1, 16'd12, "NF_INT");
        expect_reg(4'h2, 16'd52429, "NF_FRAC");
        expect_reg(4'h3, 16'd16, "BAND");
        expect_reg(4'h4, 16'd38906, "DTC_PERIOD");
        expect_reg(4'h5, 16'd12158, "GAIN_PRESET");
        expect_reg(4'h6, 16'h007a, "LMS");
        expect_reg(4'h7, 16'd122, "RANGE_RATIO");
        expect_reg(4'h8, 16'h20e0, "ACQUIRE");
        if (cp_trim !== 2'b01) fail("cp_trim after reset");

        // start-up from reset with no write
        `WAIT_FOR(preset, 1'b0, 600, "preset never released");
        search_end = $realtime;
        if (band != nearest_band(12.8)) fail($sformatf("band %0d after search", band));
        expect_reg(4'hb, 16'(gain_preset(12, 52429)), "gain preset at 12.8");
        `WAIT_FOR(gear, 1'b1, 40, "gear not on after preset");
        gear_on = $realtime;
        `WAIT_FOR(lock, 1'b1, 600, "no lock");
        lock_time = $realtime;
        @(posedge ref_clk); #1;
        if (gear) fail("gear still on a cycle after lock");
        if (lock_time - preset_fell < (224 + 64) * 4000.0) fail("lock counted within the acquisition");
        if (trim_reached < preset_fell || trim_reached > lock_time)
            fail("lock before the trim converged");
        $display("search ended %.3f us, lock %.3f us after reset release, band %0d",
                 (search_end - released) / 1e6, (lock_time - released) / 1e6, band);
        // the LMS's convergence (bit 14) depends on the stub's random decisions
        read_reg(4'h9, data);
        if ((data & 16'hbfff) !== {1'b1, 2'd0, band, 3'd4, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1})
            fail($sformatf("STATUS in lock reads %h", data));

        // a burst that must not unlock
        disturb = 1'b1;
        repeat (12) @(posedge ref_clk);
        disturb = 1'b0;
        repeat (40) @(posedge ref_clk);
        if (!lock || preset) fail("burst of 12 out unlocked");

        // a register write in lock acts at the restart only
        write_reg(4'h1, 16'd13);
        ratios_low = 0; ratios_high = 0;
        repeat (100) begin
            @(posedge ref_clk);
            if (div_ratio == 5'd12) ratios_low++;
            else if (div_ratio == 5'd13) ratios_high++;
            else fail("div_ratio away from 12 and 13 before the restart");
        end
        if (!lock) fail("lock lost by a register write");

        // loss of lock restarts from band search, with the learned gain rescaled to 13.8
        read_reg(4'ha, data);
        kept_gain = data;
        disturb = 1'b1;
        `WAIT_FOR(lock, 1'b0, 20, "lock held through 20 out");
        `WAIT_FOR(preset, 1'b1, 4, "no restart after loss of lock");
        disturb = 1'b0;
        read_reg(4'h9, data);
        if (!data[2]) fail("lock_lost not set");
        `WAIT_FOR(preset, 1'b0, 600, "no second search");
        if (band != nearest_band(13.8)) fail($sformatf("band %0d after the second search", band));
        read_reg(4'hb, data);
        if ($abs(data - kept_gain * (12.0 + 52429 / 65536.0) / (13.0 + 52429 / 65536.0)) > 0.005 * data)
            fail($sformatf("gain preset %0d at 13.8 from a learned %0d at 12.8", data, kept_gain));
        repeat (20) @(posedge ref_clk);
        if (div_ratio != 5'd13 && div_ratio != 5'd14) fail("div_ratio after restart");
        `WAIT_FOR(lock, 1'b1, 700, "no relock");
        write_reg(4'h9, 16'h0004);
        read_reg(4'h9, data);
        if (data[2]) fail("lock_lost not cleared");

        // with the restart held off, loss of lock leaves the loop running and lock comes back
        write_reg(4'h0, 16'h0049);
        disturb = 1'b1;
        `WAIT_FOR(lock, 1'b0, 20, "lock held through 20 out, restart held");
        repeat (4) @(posedge ref_clk);
        disturb = 1'b0;
        if (preset) fail("restarted while held off");
        read_reg(4'h9, data);
        if (!data[2]) fail("lock_lost not set with restart held");
        `WAIT_FOR(lock, 1'b1, 70, "no relock with restart held");
        if (preset || gear) fail("preset or gear after a held relock");

        // idle, then run again from a restart
        write_reg(4'h0, 16'h0040);
        repeat (4) @(posedge ref_clk);
        #1;
        if (!preset || gear || lock) fail("outputs in idle");
        read_reg(4'h9, data);
        if (data[7:5] != 3'd0) fail("state in idle");
        write_reg(4'h0, 16'h0041);
        `WAIT_FOR(lock, 1'b1, 1500, "no lock after idle");

        // a settled start on a fixed band skips preset, search and gear
        write_reg(4'h1, 16'd12);
        write_reg(4'h3, 16'd13);
        write_reg(4'h0, 16'h8145);
        gear_seen = 0;
        preset_seen = 0;
        repeat (44) begin
            @(posedge ref_clk);
            #1;
            if (gear) gear_seen++;
            if (preset) preset_seen++;
        end
        if (lock) fail("lock held through a restart");
        read_reg(4'h9, data);
        if (data[7:5] != 3'd4) fail($sformatf("state %0d on a settled start", data[7:5]));
        if (band != 5'd13) fail("band on a settled start");
        `WAIT_FOR(lock, 1'b1, 100, "no lock on a settled start");
        if (gear || gear_seen != 0 || preset_seen != 0) fail("gear or preset on a settled start");

        if (cal_fail) fail("cal_fail");
        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
