`timescale 1ps / 1fs

// Top of the real-number model: nutiq_ctrl closed around the analog blocks, with reset,
// register writes, gain read-back and the loop's assertions
module nutiq_model;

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
        .lock_trim (lock_trim),
        .lock      (lock)
    );

    nutiq_ctrl ctrl (
        .ref_clk   (ref_clk),
        .fb_clk    (fb_clk),
        .rst_n     (rst_n),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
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
        .lock_trim (lock_trim),
        .lock      (lock),
        .lms_converged(lms_converged),
        .cal_fail  (cal_fail)
    );

    function automatic real now_s();
        return $realtime * 1.0e-12;
    endfunction

    // reset, stop and the end line

    real stop_s, release_s;
    bit  quiet;
    bit  released = 0;

    // Reset falls just after time 0 so that every flop of the logic sees its edge, in a
    // two-state simulator too.
    initial begin
        rst_n = 1;
        #0.1;
        rst_n = 0;
        quiet = $test$plusargs("quiet");
        if (!$value$plusargs("stop_s=%f", stop_s))
            $fatal(1, "model: no +stop_s=TIME");
        if (!$value$plusargs("reset_release_s=%f", release_s))
            release_s = 11.0e-9;
        #(release_s * 1.0e12 - $realtime);
        rst_n = 1;
        released = 1;
        $fdisplay(trace_fd, "reset %.9e", now_s());
        #((stop_s - release_s) * 1.0e12);
        $fdisplay(trace_fd, "end %.9e %0d %0d", now_s(), error_count, warning_count);
        $fclose(trace_fd);
        $finish;
    end

    // Register writes from +writes=PATH, one "edge address data" line each (decimal). The
    // port is driven from the falling edge before reference edge number edge, which takes it.

    int  write_edge [0:63];
    int  write_address [0:63];
    int  write_data [0:63];
    int  writes, write_next, ref_count, gain_address;
    bit  read_gain;

    initial begin : load_writes
        string path;
        int fd, edge_index, address, data, count;
        string line;
        writes = 0;
        if ($value$plusargs("writes=%s", path)) begin
            fd = $fopen(path, "r");
            if (fd == 0)
                $fatal(1, "model: cannot open %s", path);
            while ($fgets(line, fd) != 0) begin
                count = $sscanf(line, "%d %d %d", edge_index, address, data);
                if (count == 3) begin
                    if (writes == 64)
                        $fatal(1, "model: more than 64 register writes");
                    if (address < 0 || address > 15 || data < 0 || data > 65535)
                        $fatal(1, "model: bad register write %s", line);
                    write_edge[writes] = edge_index;
                    write_address[writes] = address;
                    write_data[writes] = data;
                    writes++;
                end else if ($sscanf(line, "%s", path) == 1)
                    $fatal(1, "model: cannot read register write %s", line);
            end
            $fclose(fd);
        end
        read_gain = $value$plusargs("gain_address=%d", gain_address);
        write_next = 0;
        ref_count = 0;
        reg_we = 0;
        reg_addr = read_gain ? 4'(gain_address) : 4'd0;
        reg_wdata = 0;
    end

    always @(posedge ref_clk)
        ref_count <= ref_count + 1;

    logic [15:0] gain_seen = 16'hffff;

    always @(negedge ref_clk) begin
        // read-back of the last cycle, unless it was a write
        if (read_gain && !reg_we && reg_rdata !== gain_seen) begin
            gain_seen = reg_rdata;
            $fdisplay(trace_fd, "gain %.9e %0d", now_s(), reg_rdata);
        end
        reg_we <= 0;
        reg_addr <= read_gain ? 4'(gain_address) : 4'd0;
        if (write_next < writes && write_edge[write_next] == ref_count) begin
            reg_we <= 1;
            reg_addr <= 4'(write_address[write_next]);
            reg_wdata <= 16'(write_data[write_next]);
            $fdisplay(trace_fd, "write %.9e %0d %0d", now_s(), write_address[write_next],
                      write_data[write_next]);
            write_next <= write_next + 1;
        end
    end

    // lock and calibration status

    bit locked_once = 0;

    // Changes at time 0 are the simulator's start values, not the logic's.
    always @(lock) begin
        if (trace_fd != 0 && $realtime > 0)
            $fdisplay(trace_fd, "lock %.9e %0d", now_s(), lock);
        if (lock === 1'b1 && released)
            locked_once = 1;
        if (quiet && locked_once && lock !== 1'b1)
            report_error(now_s(), "lock lost in a quiet run");
    end

    always @(cal_fail)
        if (trace_fd != 0 && $realtime > 0)
            $fdisplay(trace_fd, "cal_fail %.9e %0d", now_s(), cal_fail);

    always @(lms_converged)
        if (trace_fd != 0 && $realtime > 0)
            $fdisplay(trace_fd, "lms_converged %.9e %0d", now_s(), lms_converged);

    // A code at full scale after lock means the map clipped, unless calibration has failed.
    always @(posedge fb_clk)
        if (locked_once && cal_fail === 1'b0 && dtc_code === 8'hff)
            report_error(now_s(), "DTC code at full scale after lock");

endmodule
