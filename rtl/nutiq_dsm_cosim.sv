`timescale 1ps / 1ps

// nutiq_dsm with one input and one output vector for d_cosim
module nutiq_dsm_cosim #(
    parameter int NF_INT  = 12,
    parameter int NF_FRAC = 0,
    parameter int GAIN    = 0,
    parameter int FRAC_EN = 1,
    parameter int ACC_RESET = 0,
    parameter int NF_FRAC_STEP = NF_FRAC
) (
    input  wire [2:0]  in,
    output wire [14:0] out
);

    // The static words are parameters set when the .vvp is built, because the Icarus shim
    // carries each port in a 32-bit word and 39 input bits do not fit one vector.
    logic [4:0] div_ratio;
    logic [7:0] dtc_code;
    logic       acc_msb;
    logic       code_clipped;

    // in[2] moves the fraction to NF_FRAC_STEP for a frequency step
    logic [15:0] nf_frac;
    assign nf_frac = in[2] ? 16'(NF_FRAC_STEP) : 16'(NF_FRAC);

    nutiq_dsm #(.ACC_RESET(16'(ACC_RESET))) dsm (
        .fb_clk      (in[1]),
        .rst_n       (in[0]),
        .nf_int      (5'(NF_INT)),
        .nf_frac     (nf_frac),
        .gain        (15'(GAIN)),
        .frac_en     (FRAC_EN != 0),
        .div_ratio   (div_ratio),
        .dtc_code    (dtc_code),
        .acc_msb     (acc_msb),
        .residue     (),
        .code_clipped(code_clipped)
    );

    assign out = {div_ratio, dtc_code, acc_msb, code_clipped};

endmodule
