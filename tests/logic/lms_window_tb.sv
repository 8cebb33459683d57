`timescale 1ps / 1ps

// nutiq_lms step schedule on a synthetic decision stream: every window's updates alternate in
// direction after a lead of LEAD updates in the window's own direction, so only the net update of a
// whole window carries the direction
module lms_window_tb;

    parameter int NF_FRAC = 1024;
    parameter int LEAD    = 4;                 // 0 gives windows whose updates cancel
    parameter int WINDOWS = 24;

    // net direction of window w in bit w (1 down, 0 up): reversals at windows 5, 8, 10 and 11
    localparam logic [23:0] DIRECTION = 24'b1111111111111_0_11_000_11111;

    logic        fb_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic        run = 1'b0;
    logic        coarse = 1'b1;
    logic        bb_late = 1'b0;
    logic [15:0] residue = '0;
    logic [15:0] acc = '0;
    logic [14:0] gain;
    logic [14:0] gain_average;
    logic        dtc_range;
    logic        cal_fail;
    logic        fine;
    logic        converged;

    nutiq_lms lms (
        .fb_clk      (fb_clk),
        .rst_n       (rst_n),
        .load        (load),
        .gain_preset (15'd12000),
        .range_preset(1'b0),
        .nf_frac     (16'(NF_FRAC)),
        .frac_en     (1'b1),
        .coarse_shift(3'd6),
        .fine_shift  (3'd2),
        .latency     (3'd1),
        .range_ratio (8'd122),
        .run         (run),
        .coarse      (coarse),
        .hold        (1'b0),
        .bb_late     (bb_late),
        .residue     (residue),
        .gain        (gain),
        .gain_average(gain_average),
        .dtc_range   (dtc_range),
        .cal_fail    (cal_fail),
        .fine        (fine),
        .converged   (converged)
    );

    always @(negedge fb_clk) begin
        residue <= acc;
        acc     <= acc + 16'(NF_FRAC);
    end

    // windows as the stream sees them: the 8 edges after a wrap, split where the residue passes
    // one half
    int  frac_step;
    int  window = -1;
    int  position = 0;
    bit  last_msb = 1'b0;
    bit  down;
    bit  in_band;
    bit  negative;

    initial begin
        negative  = NF_FRAC >= 32768;
        frac_step = negative ? 65536 - NF_FRAC : NF_FRAC;
    end

    // sampler decision for the edge just launched, read by the LMS at the next falling edge
    always @(posedge fb_clk) begin
        if (residue[15] != last_msb && residue[15] != negative) begin
            window++;
            position = 0;
        end
        last_msb = residue[15];
        in_band  = negative ? residue >= 65536 - 8 * frac_step : residue < 8 * frac_step;
        if (window < 0) begin
            down = DIRECTION[0];
        end else if (window < WINDOWS && in_band) begin
            down = (position < LEAD) ? DIRECTION[window] : (position - LEAD) % 2 == 0;
            position++;
        end else begin
            down = 1'b0;
        end
        bb_late <= down ? residue[15] : !residue[15];
    end

    always #2000 fb_clk = !fb_clk;

    // expected shift after each window from the reversals of the net direction
    int errors = 0;
    int expected_shift = 6;
    int checked = 0;
    int last_checked = -1;
    int halvings = 0;
    bit have_direction = 1'b0;
    bit last_direction;

    // checked at the third update of the next window, long after the boundary that closes a window
    always @(negedge fb_clk) begin
        #1;
        if (run && !coarse && window >= 1 && window <= WINDOWS && window - 1 != last_checked && position == 3) begin
            last_checked = window - 1;
            if (LEAD == 0) begin
                if (expected_shift > 2) begin
                    expected_shift--;
                    halvings++;
                end
            end else if (have_direction && DIRECTION[window - 1] != last_direction && expected_shift > 2) begin
                expected_shift--;
                halvings++;
            end
            have_direction = 1'b1;
            last_direction = DIRECTION[window - 1];
            checked++;
            if (lms.step_shift != expected_shift) begin
                $display("FAIL window %0d: step shift %0d, expected %0d", window - 1, lms.step_shift,
                         expected_shift);
                errors++;
            end
        end
    end

    initial begin
        repeat (3) @(posedge fb_clk);
        @(posedge fb_clk) rst_n = 1'b1;
        @(posedge fb_clk) load = 1'b1;
        @(posedge fb_clk) load = 1'b0;
        run = 1'b1;
        // coarse ends before the first window, whose net then sets the first direction
        wait (window == 0);
        coarse = 1'b0;
        wait (window == WINDOWS + 1);
        repeat (4) @(posedge fb_clk);
        $display("windows checked %0d, halvings %0d, step shift %0d, fine %0d", checked, halvings,
                 lms.step_shift, fine);
        if (checked < WINDOWS - 1) begin
            $display("FAIL only %0d windows checked", checked);
            errors++;
        end
        if (fine != (expected_shift <= 2)) begin
            $display("FAIL fine %0d with an expected shift of %0d", fine, expected_shift);
            errors++;
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
