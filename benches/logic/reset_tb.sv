`timescale 1ps / 1ps

// Reset test of nutiq_ctrl: power-up and warm reset, released asynchronously to both clocks.
// Every output bit must be known while rst_n is low, and from the check point to the end of
// each window after release. The register port is idle in reset and sweeps every read
// address through the window, with reg_we low throughout.
module reset_tb;

    localparam longint REF_PERIOD = 4000;
    localparam longint REF_FIRST  = 2000;
    localparam longint POWER_UP   = 100;
    localparam int     HOLD_CYCLES = 8;

    // Both domains leave reset at the second edge of their own clock after release (the
    // two-flop synchroniser of nutiq_sync), or the third when the release lands on an edge.
    // nutiq_seq then holds START for its 50 settle cycles, within which the configuration
    // handover (18 divide cycles, 3 fb_clk and 3 ref_clk edges of handshake) completes, so
    // the sequencer has left START by ref_clk edge 54. The check starts at edge 64 of each
    // clock, once every flop of both domains has been clocked out of reset.
    localparam int CHECK_EDGES = 64;

    // Each window runs to ref_clk edge 1024, past the band search (at most 312 cycles after
    // START), the DTC measurement (at most 160 fb_clk cycles and the handover), ALIGN (at most
    // 65) and into ACQUIRE, where an fb_clk a little off 250 MHz drifts through the lock window
    // and turns the gear on.
    localparam int WINDOW_EDGES = 1024;

    localparam int BITS = 51;

    // stimulus, from plusargs
    longint fb_period;
    longint fb_high;
    longint fb_first;
    int     fb_level;
    string  release_clock;
    longint release_offset;

    logic        ref_clk = 1'b0;
    logic        fb_clk;
    logic        rst_n;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic [15:0] reg_rdata;
    logic        bb_late = 1'b0;
    logic        ring_late = 1'b0;
    logic        in_window = 1'b0;
    logic [4:0]  band, div_ratio;
    logic [7:0]  dtc_code;
    logic        dtc_range, preset, gear, bias_start, lock, lms_converged, cal_fail;
    logic [1:0]  cp_trim;
    logic [7:0]  lock_trim;

    nutiq_ctrl dut (.*);

    // samplers and lock window, from the clocks themselves: bb_late is ref_clk sampled at the
    // rising edge of fb_clk, ring_late stands for a ring period of 32 DTC codes, and in_window
    // is set by an fb_clk edge within 100 ps of a ref_clk edge
    longint last_ref_rise = -1000000;
    always @(posedge ref_clk) last_ref_rise = $time;
    always @(posedge fb_clk) begin
        bb_late <= ref_clk;
        ring_late <= dtc_code[4];
        in_window = $time - last_ref_rise <= 100 || last_ref_rise + REF_PERIOD - $time <= 100;
    end

    logic [BITS-1:0] outputs;
    assign outputs = {reg_rdata, band, div_ratio, dtc_code, lock_trim, dtc_range, preset, gear, bias_start,
                      cp_trim, lock, lms_converged, cal_fail};

    function automatic string bit_name(int index);
        if (index >= 35) return $sformatf("reg_rdata[%0d]", index - 35);
        if (index >= 30) return $sformatf("band[%0d]", index - 30);
        if (index >= 25) return $sformatf("div_ratio[%0d]", index - 25);
        if (index >= 17) return $sformatf("dtc_code[%0d]", index - 17);
        if (index >= 9)  return $sformatf("lock_trim[%0d]", index - 9);
        case (index)
            8:       return "dtc_range";
            7:       return "preset";
            6:       return "gear";
            5:       return "bias_start";
            4:       return "cp_trim[1]";
            3:       return "cp_trim[0]";
            2:       return "lock";
            1:       return "lms_converged";
            default: return "cal_fail";
        endcase
    endfunction

    // first unknown of each bit, in reset (0) and after the check point (1)
    longint first_seen [2][BITS];
    int     seen_address [2][BITS];
    int     samples [2];
    logic   in_reset = 1'b0;
    logic   checking = 1'b0;

    task automatic clear_seen();
        for (int phase = 0; phase < 2; phase++) begin
            samples[phase] = 0;
            for (int i = 0; i < BITS; i++) first_seen[phase][i] = -1;
        end
    endtask

    task automatic sample(int phase);
        samples[phase]++;
        for (int i = 0; i < BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && first_seen[phase][i] < 0) begin
                first_seen[phase][i] = $time;
                seen_address[phase][i] = reg_addr;
            end
    endtask

    always @(ref_clk or fb_clk) begin
        #1;
        if (in_reset) sample(0);
        if (checking) sample(1);
    end

    always @(outputs) begin
        if (in_reset) sample(0);
        if (checking) sample(1);
    end

    // register reads through the window
    always @(negedge ref_clk) if (checking) reg_addr <= reg_addr + 4'd1;

    // edges since release
    logic released = 1'b0;
    int   ref_edges = 0;
    int   fb_edges = 0;
    always @(posedge ref_clk) if (released) ref_edges++;
    always @(negedge fb_clk) if (released) fb_edges++;

    function automatic longint next_edge(longint after, longint first, longint period);
        if (after <= first) return first;
        return first + ((after - first + period - 1) / period) * period;
    endfunction

    // a time on the chosen clock's synchronising edge, plus the offset, later than after
    function automatic longint edge_time(longint after);
        if (release_clock == "fb")
            return next_edge(after - release_offset, fb_first + fb_high, fb_period) + release_offset;
        return next_edge(after - release_offset, REF_FIRST, REF_PERIOD) + release_offset;
    endfunction

    task automatic wait_until(longint moment);
        #(moment - $time);
    endtask

    int unknown_total = 0;
    int in_reset_total = 0;
    longint release_time;
    longint check_start;

    task automatic report(int number);
        $display("release %0d at %0d ps: %0d samples in reset, %0d samples from %0d to %0d ps",
                 number, release_time, samples[0], samples[1], check_start, $time);
        for (int i = BITS - 1; i >= 0; i--) begin
            if (first_seen[1][i] >= 0) begin
                $display("unknown %0d %s at %0d ps, reg_addr %0d", number, bit_name(i), first_seen[1][i],
                         seen_address[1][i]);
                unknown_total++;
            end
            if (first_seen[0][i] >= 0) begin
                $display("unknown_in_reset %0d %s at %0d ps, reg_addr %0d", number, bit_name(i),
                         first_seen[0][i], seen_address[0][i]);
                in_reset_total++;
            end
        end
    endtask

    // one release and its window; rst_n is low on entry
    task automatic release_and_check(int number);
        release_time = edge_time($time + HOLD_CYCLES * REF_PERIOD);
        wait_until(release_time);
        in_reset = 1'b0;
        ref_edges = 0;
        fb_edges = 0;
        released = 1'b1;
        rst_n = 1'b1;

        wait (ref_edges >= CHECK_EDGES && (fb_period == 0 || fb_edges >= CHECK_EDGES));
        check_start = $time;
        checking = 1'b1;
        sample(1);
        wait (ref_edges >= WINDOW_EDGES);
        #1;
        checking = 1'b0;
        released = 1'b0;
        reg_addr = '0;
        report(number);
    endtask

    task automatic assert_reset(longint moment);
        wait_until(moment);
        rst_n = 1'b0;
        #1;
        clear_seen();
        in_reset = 1'b1;
        sample(0);
    endtask

    initial begin
        if (!$value$plusargs("fb_period_ps=%d", fb_period)) fb_period = 0;
        if (!$value$plusargs("fb_high_ps=%d", fb_high)) fb_high = fb_period / 2;
        if (!$value$plusargs("fb_first_ps=%d", fb_first)) fb_first = 0;
        if (!$value$plusargs("fb_level=%d", fb_level)) fb_level = 0;
        if (!$value$plusargs("release_clock=%s", release_clock)) release_clock = "ref";
        if (!$value$plusargs("release_offset_ps=%d", release_offset)) release_offset = 0;
        if (release_clock != "ref" && (release_clock != "fb" || fb_period == 0)) begin
            $display("bad release clock %s for an fb_clk period of %0d ps", release_clock, fb_period);
            $finish;
        end
        clear_seen();

        // clocks
        fork
            begin
                #(REF_FIRST);
                forever begin
                    ref_clk = 1'b1;
                    #(REF_PERIOD / 2);
                    ref_clk = 1'b0;
                    #(REF_PERIOD / 2);
                end
            end
            begin
                if (fb_period == 0) begin
                    fb_clk = fb_level[0];
                end else begin
                    fb_clk = 1'b0;
                    #(fb_first);
                    forever begin
                        fb_clk = 1'b1;
                        #(fb_high);
                        fb_clk = 1'b0;
                        #(fb_period - fb_high);
                    end
                end
            end
        join_none

        // power-up: rst_n unknown until the supply is up, then low
        assert_reset(POWER_UP);
        release_and_check(1);

        // warm reset, asserted at the same offset from the same clock
        assert_reset(edge_time($time + 2));
        release_and_check(2);

        $display("done: 2 releases, %0d unknown, %0d unknown in reset", unknown_total, in_reset_total);
        $finish;
    end

endmodule
