`timescale 1ps / 1ps

// Behavioural stand-in for the analog top: the oscillator runs at its band's preset frequency
// through the divider while preset is on, and the loop is taken as locked once it is off. While
// preset is on, the edges pass through the lock window once every ALIGN_PERIOD cycles.
module plant_stub #(
    parameter real BAND0_HZ = 1.5e9,
    parameter real STEP     = 1.0613,
    parameter int  PULL_IN  = 30,
    parameter int  ALIGN_PERIOD = 23
) (
    input  logic       ref_clk,
    input  logic [4:0] band,
    input  logic [4:0] div_ratio,
    input  logic       preset,
    input  logic       disturb,
    output logic       fb_clk,
    output logic       in_window,
    output logic       bb_late
);

    real half_ps;

    initial begin
        fb_clk = 1'b0;
        forever begin
            if (preset) begin
                half_ps = div_ratio / (BAND0_HZ * STEP ** band) * 1e12 / 2.0;
                fb_clk = 1'b1;
                #(half_ps);
                fb_clk = 1'b0;
                #(half_ps);
            end else begin
                @(posedge ref_clk);
                #10 fb_clk = 1'b1;
                @(negedge ref_clk);
                #10 fb_clk = 1'b0;
            end
        end
    end

    // window opens some cycles after the preset is released
    int closed = 0;
    int slip = 0;
    always @(posedge ref_clk) begin
        closed    <= preset ? 0 : closed + 1;
        slip      <= (slip == ALIGN_PERIOD - 1) ? 0 : slip + 1;
        in_window <= preset ? slip == 0 : closed >= PULL_IN && !disturb;
    end

    // sampler decisions: from the slipping phase under preset, from an LFSR once locked
    logic [15:0] lfsr = 16'hace1;
    always @(posedge fb_clk) begin
        lfsr    <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        bb_late <= #20 preset ? slip < ALIGN_PERIOD / 2 : lfsr[0];
    end

endmodule
