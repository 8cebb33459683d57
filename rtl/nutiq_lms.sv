`timescale 1ps / 1ps

// Sign-sign LMS of the DTC gain, run on the falling edge of fb_clk.
// Each sampler decision is paired with sign(acc - 1/2) of the edge it judged, taken from a short
// history of the modulator's residue, and the gain steps down when late and the residue sign agree.
// The step starts coarse and halves down to the fine one, and converged follows once the gain holds
// still at the fine step. The gain starts in the range that load presets, moves to the long range
// when the averaged gain calls for a code above 255, and raises cal_fail when the averaged gain
// leaves what the DTC can serve.
module nutiq_lms #(
    parameter logic [14:0] GAIN_RESET = 15'd12158
) (
    input  logic        fb_clk,
    input  logic        rst_n,

    // configuration, static while the loop runs
    input  logic        load,
    input  logic [14:0] gain_preset,
    input  logic        range_preset = 1'b0,
    input  logic [15:0] nf_frac,
    input  logic        frac_en,
    input  logic [2:0]  coarse_shift,
    input  logic [2:0]  fine_shift,
    input  logic [2:0]  latency,
    input  logic [7:0]  range_ratio,

    // synchronised levels from the sequencer
    input  logic        run,
    input  logic        coarse,
    input  logic        hold,

    input  logic        bb_late,
    input  logic [15:0] residue,

    output logic [14:0] gain,
    output logic [14:0] gain_average,
    output logic        dtc_range,
    output logic        cal_fail,
    output logic        fine,
    output logic        converged
);

    // A gain word above this calls for a code above 255 at the largest residue.
    localparam logic [14:0] CODE_LIMIT = 15'd16352;
    localparam logic [14:0] GAIN_FLOOR = 15'd64;
    localparam logic [14:0] GAIN_MAX   = 15'h7fff;
    localparam logic [15:0] NEAR_INTEGER_STEP = 16'd4096;
    localparam int HISTORY = 8;

    // Near-integer N.f: only the eight edges after each accumulator wrap are used. The loop
    // follows the slow ramp of a gain error and leaves it only in the step at the wrap, and the
    // edges before the wrap carry the tail of the last step, whose sign follows the step's. Paired
    // with the opposite residue sign, they cancelled the edges after the wrap at any gain, and at
    // ff and 16-1/64 the gain held 13 % low with a -17.6 dBc spur.
    logic [15:0] frac_step;
    logic        near_integer;
    logic [15:0] window_width;
    logic        in_window;
    assign frac_step    = nf_frac[15] ? 16'(~nf_frac + 16'd1) : nf_frac;
    assign near_integer = frac_step < NEAR_INTEGER_STEP;
    assign window_width = {frac_step[12:0], 3'b000};
    assign in_window    = !near_integer || (nf_frac[15] ? residue >= 16'(~window_width + 16'd1)
                                                        : residue < window_width);

    // decision pairing
    logic [HISTORY-1:0] sign_history;
    logic [HISTORY-1:0] window_history;
    logic               paired_sign;
    logic               paired_window;
    logic [2:0]         tap;
    assign tap           = (latency == 3'd0) ? 3'd0 : latency - 3'd1;
    assign paired_sign   = (tap == 3'd0) ? residue[15] : sign_history[tap - 3'd1];
    assign paired_window = (tap == 3'd0) ? in_window : window_history[tap - 3'd1];

    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            sign_history   <= '0;
            window_history <= '0;
        end else begin
            sign_history   <= {sign_history[HISTORY-2:0], residue[15]};
            window_history <= {window_history[HISTORY-2:0], in_window};
        end
    end

    // step schedule; a switch to the long range rescales the gain by the ranges' ratio, which
    // leaves it off by the ratio's error, so the schedule starts again from the coarse step
    logic [2:0]  step_shift;
    logic [5:0]  halve_count;
    logic        last_down;
    logic        frozen;
    logic        range_switch;
    logic        long_range;
    logic        update;
    logic        step_down;
    assign frozen       = !frac_en || nf_frac == 16'd0;
    assign range_switch = run && !long_range && gain_average > CODE_LIMIT;
    assign update       = run && !hold && !frozen && !cal_fail && paired_window;
    assign step_down    = bb_late == paired_sign;

    // Near-integer windows: each holds the updates around one accumulator wrap and ends where the
    // paired residue passes one half on its way to the next wrap.
    logic              last_paired_sign;
    logic              window_boundary;
    logic signed [5:0] window_net;
    logic signed [5:0] window_net_next;
    logic              window_sign_valid;
    logic              window_down;
    logic              window_reversal;
    assign window_boundary = near_integer && paired_sign != last_paired_sign && paired_sign != nf_frac[15];
    assign window_net_next = !update ? window_net
                           : step_down ? window_net - 6'sd1 : window_net + 6'sd1;
    assign window_reversal = window_boundary
                             && (window_net_next == 6'sd0
                                 || window_sign_valid && (window_net_next < 6'sd0) != window_down);

    // Away from near-integer N.f the step halves when an update reverses the last one's direction,
    // and after 64 cycles without a reversal. At near-integer N.f the direction flips inside a
    // window whatever the gain error, so only a reversal of a whole window's net update halves it
    // there, and a gain far off keeps its coarse step until it has crossed its target. A window
    // whose updates cancel counts as a reversal, because a gain that dithers within one step of
    // its target gives exactly that.
    logic halve;
    assign halve = near_integer ? window_reversal
                                : (update && step_down != last_down) || halve_count == 6'h3f;

    // convergence: a block of updates at the fine step whose net drift stays within a few steps
    localparam int               BLOCK_UPDATES = 64;
    localparam logic signed [7:0] BLOCK_DRIFT  = 8'sd8;
    logic [6:0]        block_count;
    logic signed [7:0] block_net;
    logic signed [7:0] block_net_next;
    assign block_net_next = step_down ? block_net - 8'sd1 : block_net + 8'sd1;

    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            step_shift        <= 3'd0;
            halve_count       <= '0;
            last_down         <= 1'b0;
            fine              <= 1'b0;
            last_paired_sign  <= 1'b0;
            window_net        <= '0;
            window_sign_valid <= 1'b0;
            window_down       <= 1'b0;
            converged         <= 1'b0;
            block_count       <= '0;
            block_net         <= '0;
        end else begin
            if (update)
                last_down <= step_down;
            last_paired_sign <= paired_sign;

            if (window_boundary) begin
                window_net <= '0;
                if (window_net_next != 6'sd0) begin
                    window_sign_valid <= 1'b1;
                    window_down       <= window_net_next < 6'sd0;
                end
            end else begin
                window_net <= window_net_next;
            end

            if (!run || coarse || range_switch || load) begin
                step_shift  <= coarse_shift;
                halve_count <= '0;
                fine        <= 1'b0;
                converged   <= 1'b0;
                block_count <= '0;
                block_net   <= '0;
                if (!run || range_switch || load) begin
                    window_net        <= '0;
                    window_sign_valid <= 1'b0;
                end
            end else begin
                if (halve) begin
                    halve_count <= '0;
                    if (step_shift > fine_shift)
                        step_shift <= step_shift - 3'd1;
                end else begin
                    halve_count <= halve_count + 6'd1;
                end
                fine <= frozen || step_shift <= fine_shift;

                if (frozen)
                    converged <= 1'b1;
                else if (fine && update && !converged) begin
                    if (block_count == 7'(BLOCK_UPDATES - 1)) begin
                        block_count <= '0;
                        block_net   <= '0;
                        converged   <= block_net_next <= BLOCK_DRIFT && block_net_next >= -BLOCK_DRIFT;
                    end else begin
                        block_count <= block_count + 7'd1;
                        block_net   <= block_net_next;
                    end
                end
            end
        end
    end

    // gain update
    logic [14:0] step;
    logic [15:0] gain_up;
    logic [18:0] average_sum;
    logic [14:0] gain_scaled;
    logic [18:0] average_scaled;
    assign step           = 15'd1 << step_shift;
    assign gain_up        = {1'b0, gain} + {1'b0, step};
    assign gain_average   = average_sum[18:4];
    assign gain_scaled    = 15'((23'(gain) * 23'(range_ratio)) >> 8);
    assign average_scaled = 19'((27'(average_sum) * 27'(range_ratio)) >> 8);

    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            gain        <= GAIN_RESET;
            average_sum <= {GAIN_RESET, 4'b0000};
            long_range  <= 1'b0;
            dtc_range   <= 1'b0;
            cal_fail    <= 1'b0;
        end else if (load) begin
            gain        <= gain_preset;
            average_sum <= {gain_preset, 4'b0000};
            long_range  <= range_preset;
            dtc_range   <= range_preset;
            cal_fail    <= 1'b0;
        end else begin
            // The range bit follows one edge after the rescale, so that the code the modulator
            // registers with it is already computed from the rescaled gain.
            dtc_range <= long_range;

            if (range_switch) begin
                long_range  <= 1'b1;
                gain        <= gain_scaled;
                average_sum <= average_scaled;
            end else begin
                if (update) begin
                    if (step_down)
                        gain <= (gain > step) ? gain - step : '0;
                    else
                        gain <= gain_up[15] ? GAIN_MAX : gain_up[14:0];
                end
                if (run)
                    average_sum <= average_sum + 19'(gain) - 19'(average_sum[18:4]);
            end

            if (run && !frozen && (gain_average < GAIN_FLOOR || (long_range && gain_average > CODE_LIMIT)))
                cal_fail <= 1'b1;
        end
    end

endmodule
