`timescale 1ps / 1ps

// nutiq_trim against a synthetic sampler whose loop follows the lock point with a first-order lag
module trim_tb;

    parameter int  OFFSET_CODES = 125;        // balanced word minus the reset word
    parameter real STEP_PS      = 0.088;      // lock-point shift per code
    parameter real SIGMA_PS     = 0.0;        // rms timing noise at the sampler
    parameter real FOLLOW       = 0.2;        // share of the remaining lock-point move made each cycle
    parameter int  LATENCY      = 1;
    parameter int  NF_FRAC      = 0;
    parameter int  FRAC_EN      = 0;
    parameter real GAIN_ERROR   = 0.0;        // DTC gain error, adds a residue-shaped phase error
    parameter real T_VCO_PS     = 312.5;
    parameter int  SEED         = 1;
    parameter int  BUDGET       = 200;        // cycles from run to converged
    parameter int  TRACK_CYCLES = 1500;
    parameter int  TOLERANCE_CODES = 1;       // final word against the balanced one
    parameter real TAIL_PS      = 0.0;        // settling tail at the sampler from the start of run
    parameter real TAIL_CYCLES  = 40.0;       // its time constant
    parameter int  EXPECT_CONVERGED = 1;
    parameter int  EXPECT_RAIL  = 0;

    logic        fb_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        run = 1'b0;
    logic        hold = 1'b0;
    logic        bb_late = 1'b0;
    logic [15:0] residue = '0;
    logic [15:0] acc = '0;
    logic [7:0]  trim;
    logic        converged;
    logic        at_rail;

    nutiq_trim dut (
        .fb_clk   (fb_clk),
        .rst_n    (rst_n),
        .run      (run),
        .coarse   (1'b0),
        .hold     (hold),
        .bb_late  (bb_late),
        .residue  (residue),
        .latency  (3'(LATENCY)),
        .frac_en  (FRAC_EN != 0),
        .nf_frac  (16'(NF_FRAC)),
        .trim     (trim),
        .converged(converged),
        .at_rail  (at_rail)
    );

    // modulator residue, registered on the falling edge before the edge it shapes
    always @(negedge fb_clk) begin
        residue <= (FRAC_EN != 0) ? acc : 16'd0;
        acc     <= (FRAC_EN != 0) ? acc + 16'(NF_FRAC) : 16'd0;
    end

    // sampler
    int  balanced;
    real phase;
    real target;
    real seen;
    int  seed = SEED;
    bit  decisions [$];

    initial begin
        balanced = 128 + OFFSET_CODES;
        phase    = (128 - balanced) * STEP_PS;
    end

    int since_run = 0;

    always @(posedge fb_clk) begin
        target = (int'(trim) - balanced) * STEP_PS;
        phase  = phase + (target - phase) * FOLLOW;
        seen   = phase + GAIN_ERROR * (residue / 65536.0 - 0.5) * T_VCO_PS
                 + SIGMA_PS * $dist_normal(seed, 0, 1000) / 1000.0
                 + (run ? TAIL_PS * $exp(-since_run / TAIL_CYCLES) : 0.0);
        if (run) since_run++;
        decisions.push_back(seen > 0.0);
        if (decisions.size() >= LATENCY) bb_late <= decisions[decisions.size() - LATENCY];
    end

    always #2000 fb_clk = !fb_clk;

    int errors = 0;
    int cycle = 0;
    int fine_cycle = -1;
    int converged_cycle = -1;
    int largest_move = 0;
    int moves = 0;
    int last_trim;
    int lowest, highest;
    int  final_error;

    always @(posedge fb_clk) if (run) begin
        cycle++;
        if (fine_cycle < 0 && dut.step_shift == 3'd0) fine_cycle = cycle;
        if (converged_cycle < 0 && converged) converged_cycle = cycle;
    end

    // after convergence the word moves by one code a window at most
    always @(negedge fb_clk) begin
        #1;
        if (run && converged_cycle >= 0 && trim != last_trim) begin
            moves++;
            if ((trim > last_trim ? trim - last_trim : last_trim - trim) > largest_move)
                largest_move = trim > last_trim ? trim - last_trim : last_trim - trim;
            if (converged_cycle >= 0 && !converged) begin
                $display("FAIL converged fell at cycle %0d", cycle);
                errors++;
            end
        end
        last_trim = trim;
    end

    initial begin
        repeat (3) @(posedge fb_clk);
        @(posedge fb_clk) rst_n = 1'b1;
        repeat (4) @(posedge fb_clk);
        if (trim !== 8'd128) begin
            $display("FAIL trim %0d after reset", trim);
            errors++;
        end
        last_trim = trim;
        run = 1'b1;
        repeat (BUDGET) @(posedge fb_clk);
        if (EXPECT_CONVERGED != 0 && !converged) begin
            $display("FAIL not converged within %0d cycles (word %0d, balanced %0d)", BUDGET, trim, balanced);
            errors++;
        end
        if (EXPECT_CONVERGED == 0 && converged) begin
            $display("FAIL converged at cycle %0d", converged_cycle);
            errors++;
        end

        // tracking
        lowest  = 255;
        highest = 0;
        repeat (TRACK_CYCLES) begin
            @(posedge fb_clk);
            if (trim < lowest) lowest = trim;
            if (trim > highest) highest = trim;
        end
        final_error = int'(trim) - balanced;
        $display("fine at %0d, converged at %0d, word %0d (balanced %0d), tracking %0d to %0d, %0d moves, largest %0d",
                 fine_cycle, converged_cycle, trim, balanced, lowest, highest, moves, largest_move);
        if (EXPECT_RAIL != 0) begin
            if (!at_rail || trim != (balanced > 255 ? 255 : 0)) begin
                $display("FAIL word %0d, at_rail %b, rail expected", trim, at_rail);
                errors++;
            end
        end else begin
            if (at_rail) begin
                $display("FAIL at_rail with word %0d", trim);
                errors++;
            end
            if ((final_error < 0 ? -final_error : final_error) > TOLERANCE_CODES) begin
                $display("FAIL word %0d is %0d codes from balance", trim, final_error);
                errors++;
            end
            if (converged_cycle >= 0 && largest_move > 1) begin
                $display("FAIL a step of %0d codes after convergence", largest_move);
                errors++;
            end
        end

        // the word stays put while held and while run is low
        hold = 1'b1;
        last_trim = trim;
        repeat (100) @(posedge fb_clk);
        if (trim != last_trim) begin
            $display("FAIL word moved under hold");
            errors++;
        end
        hold = 1'b0;
        run  = 1'b0;
        repeat (100) @(posedge fb_clk);
        if (trim != last_trim || converged) begin
            $display("FAIL word %0d or converged %b with run low", trim, converged);
            errors++;
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
