`timescale 1ps / 1ps

// Stand-in for nutiq_ctrl with a known set of unknown outputs, for the reset testbench's own test.
// After the check point: band[2], cal_fail, reg_rdata[5] at address 9, a 1 ps glitch on
// div_ratio[4] and gear up to ref_clk edge 70, so five bits a release. In reset: band[2],
// cal_fail, dtc_code[0] and lock, so four. lock stays unknown up to edge 60, before the check.
module nutiq_ctrl (
    input  logic        ref_clk,
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    input  logic        bb_late,
    input  logic        ring_late,
    input  logic        in_window,
    output logic [4:0]  band,
    output logic [4:0]  div_ratio,
    output logic [7:0]  dtc_code,
    output logic        dtc_range,
    output logic        preset,
    output logic        gear,
    output logic        bias_start,
    output logic [1:0]  cp_trim,
    output logic [7:0]  lock_trim,
    output logic        lock,
    output logic        lms_converged,
    output logic        cal_fail
);

    // never written, so unknown throughout
    logic never_set;

    int edges;
    always @(posedge ref_clk or negedge rst_n)
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;

    logic glitch = 1'b0;
    always @(posedge ref_clk)
        if (rst_n && edges == 100) begin
            glitch = 1'b1;
            #1 glitch = 1'b0;
        end

    assign reg_rdata  = {10'd0, reg_addr == 4'h9 ? 1'bx : 1'b0, 5'd0};
    assign band       = {2'b10, never_set, 2'b00};
    assign div_ratio  = {glitch ? 1'bx : 1'b0, 4'd12};
    assign dtc_code   = {7'd0, rst_n ? 1'b0 : 1'bx};
    assign dtc_range  = 1'b0;
    assign preset     = !rst_n;
    assign gear       = (rst_n && edges < 70) ? 1'bx : 1'b0;
    assign bias_start = !rst_n;
    assign cp_trim    = 2'b01;
    assign lock_trim  = 8'd128;
    assign lms_converged = 1'b0;
    assign lock       = (!rst_n || edges < 60) ? 1'bx : 1'b0;
    assign cal_fail   = 1'bz;

endmodule
