`timescale 1ps / 1ps

// nutiq_lms with nutiq_dsm, closed around a cycle model of the divider, the DTC, the sampler and
// a loop that pulls the mean phase error to zero
module lms_tb;

    parameter int  NF_INT       = 12;
    parameter int  NF_FRAC      = 52429;
    parameter int  FRAC_EN      = 1;
    parameter real GAIN_ERROR   = 0.10;       // preset over the gain the short range needs, minus 1
    parameter int  GAIN_PRESET  = -1;         // word; -1 takes it from GAIN_ERROR
    parameter real LSB_SHORT_PS = 1.645;
    parameter real LSB_LONG_PS  = 3.456;
    parameter int  LATENCY      = 1;          // sampler latency in the model
    parameter int  LATENCY_SET  = 1;          // latency the LMS is told
    parameter int  SIGN         = 1;          // -1 swaps the sampler's sense
    parameter int  COARSE_EDGES = 600;
    parameter int  EDGES        = 3000;
    parameter int  EXPECT_CONVERGED = 1;
    parameter int  EXPECT_CAL_FAIL  = 0;      // -1 for either
    parameter int  EXPECT_RANGE     = 0;      // -1 for either
    parameter int  EXPECT_FROZEN    = 0;
    parameter real TOLERANCE    = 0.015;
    parameter real FINE_TOLERANCE = -1.0;     // gain error allowed when the step reaches fine, -1 for any
    parameter int  RANGE_PRESET = 0;

    localparam real T_REF_PS = 4000.0;

    logic        fb_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        load = 1'b0;
    logic        run = 1'b0;
    logic        coarse = 1'b1;
    logic        bb_late = 1'b0;
    logic [14:0] gain_preset;
    logic [4:0]  div_ratio;
    logic [7:0]  dtc_code;
    logic [15:0] residue;
    logic [14:0] gain;
    logic [14:0] gain_average;
    logic        dtc_range;
    logic        cal_fail;
    logic        fine;
    logic        converged;

    real nf, t_vco, needed_short, needed_long, range_ratio;

    initial begin
        nf           = NF_INT + NF_FRAC / 65536.0;
        t_vco        = T_REF_PS / nf;
        needed_short = t_vco / LSB_SHORT_PS;
        needed_long  = t_vco / LSB_LONG_PS;
        range_ratio  = LSB_SHORT_PS / LSB_LONG_PS;
        gain_preset  = (GAIN_PRESET >= 0) ? 15'(GAIN_PRESET)
                     : 15'($rtoi((RANGE_PRESET != 0 ? needed_long : needed_short) * (1.0 + GAIN_ERROR) * 64.0 + 0.5));
    end

    nutiq_dsm dsm (
        .fb_clk      (fb_clk),
        .rst_n       (rst_n),
        .nf_int      (5'(NF_INT)),
        .nf_frac     (16'(NF_FRAC)),
        .gain        (gain),
        .frac_en     (FRAC_EN != 0),
        .div_ratio   (div_ratio),
        .dtc_code    (dtc_code),
        .acc_msb     (),
        .residue     (residue),
        .code_clipped()
    );

    nutiq_lms lms (
        .fb_clk      (fb_clk),
        .rst_n       (rst_n),
        .load        (load),
        .gain_preset (gain_preset),
        .range_preset(RANGE_PRESET != 0),
        .nf_frac     (16'(NF_FRAC)),
        .frac_en     (FRAC_EN != 0),
        .coarse_shift(3'd6),
        .fine_shift  (3'd2),
        .latency     (3'(LATENCY_SET)),
        .range_ratio (8'($rtoi(range_ratio * 256.0 + 0.5))),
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

    // near-integer window, written out independently of the RTL
    function automatic bit near_window(int r);
        int frac_step = (NF_FRAC < 32768) ? NF_FRAC : 65536 - NF_FRAC;
        if (FRAC_EN == 0 || NF_FRAC == 0 || frac_step >= 4096) return 1'b1;
        return r < 8 * frac_step || r >= 65536 - 8 * frac_step;
    endfunction

    // cycle model, evaluated at every rising edge
    real phase = 0.0;
    real error;
    bit  decisions [$];
    int  residues [$];
    int  edge_index = 0;
    int  errors = 0;
    int  updates = 0;
    int  outside = 0;
    logic [14:0] last_gain;
    int  paired_residue;

    always @(posedge fb_clk) begin
        error = phase + dtc_code * (dtc_range ? LSB_LONG_PS : LSB_SHORT_PS) - residue / 65536.0 * t_vco;
        phase = phase - 0.05 * error;
        decisions.push_back(SIGN > 0 ? error > 0.0 : error < 0.0);
        residues.push_back(residue);
        if (decisions.size() >= LATENCY) bb_late <= decisions[decisions.size() - LATENCY];
        edge_index++;
    end

    // gain moves only where the paired edge lies in a window
    always @(negedge fb_clk) begin
        #1;
        if (rst_n && run && gain != last_gain && !load) begin
            updates++;
            paired_residue = residues[residues.size() - LATENCY_SET];
            if (!near_window(paired_residue)) outside++;
        end
        last_gain = gain;
    end

    always #2000 fb_clk = !fb_clk;

    real final_gain, needed, relative;

    // gain error when the step first reaches fine, and the edge where converged rises
    int  fine_edge = -1;
    int  converged_edge = -1;
    real fine_relative = 0.0;
    always @(posedge fb_clk) if (run && !coarse) begin
        if (fine_edge < 0 && fine) begin
            fine_edge     = edge_index;
            fine_relative = gain_average / 64.0 / (dtc_range ? needed_long : needed_short) - 1.0;
        end
        if (converged_edge < 0 && converged) converged_edge = edge_index;
    end

    initial begin
        repeat (3) @(posedge fb_clk);
        @(posedge fb_clk) rst_n = 1'b1;
        @(posedge fb_clk) load = 1'b1;
        @(posedge fb_clk) load = 1'b0;
        last_gain = gain;
        repeat (20) @(posedge fb_clk);
        if (gain !== gain_preset) begin
            $display("FAIL gain %0d after load, preset %0d", gain, gain_preset);
            errors++;
        end
        run = 1'b1;
        repeat (COARSE_EDGES) @(posedge fb_clk);
        coarse = 1'b0;
        repeat (EDGES - COARSE_EDGES) @(posedge fb_clk);

        final_gain = gain_average / 64.0;
        needed = dtc_range ? needed_long : needed_short;
        relative = final_gain / needed - 1.0;
        $display("gain %.3f needed %.3f relative %.4f range %0d cal_fail %0d fine %0d updates %0d outside %0d",
                 final_gain, needed, relative, dtc_range, cal_fail, fine, updates, outside);

        if (EXPECT_CAL_FAIL >= 0 && cal_fail !== EXPECT_CAL_FAIL[0]) begin
            $display("FAIL cal_fail %0d, expected %0d", cal_fail, EXPECT_CAL_FAIL);
            errors++;
        end
        if (EXPECT_RANGE >= 0 && dtc_range !== EXPECT_RANGE[0]) begin
            $display("FAIL range %0d, expected %0d", dtc_range, EXPECT_RANGE);
            errors++;
        end
        if (!fine) begin
            $display("FAIL step never reached the fine one");
            errors++;
        end
        if (EXPECT_FROZEN != 0 && (gain !== gain_preset || updates != 0)) begin
            $display("FAIL gain moved from %0d to %0d while frozen", gain_preset, gain);
            errors++;
        end
        if (EXPECT_CONVERGED != 0 && (relative > TOLERANCE || relative < -TOLERANCE)) begin
            $display("FAIL gain %.4f away from the needed one", relative);
            errors++;
        end
        if (EXPECT_CONVERGED == 0 && EXPECT_FROZEN == 0 && EXPECT_CAL_FAIL == 0
            && relative < TOLERANCE && relative > -TOLERANCE) begin
            $display("FAIL gain converged where it must not");
            errors++;
        end
        $display("fine at edge %0d with relative %.4f, converged at edge %0d", fine_edge, fine_relative,
                 converged_edge);
        if (FINE_TOLERANCE > 0.0 && (fine_relative > FINE_TOLERANCE || fine_relative < -FINE_TOLERANCE)) begin
            $display("FAIL gain %.4f away when the step reached fine", fine_relative);
            errors++;
        end
        if (EXPECT_CONVERGED != 0 && EXPECT_FROZEN == 0 && converged_edge < 0) begin
            $display("FAIL converged never rose");
            errors++;
        end
        if (outside != 0) begin
            $display("FAIL %0d updates outside the near-integer windows", outside);
            errors++;
        end

        if (errors == 0) $display("PASS");
        else $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
