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

    localparam real PERIOD_NS      = 4.0;
    localparam int  PERIOD_PS      = 4000;
    localparam real OFFSET_NS      = CLOCK_TO_LAUNCH_NS + SETUP_NS - SCHMITT_NS;
    localparam real MARGIN_NS      = 0.006;
    localparam real HOLDOFF_TOL_NS = 0.006;
    localparam real RUNT_NS        = 1.0;
    localparam int  HOLD_PS        = 2 * PERIOD_PS;
    localparam int  CAL_PS         = 3 * PERIOD_PS;
    localparam int  IDLE_DONE_PS   = 24 * PERIOD_PS;
    localparam int  SEARCH_DONE_PS = 26 * PERIOD_PS;
    localparam int  OLD_DONE_PS    = 3 * PERIOD_PS;
    localparam int  GIVE_UP_PS     = 40 * PERIOD_PS;
    localparam int  LONG_HOLD_PS   = 40 * PERIOD_PS;
    localparam int  COUNT_CYCLES   = 10;
    localparam int  STOP_PS        = (6 + INDEX % 9) * PERIOD_PS;
    localparam int  SETTLE_PS      = 50;
    localparam int  LOG_SIZE       = 256;

    // Where the request that a search answers was taken
    localparam int  FROM_IDLE      = 0;
    localparam int  IN_SEARCH      = 1;
    localparam int  IN_GAP         = 2;

    // --------------------------------------------------------------------------
    // Placement of the line
    // --------------------------------------------------------------------------
    // The model's loop steps at 2 ps, so the code-0 hold-off is moved by at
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
    // Expected search, from the line as placed here
    // --------------------------------------------------------------------------
    function automatic real path_ns(input int code);
        return LINE_CODE0_NS + line_ns(code);
    endfunction

    function automatic bit shorter(input int code);
        return path_ns(code) + OFFSET_NS < PERIOD_NS;
    endfunction

    // Code after the first trials of a search. A bit set in forced is kept
    // whatever its path.
    function automatic logic [6:0] planned(input int trials, input logic [6:0] forced);
        logic [6:0] code, trial;
        code = 7'd0;
        for (int position = 6; position > 6 - trials; position--) begin
            trial = code | (7'd1 << position);
            if (shorter(trial) || forced[position])
                code = trial;
        end
        return code;
    endfunction

    function automatic logic [6:0] trial_code(input int trial, input logic [6:0] forced);
        return planned(trial, forced) | (7'd1 << (6 - trial));
    endfunction

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------
    int    expected;
    string step = "reset";
    bit    complete = 1'b0;

    task automatic check(input bit condition, input string what);
        tb_logic.checks += 1;
        tb_logic.kind_checks[SCENARIO] += 1;
        if (!condition) begin
            tb_logic.failures += 1;
            tb_logic.kind_failures[SCENARIO] += 1;
            $display("FAIL line %0d (code-0 hold-off %.3f ns, scale %.2f, code %0d), scenario %0d: %s: %s",
                     INDEX, LINE_CODE0_NS, SCALE, expected, SCENARIO, step, what);
        end
    endtask

    // --------------------------------------------------------------------------
    // Monitors
    // --------------------------------------------------------------------------
    int         launches       = 0;
    realtime    launch_at   [0:LOG_SIZE-1];
    logic [6:0] launch_code [0:LOG_SIZE-1];
    int         pulses         = 0;
    realtime    count_rose_at  = -1.0;
    int         gated_edges    = 0;
    realtime    gclk_rose_at   = -1.0;
    realtime    gclk_fell_at   = -1.0;
    realtime    shortest_high  = 1.0e12;
    realtime    shortest_low   = 1.0e12;
    int         done_rises     = 0;
    realtime    done_rose_at   = -1.0;
    realtime    longest_done   = 0.0;
    int         cal_falls      = 0;
    realtime    cal_rose_at    = -1.0;
    int         resets         = 0;
    realtime    sch_fell_at    = -1.0;
    real        holdoff_seen   = -1.0;
    realtime    start_rose_at  = -1.0;
    realtime    start_fell_at  = -1.0;
    realtime    stopped        = 0.0;
    int         request_done_rises;
    int         request_cal_falls;
    realtime    request_stopped;
    bit         armed          = 1'b0;
    bit         unknown_seen   = 1'b0;
    string      unknown_step;
    realtime    unknown_at;
    event       launched;

    // Launches as the front end makes them
    always @(negedge pixel.frontend.launch) begin
        if (launches < LOG_SIZE) begin
            launch_at[launches]   = $realtime;
            launch_code[launches] = trim;
        end
        launches += 1;
        -> launched;
    end

    // Gated clock phases
    always @(posedge pixel.gclk) begin
        gated_edges += 1;
        if (armed && gclk_fell_at >= 0.0 && $realtime - gclk_fell_at < shortest_low)
            shortest_low = $realtime - gclk_fell_at;
        gclk_rose_at = $realtime;
    end

    always @(negedge pixel.gclk) begin
        if (armed && gclk_rose_at >= 0.0 && $realtime - gclk_rose_at < shortest_high)
            shortest_high = $realtime - gclk_rose_at;
        gclk_fell_at = $realtime;
    end

    // Search outputs
    always @(posedge done) begin
        done_rises  += 1;
        done_rose_at = $realtime;
    end

    always @(negedge done)
        if (done_rose_at > start_rose_at && $realtime - done_rose_at > longest_done)
            longest_done = $realtime - done_rose_at;

    always @(posedge cal) cal_rose_at = $realtime;

    always @(negedge cal) cal_falls += 1;

    // Front end reset, and its hold-off outside calibration
    always @(negedge pixel.frontend.sch) sch_fell_at = $realtime;

    always @(posedge pixel.frontend.rst) begin
        resets += 1;
        if (!pixel.frontend.cal33 && sch_fell_at >= 0.0)
            holdoff_seen = ($realtime - sch_fell_at) / 1000.0;
    end

    // start, with the bench's own timing rules
    always @(posedge start) begin
        if (start_fell_at >= 0.0)
            check($realtime - start_fell_at >= HOLD_PS - 1,
                  $sformatf("bench raised start %.3f ns after it fell, under two periods",
                            ($realtime - start_fell_at) / 1000.0));
        start_rose_at      = $realtime;
        request_done_rises = done_rises;
        request_cal_falls  = cal_falls;
        request_stopped    = stopped;
        longest_done       = 0.0;
    end

    always @(negedge start)
        if (start_rose_at >= 0.0) begin
            check($realtime - start_rose_at >= HOLD_PS - 1,
                  $sformatf("bench held start for %.3f ns, under two periods", ($realtime - start_rose_at) / 1000.0));
            start_fell_at = $realtime;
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
            if ((^{cal, done, saturated, trim, count, pixel.launch_en, pixel.busy}) === 1'bx) begin
                unknown_seen = 1'b1;
                unknown_step = step;
                unknown_at   = $realtime;
            end
        end

    always @(posedge tb_logic.time_out)
        if (!complete)
            check(1'b0, $sformatf("sequence not finished within %0d cycles", tb_logic.WATCHDOG_CYCLES));

    // --------------------------------------------------------------------------
    // Start driver
    // --------------------------------------------------------------------------
    // A hold of 0 keeps start high until cal is seen high, and 300 ps more.
    int   start_hold = 0;
    event start_pulse;

    always @(start_pulse) begin
        realtime raised;
        raised = $realtime;
        start  = 1'b1;
        if (start_hold > 0)
            #(start_hold);
        else begin
            while (cal !== 1'b1 && $realtime - raised < CAL_PS + PERIOD_PS)
                @(negedge clk);
            #300;
        end
        start = 1'b0;
    end

    // --------------------------------------------------------------------------
    // Steps
    // --------------------------------------------------------------------------
    task automatic after_fall();
        @(negedge clk);
        #(SETTLE_PS);
    endtask

    task automatic wait_until(input realtime at);
        if (at > $realtime)
            #(at - $realtime);
    endtask

    task automatic fire_photon();
        photon = 1'b1;
        #100 photon = 1'b0;
    endtask

    task automatic raise_start(input int hold_ps);
        start_hold = hold_ps;
        -> start_pulse;
        #0;
    endtask

    task automatic stop_clock(input int duration_ps);
        stopped += duration_ps;
        running  = 1'b0;
        #(duration_ps) running = 1'b1;
    endtask

    // cal must rise within 3 periods of a start edge from IDLE, with done
    // and saturated cleared.
    task automatic await_cal();
        while (cal !== 1'b1 && $realtime - start_rose_at < CAL_PS + PERIOD_PS)
            after_fall();
        check(cal === 1'b1 && cal_rose_at > start_rose_at && cal_rose_at - start_rose_at <= CAL_PS,
              $sformatf("cal not high within %.1f periods of start", CAL_PS / 4000.0));
        check(done === 1'b0 && saturated === 1'b0, "done or saturated not cleared when cal rose");
    endtask

    // start is raised phase_ps after a falling edge of the bench clock.
    task automatic request(input int phase_ps, input int hold_ps);
        after_fall();
        #(phase_ps);
        raise_start(hold_ps);
        await_cal();
    endtask

    // A start edge during a search that reaches the search logic at rising
    // edge taken_at. The synchroniser takes start at the first rising edge
    // after it, and the request is acted on two rising edges later, so an
    // edge in the clock's high phase waits half a period more.
    task automatic restart(input realtime taken_at, input bit clock_high, input int offset_ps, input int hold_ps);
        wait_until(taken_at - (clock_high ? 12000 : 10000) + offset_ps);
        raise_start(hold_ps);
    endtask

    function automatic realtime taken(input realtime search_at, input int trial, input int phase);
        return search_at + (3 * trial + phase) * PERIOD_PS;
    endfunction

    task automatic await_launch(input int count_from, input int trial);
        realtime from;
        from = $realtime;
        while (launches - count_from <= trial && $realtime - from < GIVE_UP_PS)
            @(launched or negedge clk);
    endtask

    // --------------------------------------------------------------------------
    // Search against the bench's table
    // --------------------------------------------------------------------------
    // Waits for done after the last start edge (with busy low too, so that a
    // request still in the synchroniser is waited for), then reads the search
    // that answers it: the last trial of bit 6 launched after the edge and
    // the six that follow. A request taken in a search leaves one trial of
    // the interrupted search after the edge, and one that falls into the gap
    // after the last capture leaves done high on the old code first.
    task automatic expect_search(input int where, input logic [6:0] forced, input bit held);
        int         after, first, trials, interrupted, rises;
        logic [6:0] code, next;
        bit         in_order, kept, wanted;
        realtime    to_done, limit;
        string      seen, planned_codes, decision, stretched;

        expected = planned(7, forced);
        while (!(cal === 1'b0 && done === 1'b1 && (held || (start === 1'b0 && pixel.busy === 1'b0)))
               && $realtime - start_rose_at < GIVE_UP_PS + stopped - request_stopped)
            after_fall();
        check(cal === 1'b0 && done === 1'b1,
              $sformatf("done not set with cal low within %0d periods of the start edge", GIVE_UP_PS / PERIOD_PS));

        // Time to done, less any clock stop
        to_done = done_rose_at - start_rose_at - (stopped - request_stopped);
        limit   = (where == FROM_IDLE) ? IDLE_DONE_PS : SEARCH_DONE_PS;
        check(done_rose_at > start_rose_at && to_done <= limit,
              $sformatf("done %.2f periods after the start edge, limit %0d", to_done / PERIOD_PS, limit / PERIOD_PS));
        if (done_rose_at > start_rose_at) begin
            if (where == FROM_IDLE && to_done > tb_logic.worst_idle)
                tb_logic.worst_idle = to_done;
            if (where != FROM_IDLE && to_done > tb_logic.worst_search)
                tb_logic.worst_search = to_done;
        end

        rises = (where == IN_GAP) ? 2 : 1;
        check(done_rises - request_done_rises == rises,
              $sformatf("done rose %0d times after the start edge, %0d expected", done_rises - request_done_rises, rises));
        check(cal_falls - request_cal_falls == rises,
              $sformatf("cal fell %0d times after the start edge, %0d expected", cal_falls - request_cal_falls, rises));
        if (where == IN_GAP)
            check(longest_done <= OLD_DONE_PS,
                  $sformatf("done high %.2f periods on the old code, at most 3 expected", longest_done / PERIOD_PS));

        // Trials of the answering search
        after = 0;
        first = -1;
        for (int index = 0; index < launches && index < LOG_SIZE; index++)
            if (launch_at[index] > start_rose_at) begin
                after += 1;
                if (launch_code[index] == 7'd64)
                    first = index;
            end
        check(first >= 0, "no trial of bit 6 launched after the start edge");

        if (first >= 0) begin
            trials      = launches - first;
            interrupted = after - trials;
            check(trials == 7, $sformatf("%0d trials from the last trial of bit 6, 7 expected", trials));
            check(interrupted == ((where == IN_SEARCH) ? 1 : 0),
                  $sformatf("%0d trials of an interrupted search after the start edge, %0d expected",
                            interrupted, (where == IN_SEARCH) ? 1 : 0));

            in_order      = 1'b1;
            seen          = "";
            planned_codes = "";
            for (int trial = 0; trial < 7 && first + trial < launches && first + trial < LOG_SIZE; trial++) begin
                code          = launch_code[first + trial];
                in_order     &= (code == trial_code(trial, forced));
                seen          = {seen, $sformatf(" %0d", code)};
                planned_codes = {planned_codes, $sformatf(" %0d", trial_code(trial, forced))};
                next          = (trial < 6 && first + trial + 1 < launches) ? launch_code[first + trial + 1] : trim;
                kept          = next[6 - trial];
                wanted        = shorter(code) || forced[6 - trial];
                decision      = "cleared";
                stretched     = "";
                if (kept)
                    decision = "kept";
                if (forced[6 - trial])
                    stretched = " with the period stretched";
                check(kept === wanted,
                      $sformatf("bit %0d %s at trial code %0d, path and offset %.3f ns against %.1f ns%s",
                                6 - trial, decision, code, path_ns(code) + OFFSET_NS, PERIOD_NS, stretched));
            end
            check(in_order, $sformatf("trial codes%s, expected%s", seen, planned_codes));
        end

        check(trim === 7'(expected), $sformatf("code %0d, %0d expected", trim, expected));
        check(saturated === (expected == 0 || expected == 127),
              $sformatf("saturated %b at code %0d", saturated, trim));
        check(pixel.launch_en === 1'b0, "launch_en left high");
        check(pixel.frontend.rst === 1'b0, "front end reset high after done");
    endtask

    task automatic front_end_rests(input string when);
        check(pixel.frontend.rst === 1'b0, {"front end reset high ", when});
        check(pixel.frontend.launch === 1'b1, {"launch flop low ", when});
        check(pixel.frontend.early === 1'b0, {"early high ", when});
    endtask

    task automatic idle(input int cycles);
        int         edges;
        logic [6:0] held;
        held  = trim;
        edges = gated_edges;
        repeat (cycles) @(posedge clk);
        check(gated_edges == edges, $sformatf("%0d gated clock edges while idle", gated_edges - edges));
        check(trim === held && done === 1'b1 && cal === 1'b0 && pixel.busy === 1'b0,
              "code, done or busy not held while idle");
        front_end_rests("while idle");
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

    // Trial, phase (1 LAUNCH, 2 SAMPLE, 3 CAPTURE) and clock half at which a
    // start edge during a search is taken, over the 35 that the start rules
    // allow after a short first start. Bit 6 cannot be reached from there,
    // and bit 5 at R1 only from the low half.
    function automatic int combination(input int number);
        return (number % 35 < 18) ? number % 35 : number % 35 + 1;
    endfunction

    function automatic int offset_ps();
        return 400 + (INDEX * 370) % 1200;
    endfunction

    // --------------------------------------------------------------------------
    // Scenarios
    // --------------------------------------------------------------------------
    // start in the clock's high phase, with the gated clock stopped: the first
    // gated pulse is a whole high phase, cal rises within 3 periods, the
    // search gives the table's code, and nothing is counted.
    task automatic start_clock_high();
        int counted;
        step    = "start in the clock's high phase after done";
        counted = pulses;
        request(2000 + 300 + (INDEX * 170) % 1400, 0);
        expect_search(FROM_IDLE, 7'd0, 1'b0);
        expect_counts(counted, 0, "during the search");
        idle(4);
    endtask

    // A photon 1.5 to 5 ns after start, so its count pulse begins before cal
    // rises: counted once, and the search is unaffected.
    task automatic photon_before_cal();
        int counted;
        step    = "photon before cal rises";
        counted = pulses;
        after_fall();
        #250 raise_start(0);
        #(1500 + (INDEX % 8) * 500) fire_photon();
        await_cal();
        expect_search(FROM_IDLE, 7'd0, 1'b0);
        expect_counts(counted, 1, "for a photon whose count began before cal rose");
    endtask

    // A photon anywhere in a search: not counted, code unchanged.
    task automatic photon_during_search();
        int counted;
        step    = "photon during a search";
        counted = pulses;
        request(900, 0);
        repeat (1 + (INDEX * 7) % 15) @(posedge clk);
        #((INDEX * 530) % 4000) fire_photon();
        expect_search(FROM_IDLE, 7'd0, 1'b0);
        repeat (COUNT_CYCLES) @(posedge clk);
        expect_counts(counted, 0, "for a photon during the search");
    endtask

    // A photon 0.5 to 6.5 ns after the last launch, so the anode crosses the
    // Schmitt threshold while cal is high: reset through the hold-off path
    // once cal falls, not counted, code unchanged.
    task automatic photon_in_last_trial();
        int counted, base;
        step    = "photon in the last trial";
        counted = pulses;
        base    = launches;
        request(1300, 0);
        await_launch(base, 6);
        #(500 + (INDEX % 6) * 1200) fire_photon();
        expect_search(FROM_IDLE, 7'd0, 1'b0);
        repeat (COUNT_CYCLES) @(posedge clk);
        expect_counts(counted, 0, "for a photon of the last trial");
    endtask

    // rst_n in a trial (before its reset rises, while the reset is high
    // before the sample edge, or after the sample edge): every output low at
    // once, the front end back at rest with no reset stuck high and no reset
    // without a photon, then one photon counted once with the code-0
    // hold-off that rst_n left, and a search that gives the table's code.
    task automatic reset_in_trial();
        int      variant, trial, base, counted, resets_then;
        realtime sample_edge;
        real     widest, margin;

        step    = "rst_n during a trial";
        variant = INDEX % 3;
        trial   = INDEX % 7;

        // rst rises SHIFT_UP_NS - SETUP_NS - margin after the gated sample
        // edge, so only a trial kept by a wider margin has its reset high
        // before that edge, where rst_n must come.
        if (variant == 1) begin
            widest = 0.0;
            for (int index = 0; index < 7; index++) begin
                margin = PERIOD_NS - path_ns(trial_code(index, 7'd0)) - OFFSET_NS;
                if (margin > widest) begin
                    widest = margin;
                    trial  = index;
                end
            end
            if (widest < SHIFT_UP_NS - SETUP_NS + 0.1)
                variant = 2;
        end

        base = launches;
        request(2600, 0);
        await_launch(base, trial);
        sample_edge = gclk_rose_at + PERIOD_PS;
        case (variant)
            0: #300;
            1: begin
                @(posedge pixel.frontend.rst);
                check($realtime < sample_edge - 50, "bench placement: the trial's reset rose after the sample edge");
                wait_until(($realtime + sample_edge) / 2.0);
            end
            2: wait_until(sample_edge + 1500);
        endcase
        rst_n = 1'b0;
        resets_then = resets;
        #100;
        check({cal, done, saturated, trim, pixel.launch_en, pixel.busy} === 12'b0, "outputs not cleared by rst_n");
        repeat (2) @(posedge clk);
        #900 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        front_end_rests("after rst_n");

        step    = "photon after rst_n, no new search";
        counted = pulses;
        holdoff_seen = -1.0;
        check(resets == resets_then, $sformatf("%0d front end resets without a photon", resets - resets_then));
        after_fall();
        #1300 fire_photon();
        repeat (COUNT_CYCLES) @(posedge clk);
        expect_counts(counted, 1, "for one photon");
        check(trim === 7'd0, $sformatf("code %0d after rst_n, 0 expected", trim));
        check(holdoff_seen > path_ns(0) - HOLDOFF_TOL_NS && holdoff_seen < path_ns(0) + HOLDOFF_TOL_NS,
              $sformatf("hold-off %.3f ns, %.3f ns at code 0 expected", holdoff_seen, path_ns(0)));
        front_end_rests("after the photon");

        step = "search after rst_n";
        request(3100, 0);
        expect_search(FROM_IDLE, 7'd0, 1'b0);
    endtask

    // A start edge taken at a trial's R1, R2 or R3 (one such point a line,
    // over the lines), and then one taken at the last capture: cal stays
    // high, done stays low, and the code comes from seven trials launched
    // after the edge. Lines 35 to 40 restart twice, to reach the first trial
    // of a restarted search.
    task automatic restart_in_search();
        int      slot, trial, phase, done_from;
        bit      high;
        realtime search_at, first_taken;

        step      = "start asserted again during a search";
        done_from = done_rises;
        request(300, HOLD_PS);
        search_at = cal_rose_at;
        if (INDEX < 35) begin
            slot  = combination(INDEX);
            high  = slot / 18;
            phase = 1 + (slot % 18) / 6;
            trial = 1 + slot % 6;
            restart(taken(search_at, trial, phase), high, offset_ps(), 4 * PERIOD_PS);
        end else begin
            first_taken = taken(search_at, 1 + INDEX % 5, 1);
            restart(first_taken, 1'b0, 400, HOLD_PS);
            case ((INDEX - 35) % 3)
                0: restart(first_taken + 16000, 1'b0, 900, HOLD_PS);
                1: restart(first_taken + 20000, 1'b0, 900, HOLD_PS);
                2: restart(first_taken + 20000, 1'b1, 900, HOLD_PS);
            endcase
        end
        expect_search(IN_SEARCH, 7'd0, 1'b0);
        check(done_rises - done_from == 1, $sformatf("done rose %0d times from the first start edge, once expected",
                                                     done_rises - done_from));
        idle(2);

        step      = "start edge at the last capture";
        done_from = done_rises;
        request(300, HOLD_PS);
        restart(taken(cal_rose_at, 6, 3), INDEX % 2, offset_ps(), 4 * PERIOD_PS);
        expect_search(IN_SEARCH, 7'd0, 1'b0);
        check(done_rises - done_from == 1, $sformatf("done rose %0d times from the first start edge, once expected",
                                                     done_rises - done_from));
        idle(4);
    endtask

    // Clock stopped low and high while idle: code and done held, no gated
    // edge, and a search after it gives the table's code.
    task automatic clock_stopped_idle();
        step = "clock stopped low while idle";
        after_fall();
        stop_clock(STOP_PS + 1100);
        idle(4);
        step = "clock stopped high while idle";
        @(posedge clk);
        #(SETTLE_PS) stop_clock(STOP_PS + 2300);
        idle(4);
        step = "search after the clock stopped";
        request(400, 0);
        expect_search(FROM_IDLE, 7'd0, 1'b0);
    endtask

    // Clock stopped low after the sample edge of one trial, high after the
    // capture edge of a later one, and low between trials 5 and 6: the
    // compared periods are untouched, so the code is the table's.
    task automatic clock_stopped_in_search();
        int base;
        step = "clock stopped during a search";
        base = launches;
        request(1900, 0);
        fork
            begin
                await_launch(base, INDEX % 3);
                @(posedge clk);
                @(negedge clk);
                #(SETTLE_PS) stop_clock(STOP_PS);
                await_launch(base, 3 + INDEX % 2);
                @(posedge clk);
                @(posedge clk);
                #(SETTLE_PS) stop_clock(STOP_PS + 700);
                await_launch(base, 5);
                @(posedge clk);
                @(posedge clk);
                @(negedge clk);
                #(SETTLE_PS) stop_clock(STOP_PS);
            end
            expect_search(FROM_IDLE, 7'd0, 1'b0);
        join
    endtask

    // A start of exactly two periods taken at a trial's R1, R2 or R3 (one
    // point a line, over the lines): served at the next capture as a longer
    // one. Then one taken one or two periods after the last capture, so
    // that its edge is still in the synchroniser when the search ends (on
    // some lines start falls before cal does): done is high on the old code
    // for at most three periods, and the request is then served from IDLE.
    // Taken three periods after, its edge follows done and is a plain start
    // from IDLE.
    task automatic short_start();
        int slot, trial, phase, gap;
        bit high;

        step  = "short start during a search";
        request(300, HOLD_PS);
        slot  = combination(INDEX + 17);
        high  = slot / 18;
        phase = 1 + (slot % 18) / 6;
        trial = 1 + slot % 6;
        restart(taken(cal_rose_at, trial, phase), high, offset_ps(), HOLD_PS);
        expect_search(IN_SEARCH, 7'd0, 1'b0);
        idle(2);

        step = "short start at the end of a search";
        gap  = 1 + INDEX % 3;
        high = (INDEX / 3) % 2;
        request(300, HOLD_PS);
        restart(taken(cal_rose_at, 6, 3) + gap * PERIOD_PS, high, offset_ps(), HOLD_PS);
        expect_search((gap == 3) ? FROM_IDLE : IN_GAP, 7'd0, 1'b0);
        idle(4);
    endtask

    // start held high through the end of a search, from IDLE and as a
    // restart: no second search, done stays high, and the clock stops once
    // start falls.
    task automatic start_held();
        int done_from, launched_then;

        step      = "start held across the end of a search";
        done_from = done_rises;
        request(700, LONG_HOLD_PS);
        expect_search(FROM_IDLE, 7'd0, 1'b1);
        launched_then = launches;
        repeat (6) @(posedge clk);
        check(launches == launched_then && done === 1'b1 && cal === 1'b0 && done_rises - done_from == 1,
              "a second search while start was held");
        wait (start === 1'b0);
        repeat (4) @(posedge clk);
        idle(4);

        step      = "restart held across the end of a search";
        done_from = done_rises;
        request(300, HOLD_PS);
        restart(taken(cal_rose_at, 1 + INDEX % 6, 1 + INDEX % 3), 1'b0, offset_ps(), LONG_HOLD_PS);
        expect_search(IN_SEARCH, 7'd0, 1'b1);
        launched_then = launches;
        repeat (6) @(posedge clk);
        check(launches == launched_then && done === 1'b1 && cal === 1'b0 && done_rises - done_from == 1,
              "a third search while start was held");
        wait (start === 1'b0);
        repeat (4) @(posedge clk);
        idle(4);
    endtask

    // Clock stopped between the launch and the sample edge of one trial,
    // high before F1 or low after it. The stop lengthens the compared
    // period, so that trial reads its path as shorter and keeps its bit. The
    // search still ends after seven trials, with the code that follows from
    // that bit, and the next search with a running clock gives the table's
    // code.
    task automatic clock_stopped_in_trial();
        int base, trial;
        step  = "clock stopped between launch and sample";
        trial = INDEX % 7;
        base  = launches;
        request(1100, 0);
        fork
            begin
                await_launch(base, trial);
                if ((INDEX / 7) % 2 == 0)
                    @(negedge clk);
                #(SETTLE_PS) stop_clock(STOP_PS);
            end
            expect_search(FROM_IDLE, 7'd1 << (6 - trial), 1'b0);
        join
        idle(4);
        step = "search after the clock stopped in a trial";
        request(1500, 0);
        expect_search(FROM_IDLE, 7'd0, 1'b0);
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------
    initial begin
        // Both are driven from unknown at time zero, as by a reset controller.
        rst_n = 1'b0;
        start = 1'b0;
        tb_logic.cases += 1;
        #1;
        expected = planned(7, 7'd0);
        if (SCENARIO == 0)
            $display("line %0d: code-0 hold-off %.3f ns, step %.4f to %.4f ns, offset %.3f ns, code %0d",
                     INDEX, path_ns(0), path_ns(1) - path_ns(0), path_ns(127) - path_ns(126), OFFSET_NS,
                     expected);

        // Reset
        repeat (3) @(posedge clk);
        check({cal, done, saturated, trim, pixel.launch_en, pixel.busy, count} === 13'b0, "outputs not clear in reset");
        #700 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        armed = 1'b1;

        // First search and operation
        step = "first search";
        request(310 + (INDEX * 290) % 3500, 0);
        expect_search(FROM_IDLE, 7'd0, 1'b0);
        step = "idle after the first search";
        idle(8);
        step = "photon after the first search";
        counted_photon();

        case (SCENARIO)
            0:  start_clock_high();
            1:  photon_before_cal();
            2:  photon_during_search();
            3:  photon_in_last_trial();
            4:  reset_in_trial();
            5:  restart_in_search();
            6:  clock_stopped_idle();
            7:  clock_stopped_in_search();
            8:  short_start();
            9:  start_held();
            10: clock_stopped_in_trial();
        endcase
        repeat (4) @(posedge clk);
        step = {step, ", then a photon"};
        counted_photon();

        step = "whole sequence";
        check(!unknown_seen, $sformatf("an output unknown at %.3f ns, during %s", unknown_at / 1000.0, unknown_step));
        check(shortest_high >= PERIOD_PS / 2 - 1 && shortest_low >= PERIOD_PS / 2 - 1,
              $sformatf("gated clock phases of %.3f ns high and %.3f ns low, under 2 ns",
                        shortest_high / 1000.0, shortest_low / 1000.0));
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
    parameter int  PARTS    = 1,
    parameter int  KINDS    = 11
) ();

    for (genvar scenario = 0; scenario < KINDS; scenario++) begin : scenarios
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
    localparam int KINDS           = 11;

    int      cases        = 0;
    int      finished     = 0;
    int      checks       = 0;
    int      failures     = 0;
    int      kind_checks   [0:KINDS-1];
    int      kind_failures [0:KINDS-1];
    realtime worst_idle   = 0.0;
    realtime worst_search = 0.0;
    logic    clock        = 1'b0;
    logic    time_out     = 1'b0;

    always #2000 clock = ~clock;

    function automatic string kind_name(input int kind);
        case (kind)
            0:       return "start_clock_high";
            1:       return "photon_before_cal";
            2:       return "photon_in_search";
            3:       return "photon_last_trial";
            4:       return "reset_in_trial";
            5:       return "restart_in_search";
            6:       return "clock_stop_idle";
            7:       return "clock_stop_search";
            8:       return "short_start";
            9:       return "start_held";
            default: return "clock_stop_trial";
        endcase
    endfunction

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
        for (int kind = 0; kind < KINDS; kind++) begin
            $display("checks_%s = %0d", kind_name(kind), kind_checks[kind]);
            $display("failures_%s = %0d", kind_name(kind), kind_failures[kind]);
        end
        $display("done_from_idle_periods = %.2f", worst_idle / 4000.0);
        $display("done_from_search_periods = %.2f", worst_search / 4000.0);
        $finish;
    end

endmodule
