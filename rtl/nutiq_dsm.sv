`timescale 1ps / 1ps

// First-order delta-sigma modulator for the divider, with the DTC code map.
// On every falling fb_clk edge the 16-bit fraction is added to the accumulator, and the carry
// sets the next divider modulus. The divider registers a modulus at its own output edge, so a
// carry written after edge k shapes the interval from edge k+1 to k+2, and edge k+1 is early
// by the residue held before this update. That residue, scaled by the gain word, is the code
// registered here for edge k+1, together with the residue itself for the LMS.
module nutiq_dsm #(
    // accumulator after reset; a testbench that starts the loop in lock sets it to nf_frac
    parameter logic [15:0] ACC_RESET = '0
) (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic [4:0]  nf_int,
    input  logic [15:0] nf_frac,
    input  logic [14:0] gain,
    input  logic        frac_en,
    output logic [4:0]  div_ratio,
    output logic [7:0]  dtc_code,
    output logic        acc_msb,
    output logic [15:0] residue,
    output logic        code_clipped
);

    logic [15:0] acc;
    logic        carry;

    // accumulator step
    logic [16:0] sum;
    assign sum = {1'b0, acc} + {1'b0, nf_frac};

    // code map, gain has 6 fraction bits and the residue 16
    logic [30:0] product;
    logic [9:0]  code_full;
    assign product   = gain * acc;
    assign code_full = 10'((32'(product) + 32'd2097152) >> 22);

    // The falling edge is used because the DTC's capacitors may only switch while its ramp
    // node is held low. Switched while the node is high, they take charge from it and the
    // output glitches.
    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            acc          <= ACC_RESET;
            carry        <= 1'b0;
            dtc_code     <= '0;
            code_clipped <= 1'b0;
            acc_msb      <= 1'b0;
            residue      <= '0;
        end else if (!frac_en) begin
            acc          <= '0;
            carry        <= 1'b0;
            dtc_code     <= '0;
            code_clipped <= 1'b0;
            acc_msb      <= 1'b0;
            residue      <= '0;
        end else begin
            acc          <= sum[15:0];
            carry        <= sum[16];
            dtc_code     <= (code_full > 10'd255) ? 8'd255 : code_full[7:0];
            code_clipped <= (code_full > 10'd255);
            acc_msb      <= acc[15];
            residue      <= acc;
        end
    end

    // The modulus is the static integer word plus the registered carry, so it is nf_int from
    // reset without a flop that resets to a variable. It saturates at 31, the divider's top.
    logic [5:0] ratio_sum;
    assign ratio_sum = {1'b0, nf_int} + 6'(carry);
    assign div_ratio = ratio_sum[5] ? 5'd31 : ratio_sum[4:0];

endmodule
