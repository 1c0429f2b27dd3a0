// ==============================================================================
// tb_logic.sv : self-checking calibration bench around the pixel model
// ==============================================================================

`timescale 1ps/1fs

// ==============================================================================
// One pixel at one hold-off line
// ==============================================================================

module logic_case #(
    parameter int  INDEX    = 0,
    parameter real CODE0_NS = 2.4,
    parameter real SCALE    = 1.0,
    parameter int  AIM      = -1,
    parameter int  SCENARIO = 0
) ();

    `include "duiq_model_params.svh"

    localparam real PERIOD_NS     = 4.0;
    localparam real OFFSET_NS     = CLOCK_TO_LAUNCH_NS + SETUP_NS - SCHMITT_NS;
    localparam real MARGIN_NS     = 0.006;
    localparam real RUNT_NS       = 1.0;
    localparam int  START_CYCLES  = 3;
    localparam int  SEARCH_CYCLES = 24;
    localparam int  HOLD_CYCLES   = 4;
    localparam int  COUNT_CYCLES  = 10;
    localparam int  STOP_CYCLES   = 6 + INDEX % 9;
    localparam int  SETTLE_PS     = 50;

    // --------------------------------------------------------------------------
    // Placement of the line
    // --------------------------------------------------------------------------
    // The model raises rst on a 2 ps grid, so the code-0 hold-off is moved by at
    // most half a step to keep every code at least MARGIN_NS from the period.
    // AIM places the period in the middle of the step above that code.
    function automatic real line_ns(input real code);
        return SCALE * code * (LINE_NS_PER_CODE + code * (LINE_NS_PER_CODE2 + code * LINE_NS_PER_CODE3));
    endfunction

    function automatic real placed_code0_ns();
        real code0, below, above;
        int  code;

        if (AIM == 0)
            code0 = PERIOD_NS - OFFSET_NS + line_ns(1) / 2.0;
        else if (AIM == 127)
            code0 = PERIOD_NS - OFFSET_NS - line_ns(127) - (line_ns(127) - line_ns(126)) / 2.0;
        else if (AIM > 0)
            code0 = PERIOD_NS - OFFSET_NS - (line_ns(AIM) + line_ns(AIM + 1)) / 2.0;
        else
            code0 = CODE0_NS;

        code = -1;
        for (int trial = 0; trial < 128; trial++)
            if (code0 + line_ns(trial) + OFFSET_NS < PERIOD_NS)
                code = trial;
        below = (code >= 0)  ? PERIOD_NS - (code0 + line_ns(code) + OFFSET_NS)     : 1.0;
        above = (code < 127) ? code0 + line_ns(code + 1) + OFFSET_NS - PERIOD_NS : 1.0;

        if (code >= 0 && code < 127 && (below < MARGIN_NS || above < MARGIN_NS))
            code0 = code0 + (below - above) / 2.0;
        else if (code == 127 && below < MARGIN_NS)
            code0 = code0 - (MARGIN_NS - below);
        else if (code < 0 && above < MARGIN_NS)
            code0 = code0 + (MARGIN_NS - above);
        return code0;
    endfunction

    localparam real LINE_CODE0_NS = placed_code0_ns();

    // --------------------------------------------------------------------------
    // Pixel
    // --------------------------------------------------------------------------
    logic       clk     = 1'b0;
    bit         running = 1'b1;
    logic       rst_n;
    logic       start;
    logic       photon  = 1'b0;
    wire        count, cal, done, saturated;
    wire  [6:0] trim;

    duiq_pixel_model pixel (.*);

    defparam pixel.frontend.PATH_CODE0_NS     = LINE_CODE0_NS;
    defparam pixel.frontend.LINE_NS_PER_CODE  = SCALE * LINE_NS_PER_CODE;
    defparam pixel.frontend.LINE_NS_PER_CODE2 = SCALE * LINE_NS_PER_CODE2;
    defparam pixel.frontend.LINE_NS_PER_CODE3 = SCALE * LINE_NS_PER_CODE3;

    // The clock toggles only on its own 2 ns grid, so a stop never leaves a
    // short phase.
    always #2000 if (running) clk = ~clk;

    // --------------------------------------------------------------------------
    // Expected code, from the instance's own parameters
    // --------------------------------------------------------------------------
    function automatic real path_ns(input int code);
        real units;
        units = code;
        return pixel.frontend.PATH_CODE0_NS + units * (pixel.frontend.LINE_NS_PER_CODE
               + units * (pixel.frontend.LINE_NS_PER_CODE2 + units * pixel.frontend.LINE_NS_PER_CODE3));
    endfunction

    function automatic real offset_ns();
        return pixel.frontend.CLOCK_TO_LAUNCH_NS + pixel.frontend.SETUP_NS - pixel.frontend.SCHMITT_NS;
    endfunction

    function automatic int expected_code();
        int code;
        code = 0;
        for (int trial = 0; trial < 128; trial++)
            if (path_ns(trial) + offset_ns() < PERIOD_NS)
                code = trial;
        return code;
    endfunction

    function automatic logic [6:0] trial_of(input int expected, input int bit_index);
        logic [6:0] upper;
        upper = 7'(expected) & (7'h7F << (bit_index + 1));
        return upper | (7'd1 << bit_index);
    endfunction

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------
    int    expected;
    string step = "reset";
    bit    complete = 1'b0;

    task automatic check(input bit condition, input string what);
        tb_logic.checks += 1;
        if (!condition) begin
            tb_logic.failures += 1;
            $display("FAIL line %0d (code-0 hold-off %.3f ns, scale %.2f, code %0d), scenario %0d: %s: %s",
                     INDEX, LINE_CODE0_NS, SCALE, expected, SCENARIO, step, what);
        end
    endtask

    // --------------------------------------------------------------------------
    // Monitors
    // --------------------------------------------------------------------------
    int         falls = 0;
    int         launches = 0;
    logic [6:0] trial_code [0:63];
    int         pulses = 0;
    realtime    count_rose_at = -1.0;
    int         gated_edges = 0;
    bit         armed = 1'b0;
    bit         unknown_seen = 1'b0;
    string      unknown_step;
    realtime    unknown_at;
    event       launched;

    always @(negedge clk) falls += 1;

    always @(posedge pixel.gclk) gated_edges += 1;

    always @(posedge pixel.gclk)
        if (pixel.launch_en === 1'b1) begin
            if (launches < 64)
                trial_code[launches] = trim;
            launches += 1;
            -> launched;
        end

    always @(posedge count) begin
        pulses += 1;
        count_rose_at = $realtime;
    end

    always @(negedge count)
        if (count_rose_at >= 0.0)
            check(($realtime - count_rose_at) >= RUNT_NS * 1000.0,
                  $sformatf("count pulse of %.3f ns from %.3f ns, under %.1f ns",
                            ($realtime - count_rose_at) / 1000.0, count_rose_at / 1000.0, RUNT_NS));

    always @(negedge clk)
        if (armed && !unknown_seen) begin
            #(SETTLE_PS);
            if ((^{cal, done, saturated, trim, count, pixel.launch_en}) === 1'bx) begin
                unknown_seen = 1'b1;
                unknown_step = step;
                unknown_at   = $realtime;
            end
        end

    always @(posedge tb_logic.time_out)
        if (!complete)
            check(1'b0, $sformatf("sequence not finished within %0d cycles", tb_logic.WATCHDOG_CYCLES));

    // --------------------------------------------------------------------------
    // Steps
    // --------------------------------------------------------------------------
    task automatic after_fall();
        @(negedge clk);
        #(SETTLE_PS);
    endtask

    task automatic fire_photon();
        photon = 1'b1;
        #100 photon = 1'b0;
    endtask

    // Start is asserted a fixed fraction of a cycle after a falling edge, and
    // released once cal is high.
    task automatic request(input int phase_ps, output int from);
        after_fall();
        #(phase_ps) start = 1'b1;
        from = falls;
        while (cal !== 1'b1 && falls - from < START_CYCLES)
            after_fall();
        check(cal === 1'b1, $sformatf("cal not high within %0d cycles of start", START_CYCLES));
        check(done === 1'b0 && saturated === 1'b0, "done or saturated not cleared when cal rose");
        #300 start = 1'b0;
    endtask

    task automatic finish(input int from, input int first);
        while (!(cal === 1'b0 && done === 1'b1) && falls - from < SEARCH_CYCLES)
            after_fall();
        check(cal === 1'b0 && done === 1'b1,
              $sformatf("done not set with cal low within %0d cycles of start", SEARCH_CYCLES));
        results(first);
    endtask

    task automatic results(input int first);
        string seen, wanted;
        bit    in_order;

        expected = expected_code();
        check(launches - first == 7, $sformatf("%0d launches, 7 expected", launches - first));
        if (launches - first >= 7) begin
            in_order = 1'b1;
            seen     = "";
            wanted   = "";
            for (int index = 0; index < 7; index++) begin
                in_order &= (trial_code[launches - 7 + index] == trial_of(expected, 6 - index));
                seen     = {seen, $sformatf(" %0d", trial_code[launches - 7 + index])};
                wanted   = {wanted, $sformatf(" %0d", trial_of(expected, 6 - index))};
            end
            check(in_order, $sformatf("trial codes%s, expected%s", seen, wanted));
        end
        check(trim === 7'(expected), $sformatf("code %0d, %0d expected", trim, expected));
        check(saturated === (expected == 0 || expected == 127),
              $sformatf("saturated %b at code %0d", saturated, trim));
        check(pixel.launch_en === 1'b0, "launch_en left high");
    endtask

    task automatic search(input int phase_ps);
        int from, first;
        first = launches;
        request(phase_ps, from);
        finish(from, first);
    endtask

    task automatic idle(input int cycles);
        int         edges;
        logic [6:0] held;
        held  = trim;
        edges = gated_edges;
        repeat (cycles) @(posedge clk);
        check(gated_edges == edges, $sformatf("%0d gated clock edges while idle", gated_edges - edges));
        check(trim === held && done === 1'b1 && cal === 1'b0, "code or done not held while idle");
    endtask

    task automatic expect_counts(input int counted, input int wanted, input string what);
        check(pulses - counted == wanted, $sformatf("%0d count pulses %s, %0d expected", pulses - counted, what, wanted));
    endtask

    task automatic counted_photon();
        int counted;
        counted = pulses;
        after_fall();
        #1300 fire_photon();
        repeat (COUNT_CYCLES) @(posedge clk);
        expect_counts(counted, 1, "for one photon");
        check(count === 1'b0, "count still high");
    endtask

    // --------------------------------------------------------------------------
    // Scenarios
    // --------------------------------------------------------------------------
    task automatic restart_in_operation();
        int counted;
        step    = "start asserted again after done";
        counted = pulses;
        search(1750);
        expect_counts(counted, 0, "during the search");
        idle(4);
    endtask

    // The photon comes 1.5 to 5 ns after start, so its count pulse begins
    // before cal rises, and most are still high when it does.
    task automatic photon_before_cal();
        int from, first, counted;
        step    = "photon before cal rises";
        counted = pulses;
        first   = launches;
        after_fall();
        #250 start = 1'b1;
        from = falls;
        #(1500 + (INDEX % 8) * 500) fire_photon();
        while (cal !== 1'b1 && falls - from < START_CYCLES)
            after_fall();
        check(cal === 1'b1, $sformatf("cal not high within %0d cycles of start", START_CYCLES));
        #300 start = 1'b0;
        finish(from, first);
        expect_counts(counted, 1, "for a photon whose count began before cal rose");
    endtask

    task automatic photon_during_search();
        int from, first, counted;
        step    = "photon during a search";
        counted = pulses;
        first   = launches;
        request(900, from);
        repeat (1 + (INDEX * 7) % 15) @(posedge clk);
        #((INDEX * 530) % 4000) fire_photon();
        finish(from, first);
        repeat (COUNT_CYCLES) @(posedge clk);
        expect_counts(counted, 0, "for a photon during the search");
    endtask

    // The photon comes 0.5 to 8 ns after the last launch, so the anode crosses
    // the Schmitt threshold while cal is still high.
    task automatic photon_in_last_trial();
        int from, first, counted;
        step    = "photon in the last trial";
        counted = pulses;
        first   = launches;
        request(1300, from);
        while (launches - first < 7 && falls - from < SEARCH_CYCLES)
            @(launched or negedge clk);
        #(500 + (INDEX % 6) * 1500) fire_photon();
        finish(from, first);
        repeat (COUNT_CYCLES) @(posedge clk);
        expect_counts(counted, 0, "for a photon of the last trial");
    endtask

    task automatic reset_during_search();
        int from;
        step = "rst_n during a search";
        request(2600, from);
        repeat (1 + (INDEX * 5) % 19) @(posedge clk);
        #((INDEX * 610) % 4000) rst_n = 1'b0;
        #100;
        check({cal, done, saturated, trim, pixel.launch_en} === 11'b0, "outputs not cleared by rst_n");
        repeat (2) @(posedge clk);
        #900 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        step = "search after rst_n";
        search(3100);
    endtask

    // The code that follows the request must come from seven trials launched
    // after it. start is held for four cycles, because cal is already high.
    task automatic restart_during_search();
        int from, first;
        step = "start asserted again during a search";
        request(600, from);
        repeat (1 + (INDEX * 3) % 19) @(posedge clk);
        #((INDEX * 770) % 4000) start = 1'b1;
        from  = falls;
        first = launches;
        repeat (HOLD_CYCLES) @(posedge clk);
        start = 1'b0;
        while (falls - from < SEARCH_CYCLES)
            after_fall();
        check(cal === 1'b0 && done === 1'b1,
              $sformatf("done not set with cal low within %0d cycles of the request", SEARCH_CYCLES));
        check(launches - first >= 7,
              $sformatf("%0d launches after the request, so the code is not from a search begun after it",
                        launches - first));
        results(launches >= 7 ? launches - 7 : 0);
    endtask

    task automatic clock_stopped_idle();
        step = "clock stopped low while idle";
        after_fall();
        running = 1'b0;
        #(STOP_CYCLES * 4000 + 1100) running = 1'b1;
        idle(4);
        step = "clock stopped high while idle";
        @(posedge clk);
        #(SETTLE_PS) running = 1'b0;
        #(STOP_CYCLES * 4000 + 2300) running = 1'b1;
        idle(4);
        step = "search after the clock stopped";
        search(400);
    endtask

    // The clock stops low after the sample edge of one trial and high after
    // the capture edge of a later one. A stop between a launch and its sample
    // edge lengthens the compared period, so it is not made.
    task automatic clock_stopped_in_search();
        int from, first;
        step  = "clock stopped during a search";
        first = launches;
        request(1900, from);
        fork
            begin
                stop_after(first, from, INDEX % 4, 1'b0);
                stop_after(first, from, INDEX % 4 + 1 + INDEX % 3, 1'b1);
            end
            finish(from, first);
        join
    endtask

    task automatic stop_after(input int first, input int from, input int trial, input bit high);
        while (launches - first <= trial && falls - from < SEARCH_CYCLES)
            @(launched or negedge clk);
        @(posedge clk);
        if (high)
            @(posedge clk);
        else
            @(negedge clk);
        #(SETTLE_PS) running = 1'b0;
        #(STOP_CYCLES * 4000 + (high ? 700 : 0)) running = 1'b1;
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------
    initial begin
        // Both are driven from unknown at time zero, as by a reset controller.
        // Held low by their declarations instead, the start synchroniser
        // sees no clear edge and stays unknown in RTL simulation.
        rst_n = 1'b0;
        start = 1'b0;
        tb_logic.cases += 1;
        #1;
        expected = expected_code();
        if (SCENARIO == 0)
            $display("line %0d: code-0 hold-off %.3f ns, step %.4f to %.4f ns, offset %.3f ns, code %0d",
                     INDEX, path_ns(0), path_ns(1) - path_ns(0), path_ns(127) - path_ns(126), offset_ns(),
                     expected);

        // Reset
        repeat (3) @(posedge clk);
        check({cal, done, saturated, trim, pixel.launch_en, count} === 12'b0, "outputs not clear in reset");
        #700 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        armed = 1'b1;

        // First search and operation
        step = "first search";
        search(250 + (INDEX * 290) % 3500);
        step = "idle after the first search";
        idle(8);
        step = "photon after the first search";
        counted_photon();

        case (SCENARIO)
            0: restart_in_operation();
            1: photon_before_cal();
            2: photon_during_search();
            3: photon_in_last_trial();
            4: reset_during_search();
            5: restart_during_search();
            6: clock_stopped_idle();
            7: clock_stopped_in_search();
        endcase
        repeat (4) @(posedge clk);
        step = {step, ", then a photon"};
        counted_photon();

        step = "whole sequence";
        check(!unknown_seen, $sformatf("an output unknown at %.3f ns, during %s", unknown_at / 1000.0, unknown_step));
        complete = 1'b1;
        tb_logic.finished += 1;
    end

endmodule

// ==============================================================================
// Every scenario on one line, each in a pixel of its own
// ==============================================================================

module logic_line #(
    parameter int  INDEX    = 0,
    parameter real CODE0_NS = 2.4,
    parameter real SCALE    = 1.0,
    parameter int  AIM      = -1,
    parameter int  PART     = 0,
    parameter int  PARTS    = 1
) ();

    for (genvar scenario = 0; scenario < 8; scenario++) begin : scenarios
        if ((INDEX + scenario) % PARTS == PART) begin : run
            logic_case #(
                .INDEX    (INDEX),
                .CODE0_NS (CODE0_NS),
                .SCALE    (SCALE),
                .AIM      (AIM),
                .SCENARIO (scenario)
            ) bench ();
        end
    end

endmodule

// ==============================================================================
// Spread of hold-off lines
// ==============================================================================

// The pixels are split into PARTS runs, which can share the machine's cores.
module tb_logic #(
    parameter int PART  = 0,
    parameter int PARTS = 1
);

    localparam int WATCHDOG_CYCLES = 1000;

    int   cases    = 0;
    int   finished = 0;
    int   checks   = 0;
    int   failures = 0;
    logic clock    = 1'b0;
    logic time_out = 1'b0;

    always #2000 clock = ~clock;

    // --------------------------------------------------------------------------
    // Grid of code-0 hold-off and line scale
    // --------------------------------------------------------------------------
    for (genvar row = 0; row < 7; row++) begin : code0
        for (genvar column = 0; column < 5; column++) begin : scale
            logic_line #(
                .INDEX    (row * 5 + column),
                .CODE0_NS (1.5 + 0.5 * row),
                .SCALE    (0.5 + 0.5 * column),
                .PART     (PART),
                .PARTS    (PARTS)
            ) line ();
        end
    end

    // --------------------------------------------------------------------------
    // Codes at and next to the rails and at the top bit
    // --------------------------------------------------------------------------
    logic_line #(.INDEX(35), .SCALE(1.0),  .AIM(0),   .PART(PART), .PARTS(PARTS)) aim_0   ();
    logic_line #(.INDEX(36), .SCALE(1.0),  .AIM(1),   .PART(PART), .PARTS(PARTS)) aim_1   ();
    logic_line #(.INDEX(37), .SCALE(0.6),  .AIM(63),  .PART(PART), .PARTS(PARTS)) aim_63  ();
    logic_line #(.INDEX(38), .SCALE(0.6),  .AIM(64),  .PART(PART), .PARTS(PARTS)) aim_64  ();
    logic_line #(.INDEX(39), .SCALE(0.45), .AIM(126), .PART(PART), .PARTS(PARTS)) aim_126 ();
    logic_line #(.INDEX(40), .SCALE(0.4),  .AIM(127), .PART(PART), .PARTS(PARTS)) aim_127 ();

    // --------------------------------------------------------------------------
    // End and figures
    // --------------------------------------------------------------------------
    initial begin
        int cycles;
        #10;
        for (cycles = 0; cycles < WATCHDOG_CYCLES && finished < cases; cycles++)
            @(posedge clock);
        if (finished < cases) begin
            time_out = 1'b1;
            #1;
        end
        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
