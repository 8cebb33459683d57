`timescale 1ps / 1ps

// Register block in the ref_clk domain, with the configuration the loop runs on.
// Writes land in the register file at once, but the fields that set N.f, the band, the mode and the
// LMS are copied into the active configuration only on config_load, which the sequencer gives from
// idle and at every restart. The DTC gain preset is then computed as the reference period over the
// typical LSB, divided by N.f, and the active words are handed to the fb_clk domain by a toggle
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
    input  logic [2:0]  state,
    input  logic [4:0]  band,
    input  logic [14:0] gain_average,
    input  logic [14:0] gain,

    // live controls
    output logic        run,
    output logic        restart,
    output logic        restart_hold,
    output logic        lms_hold,
    output logic [1:0]  cp_trim,

    // active configuration
    input  logic        config_load,
    output logic        config_ready,
    output logic        config_request,
    input  logic        config_ack,
    output logic [4:0]  nf_int,
    output logic [15:0] nf_frac,
    output logic        frac_en,
    output logic        band_manual,
    output logic        track,
    output logic        direct_request,
    output logic [4:0]  band_fixed,
    output logic [14:0] gain_preset,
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
    //                  15 restart (write 1)
    //   1 NF_INT       4:0 integer part of N.f (12)
    //   2 NF_FRAC      15:0 fraction of N.f in 1/65536 (52429)
    //   3 BAND         4:0 band used when band_manual is set (16)
    //   4 DTC_PERIOD   15:0 reference period over the typical short-range LSB, 4 fraction bits (38906)
    //   5 GAIN_PRESET  14:0 gain preset used when gain_manual is set, 6 fraction bits (12158)
    //   6 LMS          2:0 fine step, 5:3 coarse step, as log2 of the gain word's LSBs (2, 7),
    //                  8:6 sampler latency in fb_clk cycles (1)
    //   7 RANGE_RATIO  7:0 short over long LSB, 8 fraction bits (122)
    //   8 ACQUIRE      11:0 reference cycles of coarse LMS with the gear on (256),
    //                  15:12 time-out from the end of the search to lock, in 1024 cycles, 0 off (4)
    //   9 STATUS       0 lock, 1 cal_fail, 2 lock_lost (sticky, write 1 to clear), 3 dtc_range,
    //                  4 lms_fine, 7:5 state, 12:8 band, 13 acquire_timeout (sticky, write 1
    //                  to clear); read only otherwise
    //   a GAIN         14:0 averaged gain, read only
    //   b GAIN_NOW     14:0 gain, read only
    localparam logic [3:0] CTRL        = 4'h0;
    localparam logic [3:0] NF_INT      = 4'h1;
    localparam logic [3:0] NF_FRAC     = 4'h2;
    localparam logic [3:0] BAND        = 4'h3;
    localparam logic [3:0] DTC_PERIOD  = 4'h4;
    localparam logic [3:0] GAIN_PRESET = 4'h5;
    localparam logic [3:0] LMS         = 4'h6;
    localparam logic [3:0] RANGE_RATIO = 4'h7;
    localparam logic [3:0] ACQUIRE     = 4'h8;
    localparam logic [3:0] STATUS      = 4'h9;
    localparam logic [3:0] GAIN        = 4'ha;
    localparam logic [3:0] GAIN_NOW    = 4'hb;

    // reset values: N.f = 12.8 fractional, gain preset for 1.645 ps at 3.2 GHz
    localparam logic [4:0]  NF_INT_RESET      = 5'd12;
    localparam logic [15:0] NF_FRAC_RESET     = 16'd52429;
    localparam logic [4:0]  BAND_RESET        = 5'd16;
    localparam logic [15:0] DTC_PERIOD_RESET  = 16'd38906;
    localparam logic [14:0] GAIN_RESET        = 15'd12158;
    localparam logic [8:0]  LMS_RESET         = {3'd1, 3'd7, 3'd2};
    localparam logic [7:0]  RANGE_RATIO_RESET = 8'd122;
    localparam logic [15:0] ACQUIRE_RESET     = {4'd4, 12'd256};

    // register file
    logic        int_mode_reg;
    logic        band_manual_reg;
    logic        gain_manual_reg;
    logic        track_reg;
    logic [4:0]  nf_int_reg;
    logic [15:0] nf_frac_reg;
    logic [4:0]  band_reg;
    logic [15:0] dtc_period_reg;
    logic [14:0] gain_preset_reg;
    logic [8:0]  lms_reg;
    logic [7:0]  range_ratio_reg;
    logic [15:0] acquire_reg;
    logic        lock_lost;
    logic        acquire_timeout;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run             <= 1'b1;
            int_mode_reg    <= 1'b0;
            band_manual_reg <= 1'b0;
            restart_hold    <= 1'b0;
            lms_hold        <= 1'b0;
            gain_manual_reg <= 1'b0;
            track_reg       <= 1'b0;
            cp_trim         <= 2'b01;
            restart         <= 1'b0;
            nf_int_reg      <= NF_INT_RESET;
            nf_frac_reg     <= NF_FRAC_RESET;
            band_reg        <= BAND_RESET;
            dtc_period_reg  <= DTC_PERIOD_RESET;
            gain_preset_reg <= GAIN_RESET;
            lms_reg         <= LMS_RESET;
            range_ratio_reg <= RANGE_RATIO_RESET;
            acquire_reg     <= ACQUIRE_RESET;
            lock_lost       <= 1'b0;
            acquire_timeout <= 1'b0;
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
                    end
                    NF_INT:      nf_int_reg      <= reg_wdata[4:0];
                    NF_FRAC:     nf_frac_reg     <= reg_wdata;
                    BAND:        band_reg        <= reg_wdata[4:0];
                    DTC_PERIOD:  dtc_period_reg  <= reg_wdata;
                    GAIN_PRESET: gain_preset_reg <= reg_wdata[14:0];
                    LMS:         lms_reg         <= reg_wdata[8:0];
                    RANGE_RATIO: range_ratio_reg <= reg_wdata[7:0];
                    ACQUIRE:     acquire_reg     <= reg_wdata;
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
    always_comb begin
        case (reg_addr)
            CTRL:        reg_rdata = {7'd0, track_reg, cp_trim, gain_manual_reg, lms_hold,
                                      restart_hold, band_manual_reg, int_mode_reg, run};
            NF_INT:      reg_rdata = {11'd0, nf_int_reg};
            NF_FRAC:     reg_rdata = nf_frac_reg;
            BAND:        reg_rdata = {11'd0, band_reg};
            DTC_PERIOD:  reg_rdata = dtc_period_reg;
            GAIN_PRESET: reg_rdata = {1'b0, gain_preset_reg};
            LMS:         reg_rdata = {7'd0, lms_reg};
            RANGE_RATIO: reg_rdata = {8'd0, range_ratio_reg};
            ACQUIRE:     reg_rdata = acquire_reg;
            STATUS:      reg_rdata = {2'd0, acquire_timeout, band, state, lms_fine, dtc_range, lock_lost,
                                      cal_fail, lock};
            GAIN:        reg_rdata = {1'b0, gain_average};
            GAIN_NOW:    reg_rdata = {1'b0, gain};
            default:     reg_rdata = '0;
        endcase
    end

    // active configuration and the gain preset, gain = period * 2^18 / N.f word
    typedef enum logic [1:0] {READY, DIVIDE, HANDSHAKE} load_state_t;
    load_state_t load_state;

    logic        gain_manual;
    logic [15:0] dtc_period;
    logic [20:0] nf_word;
    logic [35:0] remainder;
    logic [35:0] divisor;
    logic [15:0] quotient;
    logic [4:0]  divide_step;
    assign nf_word = {(nf_int < 5'd8) ? 5'd8 : nf_int, nf_frac};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            load_state     <= READY;
            config_ready   <= 1'b0;
            config_request <= 1'b0;
            nf_int         <= NF_INT_RESET;
            nf_frac        <= NF_FRAC_RESET;
            frac_en        <= 1'b1;
            band_manual    <= 1'b0;
            track          <= 1'b0;
            band_fixed     <= BAND_RESET;
            gain_manual    <= 1'b0;
            dtc_period     <= DTC_PERIOD_RESET;
            gain_preset    <= GAIN_RESET;
            fine_shift     <= LMS_RESET[2:0];
            coarse_shift   <= LMS_RESET[5:3];
            latency        <= LMS_RESET[8:6];
            range_ratio    <= RANGE_RATIO_RESET;
            acquire_cycles <= ACQUIRE_RESET[11:0];
            timeout        <= ACQUIRE_RESET[15:12];
            remainder      <= '0;
            divisor        <= '0;
            quotient       <= '0;
            divide_step    <= '0;
        end else if (config_load) begin
            load_state     <= DIVIDE;
            config_ready   <= 1'b0;
            nf_int         <= nf_int_reg;
            nf_frac        <= nf_frac_reg;
            frac_en        <= !int_mode_reg;
            band_manual    <= band_manual_reg;
            track          <= track_reg;
            band_fixed     <= band_reg;
            gain_manual    <= gain_manual_reg;
            dtc_period     <= dtc_period_reg;
            gain_preset    <= gain_preset_reg;
            fine_shift     <= lms_reg[2:0];
            coarse_shift   <= lms_reg[5:3];
            latency        <= lms_reg[8:6];
            range_ratio    <= range_ratio_reg;
            acquire_cycles <= acquire_reg[11:0];
            timeout        <= acquire_reg[15:12];
            divide_step    <= '0;
        end else begin
            case (load_state)
                DIVIDE: begin
                    divide_step <= divide_step + 5'd1;
                    if (divide_step == 5'd0) begin
                        // rounded: half the divisor added to the dividend
                        remainder <= {2'b00, dtc_period, 18'd0} + 36'(nf_word >> 1);
                        divisor   <= {nf_word, 15'd0};
                        quotient  <= '0;
                    end else if (divide_step <= 5'd16) begin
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

                HANDSHAKE: begin
                    if (config_ack == config_request) begin
                        load_state   <= READY;
                        config_ready <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
