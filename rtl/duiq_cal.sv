// ==============================================================================
// duiq_cal.sv : hold-off trim search against one clock period
// ==============================================================================

module duiq_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       early,
    output logic       cal,
    output logic       launch_en,
    output logic [6:0] trim,
    output logic       done,
    output logic       saturated,
    output logic       busy
);

    typedef enum logic [1:0] {
        IDLE,
        LAUNCH,
        SAMPLE,
        CAPTURE
    } state_t;

    state_t     state, state_next;
    logic [6:0] trial, trial_next;
    logic [6:0] trim_kept, trim_cleared;
    logic       saturated_kept, saturated_cleared;
    logic       cal_next, launch_next, done_next, pending, pending_next;
    logic [1:0] start_sync;
    logic       start_seen, start_held;
    logic       start_request, open_search;
    logic       early_captured;

    // --------------------------------------------------------------------------
    // Start synchroniser
    // --------------------------------------------------------------------------
    // The synchroniser is cleared by rst_n alone. busy keeps the clock gate
    // open until a start has passed through it, so it always drains to zero
    // before the clock stops and no stale 1 can hide the next request.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_sync <= 2'b00;
        else
            start_sync <= {start_sync[0], start};
    end

    // The falling-edge copies add one cycle, so that the request reaches the
    // search logic from falling-edge flops and not in half a period.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            start_held <= 1'b0;
        end else begin
            start_seen <= start_sync[1];
            start_held <= start_seen;
        end
    end

    assign start_request = start_seen & ~start_held;

    assign busy = cal | pending | start_sync[1] | start_seen;

    // --------------------------------------------------------------------------
    // Capture flop
    // --------------------------------------------------------------------------
    // Loaded on every rising edge and read only at the falling edge after the
    // capture edge, where it selects between two precomputed results.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            early_captured <= 1'b0;
        else
            early_captured <= early;
    end

    // --------------------------------------------------------------------------
    // Search sequence
    // --------------------------------------------------------------------------
    // Every output is a register on the falling edge. The front end launches
    // and samples on rising edges, so each trial of bit i takes three clock
    // cycles (F falling, R rising edge):
    //
    //   edge   duiq_cal                              front end
    //   F0     trim = result with bit i set,
    //          launch_en = 1
    //   R1                                           launch flop drops
    //   F1     launch_en = 0
    //   R2                                           sample flop reads rst
    //   R3     capture flop registers early
    //   F3     bit i = captured early, F0 of the
    //          next trial
    //
    // A start request passes two rising-edge and two falling-edge flops.
    // In IDLE it opens a search. During a search it is kept as pending and
    // served at the next F3, the last one included, where the search starts
    // again from bit 6. A restart anywhere else would set launch_en while the
    // front end's launch flop is still low, which launches nothing and changes
    // the trim under a running ramp.
    //
    //   edge                      action
    //   first R with start high   start_sync[0] set
    //   second R                  start_sync[1] set
    //   next F                    start_seen set
    //   next F                    request seen: cal = 1, done = 0,
    //                             saturated = 0, trial of bit 6, or pending
    //   F3 of bit 0               cal = 0, done = 1, final trim,
    //                             saturated = 1 if trim is 0 or 127
    //
    // done follows the last start edge by at most 27 cycles, 25 from IDLE.
    // The capture flop reads early a full cycle after the sample edge, which
    // gives a slow-resolving sample flop in the front end that cycle to
    // settle. There is no final compare of two neighbouring codes, because a
    // second compare at the same period cannot tell which one is nearer, and
    // the quantisation is one full step.

    // --------------------------------------------------------------------------
    // Next state
    // --------------------------------------------------------------------------
    // early_captured arrives half a period before F3, so every register it
    // steers has both of its outcomes computed here from falling-edge state,
    // and early_captured only selects.
    assign open_search = start_request | pending;

    always_comb begin
        state_next        = state;
        trial_next        = trial;
        trim_kept         = trim;
        trim_cleared      = trim;
        cal_next          = cal;
        launch_next       = 1'b0;
        done_next         = done;
        saturated_kept    = saturated;
        saturated_cleared = saturated;
        pending_next      = pending;

        case (state)
            IDLE: ;

            LAUNCH: begin
                state_next   = SAMPLE;
                pending_next = pending | start_request;
            end

            SAMPLE: begin
                state_next   = CAPTURE;
                pending_next = pending | start_request;
            end

            CAPTURE:
                if (trial == 7'b0000001) begin
                    state_next        = IDLE;
                    trial_next        = 7'b0000000;
                    trim_cleared      = trim & ~trial;
                    cal_next          = 1'b0;
                    done_next         = 1'b1;
                    saturated_kept    = (trim == 7'd127);
                    saturated_cleared = ((trim & ~trial) == 7'd0);
                end else begin
                    state_next   = LAUNCH;
                    trial_next   = trial >> 1;
                    trim_kept    = trim | (trial >> 1);
                    trim_cleared = (trim & ~trial) | (trial >> 1);
                    launch_next  = 1'b1;
                end

            default:
                state_next = IDLE;
        endcase

        // A request opens a search from IDLE, or again from bit 6 at a
        // trial boundary.
        if (open_search && (state == IDLE || state == CAPTURE)) begin
            state_next        = LAUNCH;
            trial_next        = 7'b1000000;
            trim_kept         = 7'b1000000;
            trim_cleared      = 7'b1000000;
            cal_next          = 1'b1;
            launch_next       = 1'b1;
            done_next         = 1'b0;
            saturated_kept    = 1'b0;
            saturated_cleared = 1'b0;
            pending_next      = 1'b0;
        end
    end

    // --------------------------------------------------------------------------
    // Output registers
    // --------------------------------------------------------------------------
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            trial     <= 7'b0000000;
            trim      <= 7'b0000000;
            cal       <= 1'b0;
            launch_en <= 1'b0;
            done      <= 1'b0;
            saturated <= 1'b0;
            pending   <= 1'b0;
        end else begin
            state     <= state_next;
            trial     <= trial_next;
            trim      <= early_captured ? trim_kept : trim_cleared;
            cal       <= cal_next;
            launch_en <= launch_next;
            done      <= done_next;
            saturated <= early_captured ? saturated_kept : saturated_cleared;
            pending   <= pending_next;
        end
    end

endmodule
