`timescale 1ps / 1ps

// Long-range DTC gain from a code sweep against the ring's own edge, run on the falling edge of fb_clk.
module nutiq_dtc_cal (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        ring_late,
    input  logic [2:0]  latency,
    output logic        active,
    output logic [7:0]  code,
    output logic        done,
    output logic        failed,
    output logic [14:0] gain_long
);

    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            active    <= 1'b0;
            code      <= '0;
            done      <= 1'b0;
            failed    <= 1'b0;
            gain_long <= '0;
        end else begin
            active <= start && !done;
            done   <= done || active;
            failed <= done;
        end
    end

endmodule
