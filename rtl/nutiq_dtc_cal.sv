`timescale 1ps / 1ps

// Long-range DTC gain from a code sweep against the ring's own edge, run on the falling edge of fb_clk.
// The code steps by two each cycle, and each code carries a tag that meets its ring_late decision
// latency cycles later. The sweep stops at the third confirmed transition, one sample at the odd code
// below each transition used refines it, and the distance between the same-direction pair (or twice
// the distance between a rising and a falling transition) is one ring period in long-range codes.
module nutiq_dtc_cal (
    input  logic        fb_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        ring_late,
    input  logic [2:0]  latency,
    output logic        active,
    output logic [7:0]  code,
    output logic        done,
    output logic        failed,
    output logic [14:0] gain_long
);

    localparam int HISTORY = 8;

    typedef enum logic [1:0] {
        TAG_NONE, TAG_SWEEP, TAG_FIRST, TAG_SECOND
    } tag_t;

    typedef enum logic [2:0] {
        IDLE, SWEEP, DRAIN, REFINE, FINISH, DONE
    } state_t;

    state_t state;

    // tags of the codes in flight, newest first
    tag_t       tags [HISTORY];
    logic [2:0] tap;
    tag_t       returned;
    tag_t       issue;
    assign tap      = (latency == 3'd0) ? 3'd0 : latency - 3'd1;
    assign returned = tags[tap];

    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < HISTORY; i++) tags[i] <= TAG_NONE;
        end else begin
            tags[0] <= issue;
            for (int i = 1; i < HISTORY; i++) tags[i] <= tags[i - 1];
        end
    end

    // sweep results
    logic [7:0] result_code;
    logic       have_level;
    logic       level;
    logic       pending;
    logic [7:0] pending_code;
    logic [1:0] found;
    logic       first_level;
    logic [7:0] position [3];
    logic       sweep_result;
    logic       confirm;
    assign sweep_result = state == SWEEP && returned == TAG_SWEEP || state == DRAIN && returned == TAG_SWEEP;
    assign confirm      = sweep_result && have_level && pending && ring_late != level;

    // issue side
    logic [7:0] sweep_code;
    logic       next_code_valid;
    logic [7:0] next_code;
    logic       sweep_end;
    logic [3:0] outstanding;
    logic       refine_second;
    logic       paired;
    assign sweep_end = found == 2'd3 || confirm && found == 2'd2;
    assign paired    = found == 2'd3;

    // refined transitions
    logic [7:0] first_edge;
    logic [7:0] second_edge;
    logic [1:0] refined;
    logic       second_level;
    assign second_level = paired ? first_level : !first_level;

    logic [7:0] distance;
    logic [8:0] period;
    assign distance = second_edge - first_edge;
    assign period   = paired ? {1'b0, distance} : {distance, 1'b0};

    always_comb begin
        issue     = TAG_NONE;
        next_code = 8'd0;
        if (state == SWEEP && !sweep_end && next_code_valid) begin
            issue     = TAG_SWEEP;
            next_code = sweep_code;
        end else if (state == REFINE) begin
            issue     = tag_t'(refine_second ? TAG_SECOND : TAG_FIRST);
            next_code = (refine_second ? position[paired ? 2 : 1] : position[0]) - 8'd1;
        end
    end

    always_ff @(negedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            active          <= 1'b0;
            code            <= '0;
            done            <= 1'b0;
            failed          <= 1'b0;
            gain_long       <= '0;
            sweep_code      <= '0;
            next_code_valid <= 1'b0;
            result_code     <= '0;
            have_level      <= 1'b0;
            level           <= 1'b0;
            pending         <= 1'b0;
            pending_code    <= '0;
            found           <= '0;
            first_level     <= 1'b0;
            for (int i = 0; i < 3; i++) position[i] <= '0;
            outstanding     <= '0;
            refine_second   <= 1'b0;
            first_edge      <= '0;
            second_edge     <= '0;
            refined         <= '0;
        end else begin
            code <= next_code;

            // codes in flight, counted to know when the last sweep result is back
            case ({issue == TAG_SWEEP, returned == TAG_SWEEP})
                2'b10:   outstanding <= outstanding + 4'd1;
                2'b01:   outstanding <= outstanding - 4'd1;
                default: ;
            endcase

            if (issue == TAG_SWEEP) begin
                if (sweep_code == 8'd254)
                    next_code_valid <= 1'b0;
                sweep_code <= sweep_code + 8'd2;
            end

            // Accept a level change only when the following sample agrees, because the ring's
            // jitter can flip a single decision near its edge.
            if (sweep_result && found != 2'd3) begin
                result_code <= result_code + 8'd2;
                if (!have_level) begin
                    have_level <= 1'b1;
                    level      <= ring_late;
                end else if (!pending) begin
                    if (ring_late != level) begin
                        pending      <= 1'b1;
                        pending_code <= result_code;
                    end
                end else begin
                    pending <= 1'b0;
                    if (confirm) begin
                        level           <= ring_late;
                        position[found] <= pending_code;
                        found           <= found + 2'd1;
                        if (found == 2'd0)
                            first_level <= ring_late;
                    end
                end
            end

            // refinement: the odd code below each even code of a new level
            if (returned == TAG_FIRST) begin
                first_edge <= (ring_late == first_level) ? position[0] - 8'd1 : position[0];
                refined    <= refined + 2'd1;
            end
            if (returned == TAG_SECOND) begin
                second_edge <= (ring_late == second_level) ? position[paired ? 2 : 1] - 8'd1
                                                           : position[paired ? 2 : 1];
                refined     <= refined + 2'd1;
            end

            case (state)
                IDLE: begin
                    done <= 1'b0;
                    if (start) begin
                        state           <= SWEEP;
                        active          <= 1'b1;
                        failed          <= 1'b0;
                        sweep_code      <= '0;
                        next_code_valid <= 1'b1;
                        result_code     <= '0;
                        have_level      <= 1'b0;
                        pending         <= 1'b0;
                        found           <= '0;
                        refined         <= '0;
                        refine_second   <= 1'b0;
                    end
                end
                SWEEP: begin
                    if (sweep_end || !next_code_valid)
                        state <= DRAIN;
                end
                DRAIN: begin
                    if (found == 2'd3 || outstanding == 4'd0 && returned != TAG_SWEEP) begin
                        if (found >= 2'd2)
                            state <= REFINE;
                        else
                            state <= FINISH;
                    end
                end
                REFINE: begin
                    refine_second <= 1'b1;
                    if (refine_second)
                        state <= FINISH;
                end
                FINISH: begin
                    if (found < 2'd2) begin
                        failed    <= 1'b1;
                        gain_long <= '0;
                        state     <= DONE;
                    end else if (refined == 2'd2) begin
                        gain_long <= {period, 6'd0};
                        state     <= DONE;
                    end
                end
                DONE: begin
                    active <= 1'b0;
                    done   <= 1'b1;
                end
                default: state <= IDLE;
            endcase

            if (!start) begin
                state  <= IDLE;
                active <= 1'b0;
                done   <= 1'b0;
            end
        end
    end

endmodule
