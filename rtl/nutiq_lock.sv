`timescale 1ps / 1ps

// Lock and loss-of-lock detection in the ref_clk domain.
// lock is asserted after 64 reference cycles in a row with in_window high, once ready is high as
// well (the run may be counted before ready rises). Once locked, 16 cycles
// in a row out of the window, or a window of 64 reference cycles whose fb_clk count is not 63, 64
// or 65, clears lock and pulses lost. The count may read one high or low without a slip, because
// fb_clk edges sit next to the reference edges that open and close the window.
module nutiq_lock #(
    parameter int LOCK_CYCLES = 64,
    parameter int LOSS_CYCLES = 16,
    parameter int SLIP_WINDOW = 64
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       ready,
    input  logic       in_window,
    input  logic [9:0] fb_count,
    output logic       lock,
    output logic       lost,
    output logic       window_sample
);

    // in_window is valid around the falling edge of ref_clk
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) window_sample <= 1'b0;
        else        window_sample <= in_window;
    end

    logic [6:0] in_run;
    logic [4:0] out_run;
    logic [6:0] slip_cycles;
    logic [9:0] slip_base;
    logic [9:0] slip_count;
    logic       slipped;
    logic       window_lost;
    assign slip_count  = fb_count - slip_base;
    assign slipped     = slip_cycles == 7'(SLIP_WINDOW - 1)
                         && (slip_count < 10'(SLIP_WINDOW - 1) || slip_count > 10'(SLIP_WINDOW + 1));
    assign window_lost = !window_sample && out_run == 5'(LOSS_CYCLES - 1);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            in_run      <= '0;
            out_run     <= '0;
            slip_cycles <= '0;
            slip_base   <= '0;
            lock        <= 1'b0;
            lost        <= 1'b0;
        end else if (!enable) begin
            in_run      <= '0;
            out_run     <= '0;
            slip_cycles <= '0;
            lock        <= 1'b0;
            lost        <= 1'b0;
        end else begin
            lost <= 1'b0;

            // runs in and out of the window
            if (window_sample) begin
                if (in_run != 7'(LOCK_CYCLES)) in_run <= in_run + 7'd1;
                out_run <= '0;
            end else begin
                if (out_run != 5'(LOSS_CYCLES)) out_run <= out_run + 5'd1;
                in_run <= '0;
            end

            if (!lock) begin
                if (window_sample && in_run >= 7'(LOCK_CYCLES - 1) && ready) begin
                    lock        <= 1'b1;
                    slip_cycles <= '0;
                    slip_base   <= fb_count;
                end
            end else if (window_lost || slipped) begin
                lock   <= 1'b0;
                lost   <= 1'b1;
                in_run <= '0;
            end else if (slip_cycles == 7'(SLIP_WINDOW - 1)) begin
                slip_cycles <= '0;
                slip_base   <= fb_count;
            end else begin
                slip_cycles <= slip_cycles + 7'd1;
            end
        end
    end

endmodule
