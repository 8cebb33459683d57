`timescale 1ps / 1ps

// Register block in the ref_clk domain, with the configuration the loop runs on.
// Writes land in the register file at once, but the fields that set N.f, the band, the mode and the
// LMS are copied into the active configuration only on config_load, which the sequencer gives from
// idle and at every restart. The DTC gain preset is then worked out on a serial multiplier and
// divider: after reset (or with remeasure set) it is DTC_PERIOD over N.f until the measurement
// replaces it on preset_load, and on any other restart it is the learned gain and range, rescaled
// by the old N.f over the new. The active words are handed to the fb_clk domain by a toggle
// handshake, so they are static whenever that domain reads them.
module nutiq_regs (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // status
    input  logic        lock,
    input  logic        lost,
    input  logic        timed_out,
    input  logic        cal_fail,
    input  logic        dtc_range,
    input  logic        lms_fine,
    input  logic        lms_converged,
    input  logic        trim_converged,
    input  logic [2:0]  state,
    input  logic [4:0]  band,
    input  logic [14:0] gain_average,
    input  logic [14:0] gain,
    input  logic [7:0]  trim,
    input  logic        trim_at_rail,

    // DTC measurement, static while measure_done is high, and the gain a restart keeps
    input  logic [14:0] measured_gain,
    input  logic        measure_failed,
    input  logic [14:0] kept_gain,
    input  logic        kept_range,

    // live controls
    output logic        run,
    output logic        restart,
    output logic        restart_hold,
    output logic        lms_hold,
    output logic        trim_hold,
    output logic [1:0]  cp_trim,

    // active configuration
    input  logic        config_load,
    output logic        config_ready,
    output logic        config_request,
    input  logic        config_ack,
    input  logic        preset_load,
    output logic        preset_ready,
    output logic        measure_wanted,
    output logic [4:0]  nf_int,
    output logic [15:0] nf_frac,
    output logic        frac_en,
    output logic        band_manual,
    output logic        track,
    output logic        direct_request,
    output logic [4:0]  band_fixed,
    output logic [14:0] gain_preset,
    output logic        range_preset,
    output logic [2:0]  coarse_shift,
    output logic [2:0]  fine_shift,
    output logic [2:0]  latency,
    output logic [7:0]  range_ratio,
    output logic [11:0] acquire_cycles,
    output logic [3:0]  timeout
);

    // Register map
    //   0 CTRL         0 run (1), 1 int_mode (0), 2 band_manual (0), 3 restart_hold (0),
    //                  4 lms_hold (0), 5 gain_manual (0), 7:6 cp_trim (01), 8 track (0),
    //                  9 trim_hold (0), 10 remeasure (0), 15 restart (write 1)
    //   1 NF_INT       4:0 integer part of N.f (12)
    //   2 NF_FRAC      15:0 fraction of N.f in 1/65536 (52429)
    //   3 BAND         4:0 band used when band_manual is set (16)
    //   4 DTC_PERIOD   15:0 reference period over the typical short-range LSB, 4 fraction bits (38906)
    //   5 GAIN_PRESET  14:0 gain preset used when gain_manual is set, 6 fraction bits (12158)
    //   6 LMS          2:0 fine step, 5:3 coarse step, as log2 of the gain word's LSBs (2, 7),
    //                  8:6 sampler latency in fb_clk cycles (1)
    //   7 RANGE_RATIO  7:0 short over long LSB, 8 fraction bits (122)
    //   8 ACQUIRE      11:0 reference cycles with the gear on (224),
    //                  15:12 time-out from the end of the search to lock, in 1024 cycles, 0 off (2)
    //   9 STATUS       0 lock, 1 cal_fail, 2 lock_lost (sticky, write 1 to clear), 3 dtc_range,
    //                  4 lms_fine, 7:5 state, 12:8 band, 13 acquire_timeout (sticky, write 1
    //                  to clear), 14 lms_converged, 15 trim_converged; read only otherwise
    //   a GAIN         14:0 averaged gain, read only
    //   b GAIN_NOW     14:0 gain, read only
    //   c TRIM         7:0 lock-point trim word, 8 trim at 0 or 255, read only
    //   d DTC_GAIN     14:0 measured long-range gain, 6 fraction bits, 15 measurement failed,
    //                  read only
    //   e LONG_OVER_SHORT  15:0 long over short LSB, 8 fraction bits (543)
    localparam logic [3:0] CTRL            = 4'h0;
    localparam logic [3:0] NF_INT          = 4'h1;
    localparam logic [3:0] NF_FRAC         = 4'h2;
    localparam logic [3:0] BAND            = 4'h3;
    localparam logic [3:0] DTC_PERIOD      = 4'h4;
    localparam logic [3:0] GAIN_PRESET     = 4'h5;
    localparam logic [3:0] LMS             = 4'h6;
    localparam logic [3:0] RANGE_RATIO     = 4'h7;
    localparam logic [3:0] ACQUIRE         = 4'h8;
    localparam logic [3:0] STATUS          = 4'h9;
    localparam logic [3:0] GAIN            = 4'ha;
    localparam logic [3:0] GAIN_NOW        = 4'hb;
    localparam logic [3:0] TRIM            = 4'hc;
    localparam logic [3:0] DTC_GAIN        = 4'hd;
    localparam logic [3:0] LONG_OVER_SHORT = 4'he;

    // reset values: N.f = 12.8 fractional, gain preset for 1.645 ps at 3.2 GHz
    localparam logic [4:0]  NF_INT_RESET      = 5'd12;
    localparam logic [15:0] NF_FRAC_RESET     = 16'd52429;
    localparam logic [4:0]  BAND_RESET        = 5'd16;
    localparam logic [15:0] DTC_PERIOD_RESET  = 16'd38906;
    localparam logic [14:0] GAIN_RESET        = 15'd12158;
    localparam logic [8:0]  LMS_RESET         = {3'd1, 3'd7, 3'd2};
    localparam logic [7:0]  RANGE_RATIO_RESET = 8'd122;
    localparam logic [15:0] ACQUIRE_RESET     = {4'd2, 12'd224};
    localparam logic [15:0] LONG_OVER_SHORT_RESET = 16'd543;

    // A measured gain that needs more than 240 short-range codes starts in the long range,
    // which leaves the measurement's error room below the 255.5 codes the short range serves.
    localparam logic [22:0] SHORT_RANGE_LIMIT = 23'd15360;

    // register file
    logic        int_mode_reg;
    logic        band_manual_reg;
    logic        gain_manual_reg;
    logic        track_reg;
    logic        remeasure_reg;
    logic [4:0]  nf_int_reg;
    logic [15:0] nf_frac_reg;
    logic [4:0]  band_reg;
    logic [15:0] dtc_period_reg;
    logic [14:0] gain_preset_reg;
    logic [8:0]  lms_reg;
    logic [7:0]  range_ratio_reg;
    logic [15:0] acquire_reg;
    logic [15:0] long_over_short_reg;
    logic        lock_lost;
    logic        acquire_timeout;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run                 <= 1'b1;
            int_mode_reg        <= 1'b0;
            band_manual_reg     <= 1'b0;
            restart_hold        <= 1'b0;
            lms_hold            <= 1'b0;
            gain_manual_reg     <= 1'b0;
            track_reg           <= 1'b0;
            trim_hold           <= 1'b0;
            remeasure_reg       <= 1'b0;
            cp_trim             <= 2'b01;
            restart             <= 1'b0;
            nf_int_reg          <= NF_INT_RESET;
            nf_frac_reg         <= NF_FRAC_RESET;
            band_reg            <= BAND_RESET;
            dtc_period_reg      <= DTC_PERIOD_RESET;
            gain_preset_reg     <= GAIN_RESET;
            lms_reg             <= LMS_RESET;
            range_ratio_reg     <= RANGE_RATIO_RESET;
            acquire_reg         <= ACQUIRE_RESET;
            long_over_short_reg <= LONG_OVER_SHORT_RESET;
            lock_lost           <= 1'b0;
            acquire_timeout     <= 1'b0;
        end else begin
            restart <= reg_we && reg_addr == CTRL && reg_wdata[15];
            if (lost) lock_lost <= 1'b1;
            if (timed_out) acquire_timeout <= 1'b1;

            if (reg_we) begin
                case (reg_addr)
                    CTRL: begin
                        run             <= reg_wdata[0];
                        int_mode_reg    <= reg_wdata[1];
                        band_manual_reg <= reg_wdata[2];
                        restart_hold    <= reg_wdata[3];
                        lms_hold        <= reg_wdata[4];
                        gain_manual_reg <= reg_wdata[5];
                        cp_trim         <= reg_wdata[7:6];
                        track_reg       <= reg_wdata[8];
                        trim_hold       <= reg_wdata[9];
                        remeasure_reg   <= reg_wdata[10];
                    end
                    NF_INT:          nf_int_reg          <= reg_wdata[4:0];
                    NF_FRAC:         nf_frac_reg         <= reg_wdata;
                    BAND:            band_reg            <= reg_wdata[4:0];
                    DTC_PERIOD:      dtc_period_reg      <= reg_wdata;
                    GAIN_PRESET:     gain_preset_reg     <= reg_wdata[14:0];
                    LMS:             lms_reg             <= reg_wdata[8:0];
                    RANGE_RATIO:     range_ratio_reg     <= reg_wdata[7:0];
                    ACQUIRE:         acquire_reg         <= reg_wdata;
                    LONG_OVER_SHORT: long_over_short_reg <= reg_wdata;
                    STATUS: begin
                        if (reg_wdata[2] && !lost) lock_lost <= 1'b0;
                        if (reg_wdata[13] && !timed_out) acquire_timeout <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    assign direct_request = track_reg && band_manual_reg;

    // read back
    logic [15:0] dtc_gain;
    always_comb begin
        case (reg_addr)
            CTRL:            reg_rdata = {5'd0, remeasure_reg, trim_hold, track_reg, cp_trim, gain_manual_reg,
                                          lms_hold, restart_hold, band_manual_reg, int_mode_reg, run};
            NF_INT:          reg_rdata = {11'd0, nf_int_reg};
            NF_FRAC:         reg_rdata = nf_frac_reg;
            BAND:            reg_rdata = {11'd0, band_reg};
            DTC_PERIOD:      reg_rdata = dtc_period_reg;
            GAIN_PRESET:     reg_rdata = {1'b0, gain_preset_reg};
            LMS:             reg_rdata = {7'd0, lms_reg};
            RANGE_RATIO:     reg_rdata = {8'd0, range_ratio_reg};
            ACQUIRE:         reg_rdata = acquire_reg;
            STATUS:          reg_rdata = {trim_converged, lms_converged, acquire_timeout, band, state, lms_fine,
                                          dtc_range, lock_lost, cal_fail, lock};
            GAIN:            reg_rdata = {1'b0, gain_average};
            GAIN_NOW:        reg_rdata = {1'b0, gain};
            TRIM:            reg_rdata = {7'd0, trim_at_rail, trim};
            DTC_GAIN:        reg_rdata = dtc_gain;
            LONG_OVER_SHORT: reg_rdata = long_over_short_reg;
            default:         reg_rdata = '0;
        endcase
    end

    // Active configuration and the gain preset. The multiplier forms factor * multiplicand over
    // 15 cycles and the divider a rounded quotient of 16 bits over 17 more; a quotient that does
    // not fit comes out as all ones and saturates.
    typedef enum logic [2:0] {READY, MULTIPLY, DIVIDE, CHOOSE, HANDSHAKE} load_state_t;
    load_state_t load_state;

    logic        gain_manual;
    logic        measure_pending;
    logic        rescale;
    logic        measured;
    logic [15:0] dtc_period;
    logic [20:0] nf_word;
    logic [14:0] factor;
    logic [35:0] product;
    logic [35:0] multiplicand;
    logic [36:0] remainder;
    logic [36:0] divisor;
    logic [15:0] quotient;
    logic [4:0]  step;
    logic [22:0] short_gain;

    // N.f as the modulator runs it, 8 at least
    function automatic logic [20:0] effective_nf(input logic [4:0] integer_part, input logic [15:0] fraction,
                                                 input logic fractional);
        return {(integer_part < 5'd8) ? 5'd8 : integer_part, fractional ? fraction : 16'd0};
    endfunction

    assign nf_word     = effective_nf(nf_int, nf_frac, frac_en);
    assign short_gain  = product[30:8] + 23'(product[7]);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            load_state      <= READY;
            config_ready    <= 1'b0;
            preset_ready    <= 1'b0;
            config_request  <= 1'b0;
            measure_wanted  <= 1'b0;
            measure_pending <= 1'b1;
            rescale         <= 1'b0;
            measured        <= 1'b0;
            dtc_gain        <= '0;
            nf_int          <= NF_INT_RESET;
            nf_frac         <= NF_FRAC_RESET;
            frac_en         <= 1'b1;
            band_manual     <= 1'b0;
            track           <= 1'b0;
            band_fixed      <= BAND_RESET;
            gain_manual     <= 1'b0;
            dtc_period      <= DTC_PERIOD_RESET;
            gain_preset     <= GAIN_RESET;
            range_preset    <= 1'b0;
            fine_shift      <= LMS_RESET[2:0];
            coarse_shift    <= LMS_RESET[5:3];
            latency         <= LMS_RESET[8:6];
            range_ratio     <= RANGE_RATIO_RESET;
            acquire_cycles  <= ACQUIRE_RESET[11:0];
            timeout         <= ACQUIRE_RESET[15:12];
            factor          <= '0;
            product         <= '0;
            multiplicand    <= '0;
            remainder       <= '0;
            divisor         <= '0;
            quotient        <= '0;
            step            <= '0;
        end else if (config_load) begin
            config_ready    <= 1'b0;
            preset_ready    <= 1'b0;
            nf_int          <= nf_int_reg;
            nf_frac         <= nf_frac_reg;
            frac_en         <= !int_mode_reg;
            band_manual     <= band_manual_reg;
            track           <= track_reg;
            band_fixed      <= band_reg;
            gain_manual     <= gain_manual_reg;
            dtc_period      <= dtc_period_reg;
            gain_preset     <= gain_preset_reg;
            range_preset    <= 1'b0;
            fine_shift      <= lms_reg[2:0];
            coarse_shift    <= lms_reg[5:3];
            latency         <= lms_reg[8:6];
            range_ratio     <= range_ratio_reg;
            acquire_cycles  <= acquire_reg[11:0];
            timeout         <= acquire_reg[15:12];
            measured        <= 1'b0;
            step            <= '0;
            // A direct start takes neither a measurement nor a kept gain.
            measure_wanted  <= (measure_pending || remeasure_reg) && !gain_manual_reg && !track_reg;
            rescale         <= !measure_pending && !remeasure_reg && !gain_manual_reg;
            if (!measure_pending && !remeasure_reg && !gain_manual_reg) begin
                load_state   <= MULTIPLY;
                factor       <= kept_gain;
                range_preset <= kept_range;
            end else begin
                load_state   <= DIVIDE;
            end
            // the multiplicand of a rescale is the old N.f, taken here from the active word
            product         <= '0;
            multiplicand    <= 36'(nf_word);
        end else if (preset_load) begin
            // The measured gain is turned into a short-range gain first, and the range is
            // chosen from that.
            preset_ready    <= 1'b0;
            measure_pending <= 1'b0;
            measured        <= 1'b1;
            dtc_gain        <= {measure_failed, measured_gain};
            factor          <= measured_gain;
            product         <= '0;
            multiplicand    <= 36'(long_over_short_reg);
            step            <= '0;
            if (measure_failed) begin
                load_state     <= HANDSHAKE;
                config_request <= !config_request;
            end else begin
                load_state     <= MULTIPLY;
            end
        end else begin
            case (load_state)
                MULTIPLY: begin
                    step         <= step + 5'd1;
                    factor       <= factor >> 1;
                    multiplicand <= multiplicand << 1;
                    if (factor[0]) product <= product + multiplicand;
                    if (step == 5'd14) begin
                        step       <= '0;
                        if (measured) load_state <= CHOOSE;
                        else          load_state <= DIVIDE;
                    end
                end

                DIVIDE: begin
                    step <= step + 5'd1;
                    if (step == 5'd0) begin
                        // rounded: half the divisor added to the dividend
                        remainder <= (rescale ? {1'b0, product} : {3'b000, dtc_period, 18'd0})
                                     + 37'(nf_word >> 1);
                        divisor   <= {1'b0, nf_word, 15'd0};
                        quotient  <= '0;
                    end else if (step <= 5'd16) begin
                        if (remainder >= divisor) begin
                            remainder <= remainder - divisor;
                            quotient  <= {quotient[14:0], 1'b1};
                        end else begin
                            quotient  <= {quotient[14:0], 1'b0};
                        end
                        divisor <= divisor >> 1;
                    end else begin
                        if (!gain_manual)
                            gain_preset <= quotient[15] ? 15'h7fff : quotient[14:0];
                        load_state     <= HANDSHAKE;
                        config_request <= !config_request;
                    end
                end

                CHOOSE: begin
                    if (short_gain > SHORT_RANGE_LIMIT) begin
                        gain_preset  <= dtc_gain[14:0];
                        range_preset <= 1'b1;
                    end else begin
                        gain_preset  <= short_gain[14:0];
                        range_preset <= 1'b0;
                    end
                    load_state     <= HANDSHAKE;
                    config_request <= !config_request;
                end

                HANDSHAKE: begin
                    if (config_ack == config_request) begin
                        load_state <= READY;
                        if (measured) preset_ready <= 1'b1;
                        else          config_ready <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
