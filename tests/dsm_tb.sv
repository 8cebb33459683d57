`timescale 1ps / 1ps

// Self-checking test bench for nutiq_dsm against a cycle model of the same arithmetic
module dsm_tb;

    parameter int NF_INT  = 12;
    parameter int NF_FRAC = 52429;
    parameter int GAIN    = 11765;
    parameter int FRAC_EN = 1;
    parameter int EDGES   = 200;
    parameter int ACC_RESET = 0;

    logic       fb_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] div_ratio;
    logic [7:0] dtc_code;
    logic       acc_msb;
    logic       code_clipped;

    nutiq_dsm #(.ACC_RESET(16'(ACC_RESET))) dut (
        .fb_clk      (fb_clk),
        .rst_n       (rst_n),
        .nf_int      (5'(NF_INT)),
        .nf_frac     (16'(NF_FRAC)),
        .gain        (15'(GAIN)),
        .frac_en     (FRAC_EN != 0),
        .div_ratio   (div_ratio),
        .dtc_code    (dtc_code),
        .acc_msb     (acc_msb),
        .code_clipped(code_clipped)
    );

    int errors = 0;

    task automatic check(string what, int got, int expected, int edge_index);
        if (got !== expected) begin
            $display("FAIL edge %0d %s = %0d, expected %0d", edge_index, what, got, expected);
            errors++;
        end
    endtask

    // cycle model
    longint acc_model = ACC_RESET;
    longint sum, code_full;
    int carry_model, ratio_model, code_model, clipped_model, msb_model;

    initial begin
        // reset values, with a clock running into the asserted reset
        #100;
        repeat (3) begin
            fb_clk = 1'b1; #2000; fb_clk = 1'b0; #2000;
        end
        check("div_ratio in reset", div_ratio, NF_INT > 31 ? 31 : NF_INT, -1);
        check("dtc_code in reset", dtc_code, 0, -1);
        check("code_clipped in reset", code_clipped, 0, -1);
        check("acc_msb in reset", acc_msb, 0, -1);

        rst_n = 1'b1;
        #1000;
        check("div_ratio after release", div_ratio, NF_INT, -1);

        for (int k = 0; k < EDGES; k++) begin
            fb_clk = 1'b1;
            #2000;
            fb_clk = 1'b0;
            #1;
            sum = acc_model + NF_FRAC;
            if (FRAC_EN != 0) begin
                carry_model = (sum >> 16) & 1;
                code_full = (GAIN * acc_model + (1 << 21)) >> 22;
                clipped_model = code_full > 255;
                code_model = clipped_model ? 255 : int'(code_full);
                msb_model = (acc_model >> 15) & 1;
                acc_model = sum & 16'hffff;
            end else begin
                carry_model = 0;
                acc_model = 0;
                code_model = 0;
                clipped_model = 0;
                msb_model = 0;
            end
            ratio_model = NF_INT + carry_model > 31 ? 31 : NF_INT + carry_model;
            check("div_ratio", div_ratio, ratio_model, k);
            check("dtc_code", dtc_code, code_model, k);
            check("code_clipped", code_clipped, clipped_model, k);
            check("acc_msb", acc_msb, msb_model, k);
            $display("edge %0d ratio %0d code %0d msb %0d clipped %0d", k, div_ratio, dtc_code,
                     acc_msb, code_clipped);
            #1999;
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
