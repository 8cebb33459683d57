`timescale 1ps / 1ps

// Start-up sequencer in the ref_clk domain.
// From reset or a restart it holds vctrl at the preset and closes the bias start switch while the
// configuration is loaded and the bias settles, runs the band search, and then, when the
// configuration asks for it, measures the DTC gain with the preset still on.
// It releases the preset once the edges are aligned and acquires with the gear on, then turns the
// gear off and, once the loop has settled, runs the lock-point trim and the LMS, while lock is
// counted alongside. Loss of
// lock, or no lock within the time-out after the search, goes back through a restart unless
// restart_hold is set. With track set, a start goes to the locked state without measurement,
// preset, gear or trim, for runs that begin with the loop already settled.
module nutiq_seq (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        run,
    input  logic        restart,
    input  logic        restart_hold,
    input  logic        trim_hold,
    input  logic        band_manual,
    input  logic        track,
    input  logic        direct_request,
    input  logic        measure_wanted,
    input  logic [11:0] acquire_cycles,
    input  logic [3:0]  timeout,

    input  logic        config_ready,
    input  logic        preset_ready,
    input  logic        search_done,
    input  logic        measure_done,
    input  logic        trim_converged,
    input  logic        lock,
    input  logic        lost,
    input  logic        aligned,

    output logic [2:0]  state,
    output logic        timed_out,
    output logic        bias_start,
    output logic        config_load,
    output logic        preset_load,
    output logic        search_enable,
    output logic        search_start,
    output logic        measure,
    output logic        preset,
    output logic        gear,
    output logic        lms_run,
    output logic        trim_run,
    output logic        trim_coarse,
    output logic        lock_enable,
    output logic        lock_ready
);

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] START    = 3'd1;
    localparam logic [2:0] SEARCH   = 3'd2;
    localparam logic [2:0] ACQUIRE  = 3'd3;
    localparam logic [2:0] LOCKED   = 3'd4;
    localparam logic [2:0] ALIGN    = 3'd5;
    localparam logic [2:0] MEASURE  = 3'd6;
    localparam logic [2:0] TRIM     = 3'd7;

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

    // After a measurement the DTC leaves its sweep code a few cycles into ALIGN, and the edge
    // history still holds crossings from the sweep, so an alignment seen in the first cycles is
    // stale.
    localparam logic [11:0] ALIGN_FRESH_CYCLES = 12'd12;

    // The loop's phase moves by several ps for about 25 cycles after the gear turns off, and a
    // trim window that sees it steps the wrong way by the coarse step, so the trim waits. The
    // LMS waits as well: during the pull-in the sampler's decisions keep one sign for many
    // cycles, and the residue sign is not balanced at most fractions, so the gain ran off by
    // 40 % at ss from a measured preset 3 % high.
    localparam logic [11:0] TRIM_SETTLE_CYCLES = 12'd64;

    logic [11:0] cycles;
    logic        acquired;
    logic        settled;
    logic        direct;
    logic        gear_allowed;
    logic        measuring;
    logic        preset_asked;
    logic        trimming;
    assign acquired = cycles >= acquire_cycles;
    assign settled  = cycles >= SETTLE_CYCLES || direct;

    // acquisition time-out, in units of 1024 cycles from the end of the search, 0 for none
    logic [13:0] waited;
    logic [13:0] timeout_limit;
    logic        acquiring;
    assign timeout_limit = {timeout, 10'd0};
    assign acquiring     = state == ALIGN || state == ACQUIRE || state == TRIM;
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
            preset_load  <= 1'b0;
            search_start <= 1'b0;
            direct       <= 1'b0;
            gear_allowed <= 1'b0;
            preset_asked <= 1'b0;
        end else begin
            config_load  <= 1'b0;
            preset_load  <= 1'b0;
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
                            if (band_manual && track) begin
                                state <= LOCKED;
                            end else if (band_manual) begin
                                state <= measure_wanted ? MEASURE : ALIGN;
                            end else begin
                                state        <= SEARCH;
                                search_start <= 1'b1;
                            end
                        end
                    end

                    SEARCH: begin
                        if (search_done)
                            state <= track ? LOCKED : measure_wanted ? MEASURE : ALIGN;
                    end

                    // The measured preset is handed over before the preset switch opens, so
                    // the LMS starts acquisition from it.
                    MEASURE: begin
                        preset_asked <= preset_asked || measure_done;
                        preset_load  <= measure_done && !preset_asked;
                        if (preset_asked && preset_ready) begin
                            state        <= ALIGN;
                            preset_asked <= 1'b0;
                        end
                    end

                    ALIGN: begin
                        cycles <= cycles + 12'd1;
                        if ((aligned && cycles >= ALIGN_FRESH_CYCLES) || cycles >= ALIGN_CYCLES) begin
                            state  <= ACQUIRE;
                            cycles <= '0;
                        end
                    end

                    ACQUIRE: begin
                        cycles <= cycles + 12'd1;
                        if (acquired) begin
                            state  <= TRIM;
                            cycles <= '0;
                        end
                    end

                    TRIM: begin
                        if (cycles < TRIM_SETTLE_CYCLES) cycles <= cycles + 12'd1;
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
                         || state == MEASURE || state == ALIGN;
    assign want_gear   = state == ACQUIRE && gear_allowed;
    assign measuring   = state == MEASURE && !(preset_asked && preset_ready);
    assign trimming    = ((state == TRIM && cycles >= TRIM_SETTLE_CYCLES) || state == LOCKED) && !track;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            preset      <= 1'b1;
            gear        <= 1'b0;
            measure     <= 1'b0;
            lms_run     <= 1'b0;
            trim_run    <= 1'b0;
            trim_coarse <= 1'b1;
            lock_enable <= 1'b0;
            lock_ready  <= 1'b0;
        end else begin
            preset      <= want_preset && !gear;
            gear        <= want_gear && !preset;
            measure     <= measuring;
            lms_run     <= trimming || state == LOCKED;
            trim_run    <= trimming;
            trim_coarse <= !trimming;
            lock_enable <= state == TRIM || state == LOCKED;
            lock_ready  <= trim_converged || trim_hold || track;
        end
    end

    assign search_enable = state == SEARCH;

endmodule
