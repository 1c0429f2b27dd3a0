// ==============================================================================
// duiq_frontend_model.sv : real-number model of the duiq front end
// ==============================================================================

`timescale 1ps/1fs

module duiq_frontend_model (
    input  logic       photon,
    input  logic       clk,
    input  logic       cal,
    input  logic       launch_en,
    input  logic [6:0] trim,
    output logic       early,
    output logic       count
);

    `include "duiq_model_params.svh"

    localparam real STEP_NS      = 0.002;
    localparam real RESET_DONE_V = 0.25;
    localparam real NEVER        = 1.0e30;

    // --------------------------------------------------------------------------
    // State
    // --------------------------------------------------------------------------
    real  anode_v       = REST_V;
    real  spad_state    = 0.0;
    real  spad_a        = 0.0;
    bit   latched       = 1'b0;
    bit   photon_due    = 1'b0;

    bit   tripped       = 1'b0;
    bit   pullup_on     = 1'b0;
    bit   sch           = 1'b1;
    bit   rst           = 1'b0;
    bit   cal33         = 1'b0;
    bit   cal_held      = 1'b0;
    bit   launch        = 1'b1;
    bit   sample        = 1'b0;

    real  pullup_at     = NEVER;
    real  rst_rise_at   = NEVER;
    real  rst_fall_at   = NEVER;
    real  count_on_at   = NEVER;
    real  count_off_at  = NEVER;
    real  rst_rose_at   = NEVER;
    real  sch_rise_at   = NEVER;

    // Figures of the last event, read by testbenches
    real  onset_ns      = NEVER;
    real  crossing_ns   = NEVER;
    real  quench_ns     = 0.0;
    real  holdoff_ns    = 0.0;
    real  reset_ns      = 0.0;
    real  dead_time_ns  = 0.0;
    int   avalanches    = 0;
    bit   waiting_reset = 1'b0;

    event wake;

    initial begin
        early = 1'b0;
        count = 1'b0;
    end

    // --------------------------------------------------------------------------
    // Hold-off path against trim code
    // --------------------------------------------------------------------------
    // The trim bank adds code units of capacitance to the starved ramp, and the
    // delay is a cubic in that load, which takes the ramp's saturation. Away
    // from the point where the parameters were fitted, the path scales with
    // the starving current's drift in temperature and supply.
    real temperature_c = FIT_TEMP_C;
    real supply_v      = VDD_V;

    function automatic real holdoff_path(input logic [6:0] code);
        real units, delta_t, delta_v;
        units = code;
        delta_t = temperature_c - FIT_TEMP_C;
        delta_v = supply_v - VDD_V;
        return (PATH_CODE0_NS + units * (LINE_NS_PER_CODE + units * (LINE_NS_PER_CODE2 + units * LINE_NS_PER_CODE3)))
             * (1.0 + delta_t * (DRIFT_PER_C + delta_t * DRIFT_PER_C2) + delta_v * (DRIFT_PER_V + delta_v * DRIFT_PER_V2));
    endfunction

    function automatic real reset_slope(input real level);
        real slope;
        slope = (level - REST_V) / RESET_TAU_NS;
        return (slope > RESET_V_PER_NS) ? RESET_V_PER_NS : slope;
    endfunction

    function automatic real now_ns();
        return $realtime / 1000.0;
    endfunction

    // --------------------------------------------------------------------------
    // Shifted controls
    // --------------------------------------------------------------------------
    always @(cal) cal33 <= #(SHIFT_UP_NS * 1000.0) cal;

    // cal33 low drives cal_b high, which forces the launch flop high and the
    // sample flop low, and frees the kill latch, which ends a reset under way
    // once round its loop. The mux hands sch_int back to the Schmitt trigger,
    // so a launched ramp runs on only while sch is low, and an avalanche
    // quenched during the search is reset through the hold-off path. When cal
    // rises, a reset that has not started is dropped.
    always @(negedge cal33) begin
        launch = 1'b1;
        sample = 1'b0;
        if (rst) begin
            if (rst_fall_at > now_ns() + PULSE_NS)
                rst_fall_at = now_ns() + PULSE_NS;
        end else if (sch)
            rst_rise_at = NEVER;
        else if (rst_rise_at == NEVER)
            rst_rise_at = now_ns() + holdoff_path(trim) - SCHMITT_NS;
        -> wake;
    end

    always @(posedge cal33) begin
        if (!rst)
            rst_rise_at = NEVER;
        -> wake;
    end

    always @(posedge photon) begin
        photon_due = 1'b1;
        -> wake;
    end

    // --------------------------------------------------------------------------
    // Launch and sample flops
    // --------------------------------------------------------------------------
    // The clock gate inside the front end passes clk only while cal is high.
    // launch drops one clock-to-output delay after an edge with launch_en
    // high, and the path from launch to rst skips the Schmitt trigger.
    logic clk_gate = 1'b0;
    logic clk33    = 1'b0;

    always @(clk or cal) if (!clk) clk_gate = cal;

    always @(clk) clk33 <= #(SHIFT_UP_NS * 1000.0) (clk & clk_gate);

    logic launch_en33 = 1'b0;
    always @(launch_en) launch_en33 <= #(SHIFT_UP_NS * 1000.0) launch_en;

    // The sample flop's setup can be negative, so rst may rise just after the
    // edge and still be read high. The decision therefore uses the time that
    // rst rose or is due to rise.
    always @(posedge clk33) begin
        real deadline;

        deadline = now_ns() - SETUP_NS;
        sample = rst ? (rst_rose_at <= deadline) : (rst_rise_at <= deadline);

        if (cal33 && launch_en33 && launch) begin
            launch = 1'b0;
            rst_rise_at = now_ns() + CLOCK_TO_LAUNCH_NS + holdoff_path(trim) - SCHMITT_NS;
            -> wake;
        end else if (!launch) begin
            launch = 1'b1;
            if (rst || rst_rise_at <= now_ns() + CLOCK_TO_LAUNCH_NS)
                rst_fall_at = now_ns() + CLOCK_TO_LAUNCH_NS + PULSE_NS;
            else
                rst_rise_at = NEVER;
            -> wake;
        end
    end

    always @(sample or cal33)
        early <= #((CLOCK_TO_LAUNCH_NS + SHIFT_DOWN_NS) * 1000.0) (sample & cal33);

    // --------------------------------------------------------------------------
    // Analog loop
    // --------------------------------------------------------------------------
    function automatic bit quiet();
        return !latched && spad_state < 1.0e-4 && !photon_due && !tripped
            && !pullup_on && !rst && sch && !count && !waiting_reset
            && rst_rise_at == NEVER && rst_fall_at == NEVER && sch_rise_at == NEVER
            && count_on_at == NEVER && count_off_at == NEVER
            && (anode_v - REST_V) < 0.01 && (REST_V - anode_v) < 0.01;
    endfunction

    // Only the timers move while the anode rests, as it does through every
    // trial of a search, so the loop waits for the first of them instead of
    // stepping to it.
    function automatic bit resting();
        return !latched && spad_state < 1.0e-9 && !photon_due && !tripped && !pullup_on
            && !waiting_reset && (sch || sch_rise_at != NEVER)
            && (anode_v - REST_V) < 1.0e-6 && (REST_V - anode_v) < 1.0e-6;
    endfunction

    function automatic real next_due();
        real due;
        due = rst_rise_at;
        if (rst_fall_at  < due) due = rst_fall_at;
        if (sch_rise_at  < due) due = sch_rise_at;
        if (count_on_at  < due) due = count_on_at;
        if (count_off_at < due) due = count_off_at;
        return due;
    endfunction

    always begin
        if (quiet())
            @(wake);
        else if (resting() && next_due() - now_ns() > 2.0 * STEP_NS) begin
            fork
                #((next_due() - now_ns() - STEP_NS) * 1000.0 + 0.001);
                @(wake);
            join_any
            disable fork;
        end
        #(STEP_NS * 1000.0);
        step();
    end

    task automatic step();
        real t, excess, slope, previous_a;

        t = now_ns();
        previous_a = spad_a;

        // SPAD: the avalanche sets only above breakdown, and self-quenches
        // once its current falls below the latch current.
        excess = EXCESS_V - anode_v;
        if (photon_due && excess > 0.0)
            latched = 1'b1;
        photon_due = 1'b0;
        spad_state = spad_state + ((latched ? 1.0 : 0.0) - spad_state) * (1.0 - $exp(-STEP_NS / SPAD_RISE_NS));
        spad_a = (excess > 0.0) ? spad_state * excess / SPAD_OHM : 0.0;
        if (latched && spad_state > 0.5 && spad_a < LATCH_A)
            latched = 1'b0;
        if (previous_a < LATCH_A && spad_a >= LATCH_A) begin
            onset_ns = t;
            avalanches += 1;
        end

        // Anode: SPAD current into the anode capacitance, M_Q as a fixed
        // slope, M_R as a fixed slope in saturation and a time constant in
        // the triode region
        slope = spad_a / ANODE_F * 1.0e-9;
        if (pullup_on)
            slope += QUENCH_V_PER_NS;
        anode_v = anode_v + slope * STEP_NS;
        if (rst)
            anode_v = anode_v - reset_slope(anode_v) * STEP_NS;
        if (anode_v > VDD_V)
            anode_v = VDD_V;

        // Sense stage and loop
        if (!rst && !tripped && anode_v > SENSE_TRIP_V) begin
            tripped = 1'b1;
            pullup_at = t + LOOP_NS;
        end
        if (tripped && !pullup_on && !rst && t >= pullup_at)
            pullup_on = 1'b1;

        // Schmitt trigger
        if (sch && anode_v > SCHMITT_UPPER_V) begin
            sch = 1'b0;
            crossing_ns = t;
            quench_ns = t - onset_ns;
            if (!cal33)
                rst_rise_at = t + holdoff_path(trim);
            if (!cal_held)
                count_on_at = t + COUNT_ON_NS;
        end else if (!sch && sch_rise_at == NEVER && anode_v < SCHMITT_LOWER_V) begin
            sch_rise_at = t + SCHMITT_RISE_NS;
        end
        if (!sch && t >= sch_rise_at) begin
            sch = 1'b1;
            sch_rise_at = NEVER;
            if (count || count_on_at != NEVER)
                count_off_at = t + COUNT_OFF_NS;
        end
        if (sch)
            cal_held = cal33;

        // Reset pulse
        if (!rst && t >= rst_rise_at) begin
            rst = 1'b1;
            rst_rose_at = t;
            rst_rise_at = NEVER;
            pullup_on = 1'b0;
            tripped = 1'b0;
            pullup_at = NEVER;
            waiting_reset = 1'b1;
            holdoff_ns = t - crossing_ns;
            if (!cal33)
                rst_fall_at = t + PULSE_NS;
        end
        if (rst && waiting_reset && anode_v < RESET_DONE_V) begin
            waiting_reset = 1'b0;
            reset_ns = t - rst_rose_at;
            dead_time_ns = t - onset_ns;
        end
        if (rst && t >= rst_fall_at) begin
            rst = 1'b0;
            rst_fall_at = NEVER;
            waiting_reset = 1'b0;

            // M_R's channel charge leaves a quiet anode at its rest level,
            // below ground, as it turns off
            if (spad_a < LATCH_A)
                anode_v = REST_V;
        end

        // Count output
        if (t >= count_on_at) begin
            count = 1'b1;
            count_on_at = NEVER;
        end
        if (t >= count_off_at) begin
            count = 1'b0;
            count_off_at = NEVER;
        end
    endtask

endmodule
