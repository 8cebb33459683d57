`timescale 1ps / 1ps

// Start-up sequencer in the ref_clk domain.
// From reset or a restart it holds vctrl at the preset and closes the bias start switch while the
// configuration is loaded and the bias settles, and then runs the band search. It releases the
// preset once the edges are aligned and acquires with the gear on and the LMS in its coarse mode.
// Once the LMS has halved down to its fine step, lock is counted, and lock turns the gear off.
// Loss of lock, or no lock within the time-out after the search, goes back through a restart
// unless restart_hold is set. With track and band_manual set, a start goes straight to the locked
// state without preset or gear, for runs that begin with the loop already settled.
module nutiq_seq (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        run,
    input  logic        restart,
    input  logic        restart_hold,
    input  logic        band_manual,
    input  logic        track,
    input  logic        direct_request,
    input  logic [11:0] acquire_cycles,
    input  logic [3:0]  timeout,

    input  logic        config_ready,
    input  logic        search_done,
    input  logic        lms_fine,
    input  logic        lock,
    input  logic        lost,
    input  logic        aligned,

    output logic [2:0]  state,
    output logic        timed_out,
    output logic        bias_start,
    output logic        config_load,
    output logic        search_enable,
    output logic        search_start,
    output logic        preset,
    output logic        gear,
    output logic        lms_run,
    output logic        lms_coarse,
    output logic        lock_enable
);

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] START    = 3'd1;
    localparam logic [2:0] SEARCH   = 3'd2;
    localparam logic [2:0] ACQUIRE  = 3'd3;
    localparam logic [2:0] LOCKED   = 3'd4;
    localparam logic [2:0] ALIGN    = 3'd5;

    // 0.2 us for the bias and the preset to settle
    localparam logic [11:0] SETTLE_CYCLES = 12'd50;

    // The preset is released, and the gear turned on, only when the edges are aligned (a
    // sampler crossing next to a cycle in the lock window). The PFD keeps running under the
    // preset and follows the slipping phase as a sawtooth, so at a random moment it may hold
    // a pulse of nearly a full period. Released that way with the gear on, the pump moved vctrl
    // past the rail in the model. Right after a crossing at zero phase the PFD's pulses are
    // small. The wait ends after ALIGN_CYCLES for a band so close to the target that the phase
    // hardly slips, and the gear then waits for the loop to bring the edges together.
    localparam logic [11:0] ALIGN_CYCLES = 12'd64;

    logic [11:0] cycles;
    logic        acquired;
    logic        settled;
    logic        direct;
    logic        gear_allowed;
    assign acquired = cycles >= acquire_cycles;
    assign settled  = cycles >= SETTLE_CYCLES || direct;

    // acquisition time-out, in units of 1024 cycles from the end of the search, 0 for none
    logic [13:0] waited;
    logic [13:0] timeout_limit;
    logic        acquiring;
    assign timeout_limit = {timeout, 10'd0};
    assign acquiring     = state == ALIGN || state == ACQUIRE;
    assign timed_out     = acquiring && timeout != 4'd0 && waited == timeout_limit - 14'd1 && !lock;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)                        waited <= '0;
        else if (!acquiring)               waited <= '0;
        else if (waited != timeout_limit)  waited <= waited + 14'd1;
    end

    // bias_start is a flop set with state START, so the analog switch it drives sees no glitch
    // and is closed from the moment rst_n falls.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= START;
            bias_start   <= 1'b1;
            cycles       <= '0;
            config_load  <= 1'b1;
            search_start <= 1'b0;
            direct       <= 1'b0;
            gear_allowed <= 1'b0;
        end else begin
            config_load  <= 1'b0;
            search_start <= 1'b0;
            gear_allowed <= state == ACQUIRE && (gear_allowed || aligned);

            if (!run) begin
                state      <= IDLE;
                bias_start <= 1'b0;
                cycles     <= '0;
            end else if (restart || (((state == LOCKED && lost) || timed_out) && !restart_hold)
                         || state == IDLE) begin
                state       <= START;
                bias_start  <= 1'b1;
                cycles      <= '0;
                config_load <= 1'b1;
                // taken from the register file with the load, so that preset is right
                // from the first cycle of the start
                direct      <= direct_request;
            end else begin
                case (state)
                    START: begin
                        if (cycles < SETTLE_CYCLES) cycles <= cycles + 12'd1;
                        if (settled && config_ready && !config_load) begin
                            cycles     <= '0;
                            bias_start <= 1'b0;
                            if (band_manual) begin
                                state <= track ? LOCKED : ALIGN;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end
                    end

                    SEARCH: begin
                        if (search_done) state <= track ? LOCKED : ALIGN;
                    end

                    ALIGN: begin
                        cycles <= cycles + 12'd1;
                        if (aligned || cycles >= ALIGN_CYCLES) begin
                            state  <= ACQUIRE;
                            cycles <= '0;
                        end
                    end

                    ACQUIRE: begin
                        if (!acquired) cycles <= cycles + 12'd1;
                        if (lock) state <= LOCKED;
                    end

                    LOCKED: ;

                    default: begin
                        state      <= IDLE;
                        bias_start <= 1'b0;
                    end
                endcase
            end
        end
    end

    // Preset and gear are each let through only while the other is already off, so the
    // switches never overlap, not even for one flop's skew.
    logic want_preset;
    logic want_gear;
    assign want_preset = state == IDLE || (state == START && !direct) || state == SEARCH
                         || state == ALIGN;
    assign want_gear   = state == ACQUIRE && gear_allowed;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            preset      <= 1'b1;
            gear        <= 1'b0;
            lms_run     <= 1'b0;
            lms_coarse  <= 1'b1;
            lock_enable <= 1'b0;
        end else begin
            preset      <= want_preset && !gear;
            gear        <= want_gear && !preset;
            lms_run     <= state == ACQUIRE || state == LOCKED;
            lms_coarse  <= !(state == LOCKED || (state == ACQUIRE && acquired));
            lock_enable <= state == LOCKED || (state == ACQUIRE && acquired && lms_fine);
        end
    end

    assign search_enable = state == SEARCH;

endmodule
