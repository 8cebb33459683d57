`timescale 1ps / 1ps

// Lock-point trim, run on the falling edge of fb_clk.
// Sampler decisions are summed over a short window, and the word steps down when late wins, which
// moves the PFD and pump's balance earlier. The search starts with a step of 2^FIRST_SHIFT codes,
// halves it on the first reversal or balanced window and at every window after it, and declares
// convergence after two reversals or balanced windows at the 1-code step. It then tracks with long
// windows and a dead band. Each step is followed by a pause that lets the loop follow the new lock
// point before the next window starts.
module nutiq_trim #(
    // A 16-code first step spans the corners' gaps (up to 10 codes at ss) in one or two windows
    // without running far along the loop's settling after the gear turns off.
    parameter logic [2:0] FIRST_SHIFT = 3'd4
) (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        coarse,
    input  logic        hold,
    input  logic        bb_late,
    input  logic [15:0] residue,
    input  logic [2:0]  latency,
    input  logic        frac_en,
    input  logic [15:0] nf_frac,
    output logic [7:0]  trim,
    output logic        converged,
    output logic        at_rail
);

    localparam int         SEARCH_WINDOW  = 8;
    localparam logic signed [7:0] SEARCH_MARGIN  = 8'sd3;
    localparam int                TRACK_WINDOW   = 64;
    localparam logic signed [7:0] TRACK_DEADBAND = 8'sd16;
    localparam int         HISTORY        = 8;

    // bb_late settles 150 ps after the rising edge, too late for a path through the window sum
    // to the falling-edge flops, so it is registered on the falling edge before any use.
    logic late;
    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) late <= 1'b0;
        else        late <= bb_late;
    end

    // qualifying decisions
    logic middle_band;
    logic all_qualify;
    assign middle_band = (residue[15] ^ residue[14]) && residue[13] == residue[14];
    assign all_qualify = !frac_en || nf_frac == 16'd0;

    // The registered decision is one cycle older than bb_late, so it pairs with the residue held
    // `latency` cycles back (latency 0 is taken as 1).
    logic [HISTORY-1:0] band_history;
    logic [2:0]         delay;
    logic               qualifies;
    assign delay     = (latency == 3'd0) ? 3'd1 : latency;
    assign qualifies = all_qualify || band_history[delay - 3'd1];

    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n)
            band_history <= '0;
        else
            band_history <= {band_history[HISTORY-2:0], middle_band};
    end

    // window sum
    logic [2:0]  step_shift;
    logic        bracketed;
    logic        last_down;
    logic        stepped;
    logic [1:0]  fine_reversals;
    logic [4:0]  pause;
    logic [6:0]  count;
    logic signed [7:0] sum;
    logic [6:0]  count_next;
    logic signed [7:0] sum_next;
    logic        window_end;
    logic        move;
    logic        move_down;
    logic        reversal;
    logic [2:0]  shift_next;

    assign count_next = count + 7'd1;
    assign sum_next   = late ? sum + 8'sd1 : sum - 8'sd1;
    assign window_end = converged ? count_next == 7'(TRACK_WINDOW)
                                  : count_next == 7'(SEARCH_WINDOW)
                                    || sum_next == SEARCH_MARGIN
                                    || sum_next == -SEARCH_MARGIN;
    assign move       = converged ? sum_next > TRACK_DEADBAND || sum_next < -TRACK_DEADBAND
                                  : sum_next != 8'sd0;
    assign move_down  = sum_next > 8'sd0;
    assign reversal   = stepped && move_down != last_down;
    assign shift_next = ((reversal || bracketed) && step_shift != 3'd0) ? step_shift - 3'd1 : step_shift;

    // The pause covers the sampler's latency and most of the loop's settling after a large step;
    // small steps use a shorter pause because the lag they leave is within the decisions' spread.
    logic [4:0] pause_next;
    always_comb begin
        if (shift_next >= 3'd4)
            pause_next = 5'd4 + 5'(delay);
        else if (shift_next >= 3'd2)
            pause_next = 5'd2 + 5'(delay);
        else
            pause_next = 5'(delay);
    end

    // word with saturation
    logic [8:0] step;
    logic [9:0] word_up;
    logic [8:0] word_down;
    logic [7:0] trim_next;
    assign step      = 9'd1 << (converged ? 3'd0 : shift_next);
    assign word_up   = {2'b00, trim} + {1'b0, step};
    assign word_down = {1'b0, trim} - step;
    assign trim_next = move_down ? (word_down[8] ? 8'd0 : word_down[7:0])
                                 : (word_up > 10'd255 ? 8'd255 : word_up[7:0]);

    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim           <= 8'd128;
            converged      <= 1'b0;
            step_shift     <= FIRST_SHIFT;
            bracketed      <= 1'b0;
            last_down      <= 1'b0;
            stepped        <= 1'b0;
            fine_reversals <= '0;
            pause          <= '0;
            count          <= '0;
            sum            <= '0;
        end else begin
            // Nothing summed before run rises or while coarse is high reaches a window.
            if (!run || coarse || hold) begin
                pause <= '0;
                count <= '0;
                sum   <= '0;
            end else if (pause != 5'd0) begin
                pause <= pause - 5'd1;
            end else if (qualifies) begin
                if (window_end) begin
                    count <= '0;
                    sum   <= '0;
                    // A balanced window in the search counts as a reversal, since the word
                    // then sits at the balance and a noiseless loop would never reverse.
                    if (!move && !converged) begin
                        bracketed <= 1'b1;
                        if (step_shift != 3'd0)
                            step_shift <= step_shift - 3'd1;
                        else begin
                            fine_reversals <= fine_reversals + 2'd1;
                            if (fine_reversals == 2'd1)
                                converged <= 1'b1;
                        end
                    end
                    if (move) begin
                        trim      <= trim_next;
                        last_down <= move_down;
                        stepped   <= 1'b1;
                        pause     <= pause_next;
                        if (!converged) begin
                            step_shift <= shift_next;
                            bracketed  <= bracketed || reversal;
                            if (reversal && step_shift == 3'd0) begin
                                fine_reversals <= fine_reversals + 2'd1;
                                if (fine_reversals == 2'd1)
                                    converged <= 1'b1;
                            end
                        end
                    end
                end else begin
                    count <= count_next;
                    sum   <= sum_next;
                end
            end

            // coarse holds the schedule at its start
            if (!run || coarse) begin
                converged      <= 1'b0;
                step_shift     <= FIRST_SHIFT;
                bracketed      <= 1'b0;
                stepped        <= 1'b0;
                fine_reversals <= '0;
            end
        end
    end

    assign at_rail = trim == 8'd0 || trim == 8'd255;

endmodule
