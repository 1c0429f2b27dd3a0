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
    output logic       saturated
);

    typedef enum logic [1:0] {
        IDLE,
        LAUNCH,
        SAMPLE,
        CAPTURE
    } state_t;

    state_t     state, state_next;
    logic [6:0] trial, trial_next;
    logic [6:0] trim_next;
    logic       cal_next, launch_next, done_next, saturated_next;
    logic [2:0] start_sync;
    logic       start_clear_n;
    logic       start_edge;
    logic       early_captured;

    // --------------------------------------------------------------------------
    // Start synchroniser and edge detect
    // --------------------------------------------------------------------------
    // The clock stops while start and cal are both low, so these flops are
    // cleared asynchronously by start low. Otherwise a stale 1 would hide the
    // next start. start must therefore stay high until cal rises.
    assign start_clear_n = rst_n & start;

    always_ff @(posedge clk or negedge start_clear_n) begin
        if (!start_clear_n)
            start_sync <= 3'b000;
        else
            start_sync <= {start_sync[1:0], start};
    end

    assign start_edge = start_sync[1] & ~start_sync[2];

    // --------------------------------------------------------------------------
    // Capture flop
    // --------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            early_captured <= 1'b0;
        else if (state == CAPTURE)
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
    // A search opens and closes as follows:
    //
    //   edge                      action
    //   first R with start high   first synchroniser flop set
    //   second R                  second flop set, start edge seen
    //   next F                    cal = 1, done = 0, saturated = 0, trial of bit 6
    //   F3 of bit 0               cal = 0, done = 1, final trim,
    //                             saturated = 1 if trim is 0 or 127
    //
    // done follows the start edge by at most 24 cycles. The capture flop reads
    // early a full cycle after the sample edge, which gives a slow-resolving
    // sample flop in the front end that cycle to settle. There is no final
    // compare of two neighbouring codes, because a second compare at the same
    // period cannot tell which one is nearer, and the quantisation is one full
    // step.

    // --------------------------------------------------------------------------
    // Next state
    // --------------------------------------------------------------------------
    always_comb begin
        state_next     = state;
        trial_next     = trial;
        trim_next      = trim;
        cal_next       = cal;
        launch_next    = 1'b0;
        done_next      = done;
        saturated_next = saturated;

        case (state)
            IDLE: begin
                if (start_edge) begin
                    state_next     = LAUNCH;
                    trial_next     = 7'b1000000;
                    trim_next      = 7'b1000000;
                    cal_next       = 1'b1;
                    launch_next    = 1'b1;
                    done_next      = 1'b0;
                    saturated_next = 1'b0;
                end
            end

            LAUNCH:
                state_next = SAMPLE;

            SAMPLE:
                state_next = CAPTURE;

            CAPTURE: begin
                trim_next = early_captured ? trim : (trim & ~trial);

                if (trial == 7'b0000001) begin
                    state_next     = IDLE;
                    trial_next     = 7'b0000000;
                    cal_next       = 1'b0;
                    done_next      = 1'b1;
                    saturated_next = (trim_next == 7'd0) || (trim_next == 7'd127);
                end else begin
                    state_next  = LAUNCH;
                    trial_next  = trial >> 1;
                    trim_next   = trim_next | (trial >> 1);
                    launch_next = 1'b1;
                end
            end

            default:
                state_next = IDLE;
        endcase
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
        end else begin
            state     <= state_next;
            trial     <= trial_next;
            trim      <= trim_next;
            cal       <= cal_next;
            launch_en <= launch_next;
            done      <= done_next;
            saturated <= saturated_next;
        end
    end

endmodule
