`timescale 1ps / 1ps

// Lock-point trim, run on the falling edge of fb_clk.
module nutiq_trim (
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

    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= 8'd128;
            converged <= 1'b0;
        end else if (run && !hold) begin
            trim      <= trim;
            converged <= !coarse && converged;
        end
    end

    assign at_rail = trim == 8'd0 || trim == 8'd255;

endmodule
