`timescale 1ps / 1ps

// Band search by successive approximation over band[4:0], starting from band 16.
// Each trial band settles for 4 reference cycles, then fb_clk edges are counted over 32 reference
// cycles for bits 4 to 2 and 64 for bits 1 and 0. A bit is kept when the count is at most the
// window length, because the oscillator is then at or below the target and frequency rises with
// the band code. Last, the neighbour of the result is counted over 64 cycles too, and the band whose
// count lies nearer 64 is kept (the lower one on a tie).
module nutiq_band_search (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       start,
    input  logic [9:0] fb_count,
    output logic [4:0] band,
    output logic       done
);

    localparam int SETTLE_CYCLES = 4;
    localparam logic [4:0] FIRST_BAND = 5'b10000;

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;
    state_t state;

    logic [2:0] bit_index;
    logic       neighbour;
    logic [6:0] cycles;
    logic [6:0] window;
    logic [9:0] base;
    logic [9:0] count;
    logic       keep;
    logic [4:0] first_band;
    logic [9:0] first_error;
    logic [9:0] error;

    assign window = (neighbour || bit_index < 3'd2) ? 7'd64 : 7'd32;
    assign count  = fb_count - base;
    assign keep   = count <= 10'(window);
    assign error  = (count > 10'd64) ? count - 10'd64 : 10'd64 - count;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            band        <= FIRST_BAND;
            bit_index   <= 3'd4;
            neighbour   <= 1'b0;
            cycles      <= '0;
            base        <= '0;
            first_band  <= '0;
            first_error <= '0;
            done        <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
            done  <= 1'b0;
        end else begin
            done <= 1'b0;
            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= SETTLE;
                        band      <= FIRST_BAND;
                        bit_index <= 3'd4;
                        neighbour <= 1'b0;
                        cycles    <= '0;
                    end
                end

                SETTLE: begin
                    if (cycles == 7'(SETTLE_CYCLES - 1)) begin
                        state  <= COUNT;
                        cycles <= '0;
                        base   <= fb_count;
                    end else begin
                        cycles <= cycles + 7'd1;
                    end
                end

                COUNT: begin
                    if (cycles != window - 7'd1) begin
                        cycles <= cycles + 7'd1;
                    end else begin
                        cycles <= '0;
                        state  <= SETTLE;

                        if (neighbour) begin
                            // nearer of the two, lower band on a tie
                            if (error < first_error || (error == first_error && band < first_band))
                                band <= band;
                            else
                                band <= first_band;
                            state <= IDLE;
                                            done  <= 1'b1;
                        end else if (bit_index != 3'd0) begin
                            band[bit_index - 3'd1] <= 1'b1;
                            if (!keep) band[bit_index] <= 1'b0;
                            bit_index <= bit_index - 3'd1;
                        end else if (keep && band == 5'd31) begin
                            state <= IDLE;
                                            done  <= 1'b1;
                        end else begin
                            // count the other candidate: the band above a kept trial, or the
                            // band below a rejected one
                            neighbour   <= 1'b1;
                            first_band  <= band;
                            first_error <= error;
                            band        <= keep ? band + 5'd1 : band - 5'd1;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
