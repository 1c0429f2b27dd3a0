// ==============================================================================
// tb_duiq_cal.sv : self-checking testbench of the trim search
// ==============================================================================

`timescale 1ps/1ps

module tb_duiq_cal;

    localparam real PERIOD_NS   = 4.0;
    localparam int  CYCLE_LIMIT = 32;
    localparam int  CASES       = 10;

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
            (^{cal, launch_en, trim, done, saturated}) === 1'bx) begin
            x_reported = 1'b1;
            check(1'b0, "output unknown");
        end
    end

    // --------------------------------------------------------------------------
    // One search
    // --------------------------------------------------------------------------
    task automatic run_search(input real offset, input real step);
        int  expected;
        int  cycles;
        bit  cal_seen;
        bit  finished;

        delay_offset = offset;
        delay_step   = step;
        expected     = expected_code(offset, step);
        launch_count = 0;
        cal_seen     = 1'b0;
        finished     = 1'b0;

        #1300 start = 1'b1;

        for (cycles = 1; cycles <= 2 * CYCLE_LIMIT && !finished; cycles++) begin
            @(negedge clock);
            #1;
            if (cal && !cal_seen) begin
                cal_seen = 1'b1;
                check(!done && !saturated, "done and saturated clear when cal rises");
            end
            if (cal_seen && !cal && done)
                finished = 1'b1;
        end
        cycles -= 1;

        check(cal_seen, "cal rises");
        check(finished && cycles <= CYCLE_LIMIT,
              $sformatf("done after %0d cycles, limit %0d", cycles, CYCLE_LIMIT));
        check(launch_count == 7, $sformatf("%0d launches, 7 expected", launch_count));
        check(trim == expected,
              $sformatf("offset %.4f ns, step %.4f ns: code %0d, %0d expected",
                        offset, step, trim, expected));
        check(saturated == (expected == 0 || expected == 127),
              $sformatf("saturated %b at code %0d", saturated, trim));

        #2300 start = 1'b0;
        repeat (4) @(posedge clock);
        check(!gate_latched && !cal && !launch_en && done, "idle with the clock stopped");
        check(trim == expected, "code held after start falls");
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
        check({cal, launch_en, trim, done, saturated} === 11'b0, "reset state");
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
        check({cal, launch_en, trim, done, saturated} === 11'b0, "reset during a search");
        start = 1'b0;
        repeat (2) @(posedge clock);
        #700 rst_n = 1'b1;
        repeat (2) @(posedge clock);

        run_search(1.0, 0.03);
        run_search(2.5, 0.0125);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
