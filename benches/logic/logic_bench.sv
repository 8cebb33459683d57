`timescale 1ps / 1fs

// Self-checking logic bench: nutiq_ctrl closed around the real-number model, one case a run.
// nutiq/logic.py gives each case its register writes and the checks it needs as plusargs.
module logic_bench;

    import nutiq_model_pkg::*;

    logic        ref_clk, fb_clk, bb_late, ring_late, in_window;
    logic        rst_n;
    logic        reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata, reg_rdata;
    logic [4:0]  band, div_ratio;
    logic [7:0]  dtc_code;
    logic        dtc_range, preset, gear, bias_start;
    logic [1:0]  cp_trim;
    logic [7:0]  lock_trim;
    logic        lock, lms_converged, cal_fail;

    nutiq_analog analog (
        .ref_clk   (ref_clk),
        .fb_clk    (fb_clk),
        .bb_late   (bb_late),
        .ring_late (ring_late),
        .in_window (in_window),
        .band      (band),
        .div_ratio (div_ratio),
        .dtc_code  (dtc_code),
        .dtc_range (dtc_range),
        .preset    (preset),
        .gear      (gear),
        .bias_start(bias_start),
        .cp_trim   (cp_trim),
        .lock_trim (lock_trim)
    );

    nutiq_ctrl ctrl (.*);

    localparam logic [3:0] STATUS   = 4'h9;
    localparam logic [3:0] GAIN     = 4'ha;
    localparam logic [3:0] GAIN_NOW = 4'hb;
    localparam logic [3:0] TRIM     = 4'hc;
    localparam logic [3:0] DTC_GAIN = 4'hd;

    function automatic real now_s();
        return $realtime * 1.0e-12;
    endfunction

    int failures = 0;
    task automatic check(string name, bit good, string detail);
        if (good) $display("check %s ok: %s", name, detail);
        else begin
            $display("FAIL %s: %s", name, detail);
            failures++;
        end
    endtask

    // register writes, "edge address data" lines applied from the falling edge before that edge

    int  write_edge [0:31];
    int  write_address [0:31];
    int  write_data [0:31];
    int  writes = 0;
    int  write_next = 0;
    int  ref_count = 0;

    initial begin : load_writes
        string path, line;
        int fd, edge_index, address, data;
        if ($value$plusargs("writes=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0) $fatal(1, "bench: cannot open %s", path);
            while ($fgets(line, fd) != 0) begin
                if ($sscanf(line, "%d %d %d", edge_index, address, data) == 3) begin
                    if (writes == 32) $fatal(1, "bench: more than 32 register writes");
                    write_edge[writes] = edge_index;
                    write_address[writes] = address;
                    write_data[writes] = data;
                    writes++;
                end else if ($sscanf(line, "%s", path) == 1) begin
                    $fatal(1, "bench: cannot read register write %s", line);
                end
            end
            $fclose(fd);
        end
    end

    initial begin
        reg_we = 1'b0;
        reg_addr = STATUS;
        reg_wdata = '0;
    end

    always @(posedge ref_clk) ref_count <= ref_count + 1;

    always @(negedge ref_clk) begin
        reg_we <= 1'b0;
        if (write_next < writes && write_edge[write_next] == ref_count) begin
            reg_we    <= 1'b1;
            reg_addr  <= 4'(write_address[write_next]);
            reg_wdata <= 16'(write_data[write_next]);
            write_next <= write_next + 1;
        end
    end

    // what the loop did

    int  searches = 0;
    int  first_band = -1;
    real search_end_s = -1.0;
    real restart_s = -1.0;
    real first_lock_s = -1.0;
    real lock_lost_s = -1.0;
    real relock_s = -1.0;
    int  searches_after_loss = 0;
    int  overlaps = 0;
    int  codes_after_lock = 0;
    int  nonzero_codes = 0;
    int  modulus_changes = 0;
    int  last_ratio = -1;

    always @(gear or preset) if (gear === 1'b1 && preset === 1'b1) overlaps++;

    always @(negedge preset) begin
        searches++;
        if (searches == 1) first_band = band;
        if (lock_lost_s >= 0.0) searches_after_loss++;
    end

    // the first search's end (state ALIGN) and the restart after it
    always @(ctrl.state) if (ctrl.state == 3'd5 && search_end_s < 0.0) search_end_s = now_s();

    always @(posedge bias_start)
        if (search_end_s >= 0.0 && restart_s < 0.0) restart_s = now_s();

    always @(lock) begin
        if (lock === 1'b1 && first_lock_s < 0.0) first_lock_s = now_s();
        else if (lock === 1'b0 && first_lock_s >= 0.0 && lock_lost_s < 0.0) lock_lost_s = now_s();
        else if (lock === 1'b1 && lock_lost_s >= 0.0 && relock_s < 0.0) relock_s = now_s();
    end

    always @(negedge fb_clk) begin
        if (first_lock_s >= 0.0) begin
            codes_after_lock++;
            if (dtc_code != 8'd0) nonzero_codes++;
            if (last_ratio >= 0 && div_ratio != last_ratio) modulus_changes++;
            last_ratio = div_ratio;
        end
    end

    // calibration: the preset handed over for the first acquisition, the gain when the LMS first
    // reaches its fine step, the learned gain at the first restart after lock and the gain read
    // back on the port once that restart has reached ALIGN

    int  measures = 0;
    int  aligns = 0;
    int  preset_word = -1;
    int  preset_range = -1;
    real fine_gain = -1.0;
    int  fine_range = -1;
    real fine_s = -1.0;
    real converged_s = -1.0;
    real kept_gain = -1.0;
    real restart_gain = -1.0;

    always @(ctrl.state) begin
        if (ctrl.state == 3'd6) measures++;
        if (ctrl.state == 3'd5) begin
            aligns++;
            if (aligns == 1) begin
                preset_word = ctrl.gain_preset_fb;
                preset_range = ctrl.range_preset_fb;
            end
            if (kept_gain >= 0.0 && restart_gain < 0.0) begin
                @(negedge ref_clk);
                reg_addr = GAIN_NOW;
                #1 restart_gain = reg_rdata[14:0] / 64.0;
                reg_addr = STATUS;
            end
        end
    end

    always @(posedge ctrl.lms.fine)
        if (fine_s < 0.0 && ctrl.lms.run) begin
            fine_s = now_s();
            fine_gain = ctrl.lms.gain_average / 64.0;
            fine_range = ctrl.lms.dtc_range;
        end

    always @(posedge lms_converged) if (converged_s < 0.0) converged_s = now_s();

    always @(posedge bias_start)
        if (first_lock_s >= 0.0 && kept_gain < 0.0) kept_gain = ctrl.lms.gain_average / 64.0;

    // averaged gain every 5 us, on request
    initial if ($test$plusargs("gain_log"))
        forever begin
            #5.0e6;
            $display("gain at %.1f us: %.3f codes", now_s() * 1e6, ctrl.lms.gain_average / 64.0);
        end

    // run and judge: every check is asked for by a plusarg, except the first three, and a
    // time-out case turns the lock check round

    real stop_s, release_s, lock_by_s, gain_codes, gain_tolerance, gain_now, waited_cycles;
    int  expect_band, expect_range, expect_cal_fail, timeout_cycles;
    bit  timeout_case;
    logic [15:0] status, gain_word, trim_word, dtc_gain_word;
    string case_name;

    initial begin
        rst_n = 1'b1;
        #0.1;
        rst_n = 1'b0;
        if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
        if (!$value$plusargs("stop_s=%f", stop_s)) $fatal(1, "bench: no +stop_s=TIME");
        if (!$value$plusargs("lock_by_s=%f", lock_by_s)) lock_by_s = stop_s;
        timeout_case = $value$plusargs("expect_timeout=%d", timeout_cycles)
                       || $value$plusargs("expect_timeout_held=%d", timeout_cycles);
        release_s = 11.0e-9;
        #(release_s * 1.0e12 - $realtime);
        rst_n = 1'b1;
        #((stop_s - release_s) * 1.0e12);

        // read status and averaged gain on the register port
        @(negedge ref_clk);
        reg_addr = STATUS;
        #1 status = reg_rdata;
        @(negedge ref_clk);
        reg_addr = GAIN;
        #1 gain_word = reg_rdata;
        gain_now = gain_word / 64.0;
        @(negedge ref_clk);
        reg_addr = TRIM;
        #1 trim_word = reg_rdata;
        @(negedge ref_clk);
        reg_addr = DTC_GAIN;
        #1 dtc_gain_word = reg_rdata;

        $display("case %s: band %0d, lock at %.3f us, gain %.3f codes, range %0d, cal_fail %0d, lock_lost %0d, acquire_timeout %0d",
                 case_name, first_band, first_lock_s * 1e6, gain_now, status[3], status[1], status[2],
                 status[13]);
        $display("calibration: preset %0d range %0d, measured %0d failed %0d, measures %0d, fine gain %.3f range %0d at %.3f us, lms_converged at %.3f us, trim %0d converged %0d rail %0d, kept gain %.3f, restart gain %.3f",
                 preset_word, preset_range, dtc_gain_word[14:0], dtc_gain_word[15], measures, fine_gain,
                 fine_range, fine_s * 1e6, converged_s * 1e6, trim_word[7:0], status[15], trim_word[8],
                 kept_gain, restart_gain);

        check("no_model_error", error_count == 0, $sformatf("%0d model assertion errors", error_count));
        check("gear_apart_from_preset", overlaps == 0, $sformatf("%0d overlaps", overlaps));
        if (timeout_case)
            check("no_lock", first_lock_s < 0.0, $sformatf("first lock at %.3f us", first_lock_s * 1e6));
        else
            check("lock", first_lock_s >= 0.0 && first_lock_s <= lock_by_s,
                  $sformatf("first lock at %.3f us, wanted by %.3f us", first_lock_s * 1e6, lock_by_s * 1e6));

        if ($value$plusargs("expect_band=%d", expect_band))
            check("band", first_band == expect_band, $sformatf("band %0d, expected %0d", first_band, expect_band));

        if ($value$plusargs("gain_codes=%f", gain_codes)) begin
            if (!$value$plusargs("gain_tolerance=%f", gain_tolerance)) gain_tolerance = 0.02;
            check("gain", gain_now >= gain_codes * (1.0 - gain_tolerance)
                          && gain_now <= gain_codes * (1.0 + gain_tolerance),
                  $sformatf("%.3f codes, needed %.3f within %.1f %%", gain_now, gain_codes,
                            gain_tolerance * 100.0));
        end

        if ($value$plusargs("expect_range=%d", expect_range))
            check("range", status[3] == expect_range[0], $sformatf("range %0d, expected %0d", status[3], expect_range));

        if ($value$plusargs("expect_cal_fail=%d", expect_cal_fail))
            check("cal_fail", cal_fail === expect_cal_fail[0] && status[1] == expect_cal_fail[0],
                  $sformatf("cal_fail %0d, expected %0d", cal_fail, expect_cal_fail));

        if ($test$plusargs("expect_parked"))
            check("parked", codes_after_lock > 100 && nonzero_codes == 0 && modulus_changes == 0,
                  $sformatf("%0d nonzero codes and %0d modulus changes in %0d cycles after lock",
                            nonzero_codes, modulus_changes, codes_after_lock));

        if ($test$plusargs("expect_restart"))
            check("restart", lock_lost_s >= 0.0 && searches_after_loss >= 1 && relock_s > lock_lost_s
                             && status[2],
                  $sformatf("lost at %.3f us, %0d searches after, relock at %.3f us, sticky %0d",
                            lock_lost_s * 1e6, searches_after_loss, relock_s * 1e6, status[2]));

        waited_cycles = (restart_s - search_end_s) / 4.0e-9;
        if ($test$plusargs("expect_timeout="))
            check("timeout_restart", status[13] && searches >= 2 && restart_s > 0.0
                                     && waited_cycles > timeout_cycles - 0.01 && waited_cycles < timeout_cycles + 0.01,
                  $sformatf("restart %.2f cycles after the search, time-out %0d, %0d searches, sticky %0d",
                            waited_cycles, timeout_cycles, searches, status[13]));

        if ($test$plusargs("expect_timeout_held="))
            // held in acquisition, which goes on in TRIM (7) once the gear cycles are over
            check("timeout_held", status[13] && searches == 1 && restart_s < 0.0
                                  && (status[7:5] == 3'd3 || status[7:5] == 3'd7)
                                  && !preset,
                  $sformatf("%0d searches, state %0d, preset %0d, sticky %0d", searches, status[7:5], preset,
                            status[13]));

        if ($test$plusargs("expect_held"))
            check("held", lock_lost_s >= 0.0 && searches_after_loss == 0 && relock_s > lock_lost_s
                          && status[2],
                  $sformatf("lost at %.3f us, %0d searches after, relock at %.3f us, sticky %0d",
                            lock_lost_s * 1e6, searches_after_loss, relock_s * 1e6, status[2]));

        if (failures == 0) $display("PASS");
        else $display("FAIL %0d checks", failures);
        if (trace_fd != 0) $fclose(trace_fd);
        $finish;
    end

endmodule
