`timescale 1ps / 1fs

// Integration example: nutiq_ctrl around the analog model, set to 2.9 GHz through the register port
module nutiq_example;

    localparam logic [3:0] CTRL     = 4'h0;
    localparam logic [3:0] NF_INT   = 4'h1;
    localparam logic [3:0] NF_FRAC  = 4'h2;
    localparam logic [3:0] STATUS   = 4'h9;
    localparam logic [3:0] GAIN     = 4'ha;

    // N.f = 11.6, so 2.9 GHz from 250 MHz
    localparam logic [4:0]  NF_INT_WORD  = 5'd11;
    localparam logic [15:0] NF_FRAC_WORD = 16'd39322;
    localparam real         NF           = 11.0 + 39322.0 / 65536.0;
    // run, cp_trim 01, restart
    localparam logic [15:0] CTRL_RESTART = 16'h8041;

    localparam int LOCK_LIMIT_CYCLES = 2500;
    localparam int MEASURE_CYCLES    = 256;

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

    // register port, driven on the falling edge of ref_clk

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_we = 1'b1;
        reg_addr = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    real lock_s = 0.0;
    int  drops = 0;
    always @(negedge lock)
        if (lock_s > 0.0) drops++;

    real release_s, start_s, start_turns, output_hz, lsb_s;
    logic [15:0] status, gain_word;
    int cycles;

    initial begin
        reg_we = 1'b0;
        reg_addr = STATUS;
        reg_wdata = '0;

        // Reset falls after time 0 so that a two-state simulator sees the edge too.
        rst_n = 1'b1;
        #0.1;
        rst_n = 1'b0;
        #10000;
        rst_n = 1'b1;
        release_s = $realtime * 1.0e-12;

        // configuration, taken by the restart
        repeat (4) @(posedge ref_clk);
        write_register(NF_INT, 16'(NF_INT_WORD));
        write_register(NF_FRAC, NF_FRAC_WORD);
        write_register(CTRL, CTRL_RESTART);

        cycles = 0;
        while (lock !== 1'b1 && cycles < LOCK_LIMIT_CYCLES) begin
            @(posedge ref_clk);
            cycles++;
        end
        if (lock !== 1'b1)
            $fatal(1, "example: no lock within %0d reference cycles", LOCK_LIMIT_CYCLES);
        lock_s = $realtime * 1.0e-12;

        // The output clock is not a port of the model. Its phase, in ring cycles, is
        // analog.theta, which the model brings up to date at every reference edge.
        @(posedge ref_clk);
        start_s = $realtime * 1.0e-12;
        start_turns = analog.theta;
        repeat (MEASURE_CYCLES) @(posedge ref_clk);
        output_hz = (analog.theta - start_turns) / ($realtime * 1.0e-12 - start_s);

        read_register(STATUS, status);
        read_register(GAIN, gain_word);
        lsb_s = nutiq_model_pkg::fit("dtc_lsb_s", int'(status[3]));

        $display("fit = %s", nutiq_model_pkg::corner);
        $display("lock_time_us = %.3f", (lock_s - release_s) * 1.0e6);
        $display("output_ghz = %.6f", output_hz * 1.0e-9);
        $display("frequency_error_ppm = %.2f", (output_hz / (NF * 250.0e6) - 1.0) * 1.0e6);
        $display("lock_drops = %0d", drops);
        $display("band = %0d", status[12:8]);
        $display("state = %0d", status[7:5]);
        $display("dtc_range = %0d", status[3]);
        $display("cal_fail = %0d", status[1]);
        $display("gain_codes = %.3f", gain_word / 64.0);
        $display("period_over_lsb = %.3f", 1.0 / (output_hz * lsb_s));
        $display("model_errors = %0d", nutiq_model_pkg::error_count);
        if (nutiq_model_pkg::error_count != 0 || drops != 0 || status[0] != 1'b1)
            $fatal(1, "example: the loop did not hold lock cleanly");
        $fclose(nutiq_model_pkg::trace_fd);
        $finish;
    end

endmodule
