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
    logic       cal_next, done_next, pending, pending_next;
    logic [2:0] start_sync;
    logic       start_request, open_search, busy_held, last_trial;

    // --------------------------------------------------------------------------
    // Start synchroniser
    // --------------------------------------------------------------------------
    // Cleared by rst_n alone. busy keeps the clock gate open until a start has
    // passed all three flops, so they drain to zero before the clock stops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            start_sync <= 3'b000;
        else
            start_sync <= {start_sync[1:0], start};
    end

    assign start_request = start_sync[1] & ~start_sync[2];

    // --------------------------------------------------------------------------
    // Clock gate enable
    // --------------------------------------------------------------------------
    // busy_held lags the flops that it covers by one cycle. start_sync[0]
    // covers that cycle for a start that has just been sampled, and
    // start_sync[1] the last synchroniser flop and the request. The gate's
    // latch is closed while the clock is high, so busy may change just after
    // the rising edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            busy_held <= 1'b0;
        else
            busy_held <= start_sync[0] | start_sync[1] | cal | pending;
    end

    assign busy = start_sync[0] | busy_held;

    // --------------------------------------------------------------------------
    // Search sequence
    // --------------------------------------------------------------------------
    // Every register but launch_en is on the rising edge, and the trim register
    // takes early directly. launch_en is on the falling edge, because the
    // front end's launch flop samples it on the rising edge. Each trial of bit
    // i takes three clock cycles (R rising, F falling edge):
    //
    //   edge   duiq_cal                              front end
    //   R0     trim = result with bit i set,
    //          state = LAUNCH
    //   F0     launch_en = 1
    //   R1     state = SAMPLE                        launch flop drops
    //   F1     launch_en = 0
    //   R2     state = CAPTURE                       sample flop reads rst
    //   R3     bit i = early, R0 of the next trial
    //
    // early has a full cycle from the sample edge, which gives a
    // slow-resolving sample flop most of that cycle to settle. A start
    // request passes two synchroniser flops and an edge detector:
    //
    //   edge                      action
    //   first R with start high   start_sync[0] set
    //   second R                  start_sync[1] set
    //   third R                   request seen: cal = 1, done = 0,
    //                             saturated = 0, trial of bit 6, or pending
    //   R3 of bit 0               cal = 0, done = 1, final trim,
    //                             saturated = 1 if trim is 0 or 127
    //
    // In IDLE a request opens a search. During a search it is kept as
    // pending and served at the next R3, the last one included, where the
    // search starts again from bit 6. A restart anywhere else would set
    // launch_en while the front end's launch flop is still low, which
    // launches nothing and changes the trim under a running ramp. done
    // follows a start edge by at most 24 periods from IDLE and 26 during a
    // search. There is no final compare of two neighbouring codes, because a
    // second compare at the same period cannot tell which one is nearer, and
    // the quantisation is one full step.

    // --------------------------------------------------------------------------
    // Next state
    // --------------------------------------------------------------------------
    // Both outcomes of a trial are computed from registered values, so early
    // only selects.
    assign open_search = start_request | pending;

    // trial holds one bit during a search
    assign last_trial = trial[0];

    always_comb begin
        state_next        = state;
        trial_next        = trial;
        trim_kept         = trim;
        trim_cleared      = trim;
        cal_next          = cal;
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
                if (last_trial) begin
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
            done_next         = 1'b0;
            saturated_kept    = 1'b0;
            saturated_cleared = 1'b0;
            pending_next      = 1'b0;
        end
    end

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            trial     <= 7'b0000000;
            trim      <= 7'b0000000;
            cal       <= 1'b0;
            done      <= 1'b0;
            saturated <= 1'b0;
            pending   <= 1'b0;
        end else begin
            state     <= state_next;
            trial     <= trial_next;
            trim      <= early ? trim_kept : trim_cleared;
            cal       <= cal_next;
            done      <= done_next;
            saturated <= early ? saturated_kept : saturated_cleared;
            pending   <= pending_next;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            launch_en <= 1'b0;
        else
            launch_en <= (state == LAUNCH);
    end

endmodule
