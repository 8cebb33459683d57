`timescale 1ps / 1ps

// nutiq_band_search against a counter model of the oscillator and divider
module band_search_tb;

    parameter real TARGET_HZ = 3.2e9;
    // band table: f(band) = BAND0_HZ * STEP ** band, with band STEP_BAND moved to JUMP_HZ
    parameter real BAND0_HZ  = 1.5e9;
    parameter real STEP      = 1.0613;
    parameter int  JUMP_BAND = -1;
    parameter real JUMP_HZ   = 0.0;
    parameter int  EXPECT_BAND = -1;
    parameter int  EXPECT_CYCLES = 312;
    parameter real PHASE = 0.37;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       start = 1'b0;
    logic [9:0] fb_count = '0;
    logic [4:0] band;
    logic       done;

    nutiq_band_search dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .enable  (enable),
        .start   (start),
        .fb_count(fb_count),
        .band    (band),
        .done    (done)
    );

    always #2000 ref_clk = !ref_clk;

    function automatic real band_hz(int b);
        if (b == JUMP_BAND) return JUMP_HZ;
        return BAND0_HZ * STEP ** b;
    endfunction

    // fb_clk edges counted up to each reference edge, seen two cycles late as through the synchroniser
    real  edges = PHASE;
    logic [9:0] delayed [2];
    always @(posedge ref_clk) begin
        edges = edges + band_hz(band) / TARGET_HZ;
        delayed[1] <= delayed[0];
        delayed[0] <= 10'($rtoi(edges));
        fb_count   <= delayed[1];
    end

    int errors = 0;
    int cycles = 0;
    int nearest = 0;

    initial begin
        delayed[0] = '0;
        delayed[1] = '0;
        for (int b = 1; b < 32; b++)
            if ($abs(band_hz(b) - TARGET_HZ) < $abs(band_hz(nearest) - TARGET_HZ)) nearest = b;
        if (EXPECT_BAND >= 0 && nearest != EXPECT_BAND) begin
            $display("FAIL case: nearest band %0d, expected %0d", nearest, EXPECT_BAND);
            errors++;
        end

        repeat (3) @(negedge ref_clk);
        rst_n = 1'b1;
        @(negedge ref_clk);
        if (band !== 5'd16) begin
            $display("FAIL band after reset %0d", band);
            errors++;
        end
        enable = 1'b1;
        start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        cycles = 0;
        while (!done && cycles < 1000) begin
            @(negedge ref_clk);
            cycles++;
        end

        $display("band %0d nearest %0d cycles %0d band_hz %.4e target %.4e", band, nearest, cycles,
                 band_hz(band), TARGET_HZ);
        if (band != nearest) begin
            $display("FAIL band %0d, nearest is %0d", band, nearest);
            errors++;
        end
        if (cycles != EXPECT_CYCLES) begin
            $display("FAIL search took %0d cycles, expected %0d", cycles, EXPECT_CYCLES);
            errors++;
        end

        // band holds after the search
        repeat (20) @(negedge ref_clk);
        if (band != nearest) begin
            $display("FAIL band moved after the search");
            errors++;
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
