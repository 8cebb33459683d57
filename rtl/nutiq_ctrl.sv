`timescale 1ps / 1ps

// Control logic of the PLL, with a ref_clk domain and an fb_clk domain.
// The ref_clk domain holds the registers, the sequencer, the band search and the lock detector.
// The fb_clk domain runs on the falling edge of fb_clk and holds the modulator, the DTC measurement,
// the LMS and the lock-point trim, which work on the configuration handed over at each restart. An fb_clk edge counter crosses to the
// ref_clk domain in Gray code, and every other crossing is a two-flop synchroniser or a handshake.
module nutiq_ctrl (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,

    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    input  logic        bb_late,
    input  logic        ring_late,
    input  logic        in_window,

    output logic [4:0]  band,
    output logic [4:0]  div_ratio,
    output logic [7:0]  dtc_code,
    output logic        dtc_range,
    output logic        preset,
    output logic        gear,
    output logic        bias_start,
    output logic [1:0]  cp_trim,
    output logic [7:0]  lock_trim,
    output logic        lock,
    output logic        lms_converged,
    output logic        cal_fail
);

    // Resets are asserted at once and released on each domain's own edge. The synchronisers
    // hold 1 while in reset and are set by rst_n, so the domain resets fall with rst_n even in
    // a two-state simulator, where every flop starts at 0 and a flop reset to 0 shows no edge.
    logic ref_in_reset;
    logic fb_in_reset;
    logic ref_rst_n;
    logic fb_rst_n;
    nutiq_sync #(.WIDTH(1), .RESET_VALUE(1'b1)) ref_reset (
        .clk(ref_clk), .rst_n(rst_n), .d(1'b0), .q(ref_in_reset));
    nutiq_sync #(.WIDTH(1), .FALLING(1'b1), .RESET_VALUE(1'b1)) fb_reset (
        .clk(fb_clk), .rst_n(rst_n), .d(1'b0), .q(fb_in_reset));
    assign ref_rst_n = !ref_in_reset;
    assign fb_rst_n  = !fb_in_reset;

    // ---------------------------------------------------------------- fb_clk domain

    // fb_clk edge counter in Gray code
    logic [9:0] fb_binary;
    logic [9:0] fb_gray;
    logic [9:0] fb_binary_next;
    assign fb_binary_next = fb_binary + 10'd1;

    always_ff @(negedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_binary <= '0;
            fb_gray   <= '0;
        end else begin
            fb_binary <= fb_binary_next;
            fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
        end
    end

    // configuration handover
    logic        config_request;
    logic        config_request_fb;
    logic        config_ack;
    logic        config_take;
    logic        lms_load;
    logic [4:0]  nf_int_ref;
    logic [15:0] nf_frac_ref;
    logic        frac_en_ref;
    logic [14:0] gain_preset_ref;
    logic        range_preset_ref;
    logic [2:0]  coarse_shift_ref;
    logic [2:0]  fine_shift_ref;
    logic [2:0]  latency_ref;
    logic [7:0]  range_ratio_ref;
    logic [4:0]  nf_int_fb;
    logic [15:0] nf_frac_fb;
    logic        frac_en_fb;
    logic [14:0] gain_preset_fb;
    logic        range_preset_fb;
    logic [2:0]  coarse_shift_fb;
    logic [2:0]  fine_shift_fb;
    logic [2:0]  latency_fb;
    logic [7:0]  range_ratio_fb;

    nutiq_sync #(.WIDTH(1), .FALLING(1'b1)) config_request_sync (
        .clk(fb_clk), .rst_n(fb_rst_n), .d(config_request), .q(config_request_fb));
    assign config_take = config_request_fb != config_ack;

    always_ff @(negedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            config_ack      <= 1'b0;
            lms_load        <= 1'b0;
            nf_int_fb       <= 5'd12;
            nf_frac_fb      <= 16'd52429;
            frac_en_fb      <= 1'b1;
            gain_preset_fb  <= 15'd12158;
            range_preset_fb <= 1'b0;
            coarse_shift_fb <= 3'd7;
            fine_shift_fb   <= 3'd2;
            latency_fb      <= 3'd1;
            range_ratio_fb  <= 8'd122;
        end else begin
            lms_load <= config_take;
            if (config_take) begin
                config_ack      <= config_request_fb;
                nf_int_fb       <= nf_int_ref;
                nf_frac_fb      <= nf_frac_ref;
                frac_en_fb      <= frac_en_ref;
                gain_preset_fb  <= gain_preset_ref;
                range_preset_fb <= range_preset_ref;
                coarse_shift_fb <= coarse_shift_ref;
                fine_shift_fb   <= fine_shift_ref;
                latency_fb      <= latency_ref;
                range_ratio_fb  <= range_ratio_ref;
            end
        end
    end

    // sequencer levels
    logic lms_run_ref, lms_hold_ref;
    logic lms_run_fb, lms_hold_fb;
    nutiq_sync #(.WIDTH(2), .FALLING(1'b1)) lms_level_sync (
        .clk(fb_clk), .rst_n(fb_rst_n),
        .d({lms_run_ref, lms_hold_ref}),
        .q({lms_run_fb, lms_hold_fb}));

    logic measure_ref, trim_run_ref, trim_coarse_ref, trim_hold_ref;
    logic measure_fb, trim_run_fb, trim_coarse_fb, trim_hold_fb;
    nutiq_sync #(.WIDTH(4), .FALLING(1'b1), .RESET_VALUE(4'b0010)) cal_level_sync (
        .clk(fb_clk), .rst_n(fb_rst_n),
        .d({measure_ref, trim_run_ref, trim_coarse_ref, trim_hold_ref}),
        .q({measure_fb, trim_run_fb, trim_coarse_fb, trim_hold_fb}));

    // Modulator, DTC measurement, LMS and trim. The modulator keeps its fraction during the
    // measurement: div_clk follows a ring edge at either modulus, so the sweep reads the same
    // period, while at the integer modulus fb_clk slipped 0.8 of a ring period a cycle at
    // N.f = 12.8 and left the phase anywhere when the preset was released.
    logic [14:0] gain;
    logic [14:0] gain_average;
    logic [15:0] residue;
    logic [7:0]  dsm_code;
    logic        lms_fine_fb;
    logic        lms_converged_fb;
    logic        cal_fail_fb;
    logic        dtc_range_fb;
    logic        measure_active;
    logic [7:0]  measure_code;
    logic        measure_done_fb;
    logic        measure_failed;
    logic [14:0] measured_gain;
    logic        trim_converged_fb;
    logic        trim_at_rail;

    nutiq_dsm dsm (
        .fb_clk      (fb_clk),
        .rst_n       (fb_rst_n),
        .nf_int      (nf_int_fb),
        .nf_frac     (nf_frac_fb),
        .gain        (gain),
        .frac_en     (frac_en_fb),
        .div_ratio   (div_ratio),
        .dtc_code    (dsm_code),
        .acc_msb     (),
        .residue     (residue),
        .code_clipped()
    );

    nutiq_lms lms (
        .fb_clk      (fb_clk),
        .rst_n       (fb_rst_n),
        .load        (lms_load),
        .gain_preset (gain_preset_fb),
        .range_preset(range_preset_fb),
        .nf_frac     (nf_frac_fb),
        .frac_en     (frac_en_fb),
        .coarse_shift(coarse_shift_fb),
        .fine_shift  (fine_shift_fb),
        .latency     (latency_fb),
        .range_ratio (range_ratio_fb),
        .run         (lms_run_fb),
        // the step starts coarse whenever run rises and halves from there
        .coarse      (1'b0),
        .hold        (lms_hold_fb),
        .bb_late     (bb_late),
        .residue     (residue),
        .gain        (gain),
        .gain_average(gain_average),
        .dtc_range   (dtc_range_fb),
        .cal_fail    (cal_fail_fb),
        .fine        (lms_fine_fb),
        .converged   (lms_converged_fb)
    );

    nutiq_dtc_cal dtc_cal (
        .fb_clk   (fb_clk),
        .rst_n    (fb_rst_n),
        .start    (measure_fb),
        .ring_late(ring_late),
        .latency  (latency_fb),
        .active   (measure_active),
        .code     (measure_code),
        .done     (measure_done_fb),
        .failed   (measure_failed),
        .gain_long(measured_gain)
    );

    nutiq_trim lock_point_trim (
        .fb_clk   (fb_clk),
        .rst_n    (fb_rst_n),
        .run      (trim_run_fb),
        .coarse   (trim_coarse_fb),
        .hold     (trim_hold_fb),
        .bb_late  (bb_late),
        .residue  (residue),
        .latency  (latency_fb),
        .frac_en  (frac_en_fb),
        .nf_frac  (nf_frac_fb),
        .trim     (lock_trim),
        .converged(trim_converged_fb),
        .at_rail  (trim_at_rail)
    );

    // The sweep owns the DTC while it runs, in the long range.
    assign dtc_code  = measure_active ? measure_code : dsm_code;
    assign dtc_range = measure_active || dtc_range_fb;

    // sampler crossings: bb_late changes where fb_clk passes ref_clk, and at half a period
    logic bb_late_last;
    logic crossing_toggle;
    always_ff @(negedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            bb_late_last    <= 1'b0;
            crossing_toggle <= 1'b0;
        end else begin
            bb_late_last <= bb_late;
            if (bb_late != bb_late_last) crossing_toggle <= !crossing_toggle;
        end
    end

    // gain, range and trim snapshot for the register port and for a restart
    logic        snapshot_request_fb;
    logic        snapshot_ack;
    logic [39:0] snapshot;
    logic        snapshot_request;

    nutiq_sync #(.WIDTH(1), .FALLING(1'b1)) snapshot_request_sync (
        .clk(fb_clk), .rst_n(fb_rst_n), .d(snapshot_request), .q(snapshot_request_fb));

    always_ff @(negedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            snapshot_ack <= 1'b0;
            snapshot     <= '0;
        end else if (snapshot_request_fb != snapshot_ack) begin
            snapshot_ack <= snapshot_request_fb;
            snapshot     <= {dtc_range_fb, gain_average, gain, trim_at_rail, lock_trim};
        end
    end

    // ---------------------------------------------------------------- ref_clk domain

    // fb_clk count
    logic [9:0] fb_gray_ref;
    logic [9:0] fb_count;
    nutiq_sync #(.WIDTH(10)) fb_count_sync (
        .clk(ref_clk), .rst_n(ref_rst_n), .d(fb_gray), .q(fb_gray_ref));

    for (genvar i = 0; i < 10; i++) begin : gray_to_binary
        assign fb_count[i] = ^fb_gray_ref[9:i];
    end

    // fb_clk domain status
    logic lms_fine_ref, dtc_range_ref, config_ack_ref, snapshot_ack_ref;
    logic crossing_toggle_ref, trim_converged_ref, measure_done_ref;
    nutiq_sync #(.WIDTH(9)) status_sync (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .d({lms_fine_fb, cal_fail_fb, dtc_range_fb, config_ack, snapshot_ack, crossing_toggle,
            lms_converged_fb, trim_converged_fb, measure_done_fb}),
        .q({lms_fine_ref, cal_fail, dtc_range_ref, config_ack_ref, snapshot_ack_ref,
            crossing_toggle_ref, lms_converged, trim_converged_ref, measure_done_ref}));

    logic [39:0] snapshot_ref;
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            snapshot_request <= 1'b0;
            snapshot_ref     <= {1'b0, 15'd12158, 15'd12158, 1'b0, 8'd128};
        end else if (snapshot_ack_ref == snapshot_request) begin
            snapshot_ref     <= snapshot;
            snapshot_request <= !snapshot_request;
        end
    end

    // registers
    logic        run, restart, restart_hold;
    logic        config_load, config_ready;
    logic        preset_load, preset_ready, measure_wanted;
    logic        band_manual;
    logic        track;
    logic        direct_request;
    logic [4:0]  band_fixed;
    logic [11:0] acquire_cycles;
    logic [3:0]  timeout;
    logic [2:0]  state;
    logic        lost;
    logic        timed_out;

    nutiq_regs regs (
        .ref_clk       (ref_clk),
        .rst_n         (ref_rst_n),
        .reg_we        (reg_we),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .lock          (lock),
        .lost          (lost),
        .timed_out     (timed_out),
        .cal_fail      (cal_fail),
        .dtc_range     (dtc_range_ref),
        .lms_fine      (lms_fine_ref),
        .lms_converged (lms_converged),
        .trim_converged(trim_converged_ref),
        .state         (state),
        .band          (band),
        .gain_average  (snapshot_ref[38:24]),
        .gain          (snapshot_ref[23:9]),
        .trim          (snapshot_ref[7:0]),
        .trim_at_rail  (snapshot_ref[8]),
        .measured_gain (measured_gain),
        .measure_failed(measure_failed),
        .kept_gain     (snapshot_ref[38:24]),
        .kept_range    (snapshot_ref[39]),
        .run           (run),
        .restart       (restart),
        .restart_hold  (restart_hold),
        .lms_hold      (lms_hold_ref),
        .trim_hold     (trim_hold_ref),
        .cp_trim       (cp_trim),
        .config_load   (config_load),
        .config_ready  (config_ready),
        .config_request(config_request),
        .config_ack    (config_ack_ref),
        .preset_load   (preset_load),
        .preset_ready  (preset_ready),
        .measure_wanted(measure_wanted),
        .nf_int        (nf_int_ref),
        .nf_frac       (nf_frac_ref),
        .frac_en       (frac_en_ref),
        .band_manual   (band_manual),
        .track         (track),
        .direct_request(direct_request),
        .band_fixed    (band_fixed),
        .gain_preset   (gain_preset_ref),
        .range_preset  (range_preset_ref),
        .coarse_shift  (coarse_shift_ref),
        .fine_shift    (fine_shift_ref),
        .latency       (latency_ref),
        .range_ratio   (range_ratio_ref),
        .acquire_cycles(acquire_cycles),
        .timeout       (timeout)
    );

    // sequencer, band search and lock
    logic       search_enable, search_start, search_done;
    logic [4:0] search_band;
    logic       lock_enable;
    logic       lock_ready;
    logic       window_sample;

    // Edges aligned: a sampler crossing and a cycle in the lock window, each within the last
    // four cycles. The window tells the crossing at zero phase from the one at half a period.
    logic       crossing_seen;
    logic [3:0] crossing_recent;
    logic [3:0] window_recent;
    logic       aligned;
    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            crossing_seen   <= 1'b0;
            crossing_recent <= '0;
            window_recent   <= '0;
        end else begin
            crossing_seen   <= crossing_toggle_ref;
            crossing_recent <= {crossing_recent[2:0], crossing_toggle_ref != crossing_seen};
            window_recent   <= {window_recent[2:0], window_sample};
        end
    end
    assign aligned = |crossing_recent && |window_recent;

    nutiq_seq seq (
        .ref_clk       (ref_clk),
        .rst_n         (ref_rst_n),
        .run           (run),
        .restart       (restart),
        .restart_hold  (restart_hold),
        .trim_hold     (trim_hold_ref),
        .band_manual   (band_manual),
        .track         (track),
        .direct_request(direct_request),
        .measure_wanted(measure_wanted),
        .acquire_cycles(acquire_cycles),
        .timeout       (timeout),
        .config_ready  (config_ready),
        .preset_ready  (preset_ready),
        .search_done   (search_done),
        .measure_done  (measure_done_ref),
        .trim_converged(trim_converged_ref),
        .lock          (lock),
        .lost          (lost),
        .aligned       (aligned),
        .state         (state),
        .timed_out     (timed_out),
        .bias_start    (bias_start),
        .config_load   (config_load),
        .preset_load   (preset_load),
        .search_enable (search_enable),
        .search_start  (search_start),
        .measure       (measure_ref),
        .preset        (preset),
        .gear          (gear),
        .lms_run       (lms_run_ref),
        .trim_run      (trim_run_ref),
        .trim_coarse   (trim_coarse_ref),
        .lock_enable   (lock_enable),
        .lock_ready    (lock_ready)
    );

    nutiq_band_search band_search (
        .ref_clk (ref_clk),
        .rst_n   (ref_rst_n),
        .enable  (search_enable),
        .start   (search_start),
        .fb_count(fb_count),
        .band    (search_band),
        .done    (search_done)
    );

    nutiq_lock lock_detect (
        .ref_clk  (ref_clk),
        .rst_n    (ref_rst_n),
        .enable   (lock_enable),
        .ready    (lock_ready),
        .in_window(in_window),
        .fb_count (fb_count),
        .lock     (lock),
        .lost     (lost),
        .window_sample(window_sample)
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) band <= 5'd16;
        else            band <= band_manual ? band_fixed : search_band;
    end

endmodule
