// ==============================================================================
// tb_duiq_cal.sv : self-checking testbench of the trim search
// ==============================================================================

`timescale 1ps/1ps

module tb_duiq_cal;

    localparam real PERIOD_NS      = 4.0;
    localparam int  PERIOD_PS      = 4000;
    localparam int  CAL_PS         = 3 * PERIOD_PS;
    localparam int  IDLE_DONE_PS   = 24 * PERIOD_PS;
    localparam int  SEARCH_DONE_PS = 26 * PERIOD_PS;
    localparam int  GIVE_UP_CYCLES = 40;
    localparam int  CASES          = 10;

    logic       clock = 1'b0;
    logic       rst_n = 1'bx;
    logic       start = 1'bx;
    logic       early = 1'bx;
    logic       gate_latched = 1'b0;
    wire        gclk;
    wire        cal, launch_en, done, saturated, busy;
    wire  [6:0] trim;

    real        delay_offset, delay_step;
    logic       sample_due = 1'b0;
    logic       pending_early;
    int         launch_count = 0;
    int         passed = 0, failed = 0;
    bit         checking_x = 1'b0;
    bit         x_reported = 1'b0;

    // path delay = offset + step * code, in ns
    real        offsets [CASES] = '{1.0,  2.5,    0.5,  4.2,  3.9,
                                    1.2,  1.0,    2.0,  3.0,  1.3};
    real        steps   [CASES] = '{0.03, 0.0125, 0.02, 0.01, 0.2,
                                    0.022, 0.0237, 0.08, 0.0, 0.021};

    duiq_cal dut (
        .clk       (gclk),
        .rst_n     (rst_n),
        .start     (start),
        .early     (early),
        .cal       (cal),
        .launch_en (launch_en),
        .trim      (trim),
        .done      (done),
        .saturated (saturated),
        .busy      (busy)
    );

    // --------------------------------------------------------------------------
    // Bench clock and clock gate
    // --------------------------------------------------------------------------
    always #2000 clock = ~clock;

    always @* if (!clock) gate_latched = start | busy;

    assign gclk = clock & gate_latched;

    // --------------------------------------------------------------------------
    // Front end model
    // --------------------------------------------------------------------------
    // The decision is fixed at the launch edge and early is unknown until
    // 300 ps after the sample edge, so a capture on the wrong edge reads X.
    function automatic real path_delay(input logic [6:0] code);
        return delay_offset + delay_step * code;
    endfunction

    always @(posedge gclk) begin
        if (sample_due) begin
            sample_due <= 1'b0;
            early      <= #300 pending_early;
        end
        if (launch_en) begin
            pending_early = path_delay(trim) < PERIOD_NS;
            sample_due   <= 1'b1;
            early        <= 1'bx;
            launch_count += 1;
        end
    end

    int      done_count = 0;
    realtime done_rose_at, cal_rose_at;

    always @(posedge cal) cal_rose_at = $realtime;

    always @(posedge done) begin
        done_count  += 1;
        done_rose_at = $realtime;
    end

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed += 1;
        end else begin
            failed += 1;
            $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    function automatic int expected_code(input real offset, input real step);
        int code = 0;
        for (int candidate = 0; candidate < 128; candidate++)
            if (offset + step * candidate < PERIOD_NS)
                code = candidate;
        return code;
    endfunction

    always @(clock) begin
        if (checking_x && !x_reported &&
            (^{cal, launch_en, trim, done, saturated, busy}) === 1'bx) begin
            x_reported = 1'b1;
            check(1'b0, "output unknown");
        end
    end

    // --------------------------------------------------------------------------
    // One search
    // --------------------------------------------------------------------------
    // start is held through the end of the search, which must not start a
    // second one.
    task automatic run_search(input real offset, input real step);
        int      expected;
        int      cycles;
        bit      cal_seen;
        bit      finished;
        realtime started, cal_at, done_at;

        delay_offset = offset;
        delay_step   = step;
        expected     = expected_code(offset, step);
        launch_count = 0;
        cal_seen     = 1'b0;
        finished     = 1'b0;

        #1300 start = 1'b1;
        started = $realtime;

        for (cycles = 1; cycles <= GIVE_UP_CYCLES && !finished; cycles++) begin
            @(negedge clock);
            #1;
            if (cal && !cal_seen) begin
                cal_seen = 1'b1;
                cal_at   = cal_rose_at;
                check(!done && !saturated, "done and saturated clear when cal rises");
            end
            if (cal_seen && !cal && done) begin
                finished = 1'b1;
                done_at  = done_rose_at;
            end
        end

        check(cal_seen && cal_at - started <= CAL_PS,
              $sformatf("cal not high within %.1f periods of start", CAL_PS / 4000.0));
        check(finished && done_at - started <= IDLE_DONE_PS,
              $sformatf("done not set within %0d periods of start", IDLE_DONE_PS / PERIOD_PS));
        check(launch_count == 7, $sformatf("%0d launches, 7 expected", launch_count));
        check(trim == expected,
              $sformatf("offset %.4f ns, step %.4f ns: code %0d, %0d expected",
                        offset, step, trim, expected));
        check(saturated == (expected == 0 || expected == 127),
              $sformatf("saturated %b at code %0d", saturated, trim));

        #2300 start = 1'b0;
        repeat (4) @(posedge clock);
        check(!gate_latched && !cal && !launch_en && !busy && done, "idle with the clock stopped");
        check(trim == expected && launch_count == 7, "code or launches changed after start falls");
    endtask

    // A second start edge during a search, cycles falling edges after the
    // first start fell, held for hold_ps: served at the next capture, so one
    // launch of the interrupted search and seven of the new one follow it.
    task automatic run_restart(input real offset, input real step, input int cycles, input int phase_ps,
                               input int hold_ps);
        int      expected;
        int      launches_then;
        int      done_then;
        realtime restarted;

        delay_offset = offset;
        delay_step   = step;
        expected     = expected_code(offset, step);

        #1300 start = 1'b1;
        restarted = $realtime;
        while (!cal && $realtime - restarted < GIVE_UP_CYCLES * PERIOD_PS)
            @(negedge clock);
        #300 start = 1'b0;
        repeat (cycles) @(negedge clock);
        #(phase_ps) start = 1'b1;
        restarted     = $realtime;
        launches_then = launch_count;
        done_then     = done_count;
        #(hold_ps) start = 1'b0;

        while (!(done && !cal && !busy) && $realtime - restarted < GIVE_UP_CYCLES * PERIOD_PS)
            @(negedge clock);
        check(done && !cal && done_rose_at - restarted <= SEARCH_DONE_PS,
              $sformatf("restart %0d cycles in: done not set within %0d periods of the second start",
                        cycles, SEARCH_DONE_PS / PERIOD_PS));
        check(done_count - done_then == 1, $sformatf("restart %0d cycles in: done rose %0d times",
                                                     cycles, done_count - done_then));
        check(launch_count - launches_then == 8,
              $sformatf("restart %0d cycles in: %0d launches after the second start, 8 expected",
                        cycles, launch_count - launches_then));
        check(trim == expected, $sformatf("restart %0d cycles in: code %0d, %0d expected", cycles, trim, expected));
        repeat (4) @(posedge clock);
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------
    initial begin
        delay_offset = 1.0;
        delay_step   = 0.03;

        #100 rst_n = 1'b0;
        start = 1'b0;
        #10;
        check({cal, launch_en, trim, done, saturated, busy} === 12'b0, "reset state");
        checking_x = 1'b1;
        repeat (3) @(posedge clock);
        #700 rst_n = 1'b1;
        repeat (2) @(posedge clock);

        for (int index = 0; index < CASES; index++)
            run_search(offsets[index], steps[index]);

        // reset in the middle of a search
        #1300 start = 1'b1;
        repeat (10) @(posedge clock);
        check(cal, "search running before reset");
        #500 rst_n = 1'b0;
        #10;
        check({cal, launch_en, trim, done, saturated, busy} === 12'b0, "reset during a search");
        start = 1'b0;
        repeat (2) @(posedge clock);
        #700 rst_n = 1'b1;
        repeat (2) @(posedge clock);

        run_search(1.0, 0.03);
        run_search(2.5, 0.0125);

        // start again during a search, short and long
        run_restart(1.0,  0.03,   2,  700, 2 * PERIOD_PS);
        run_restart(2.5,  0.0125, 5,  2500, 2 * PERIOD_PS);
        run_restart(0.5,  0.02,   9,  1300, 4 * PERIOD_PS);
        run_restart(3.9,  0.2,    12, 3300, 2 * PERIOD_PS);
        run_restart(1.3,  0.021,  14, 900, 2 * PERIOD_PS);
        run_restart(2.0,  0.08,   16, 2900, 2 * PERIOD_PS);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
