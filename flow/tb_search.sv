// ==============================================================================
// tb_search.sv : one calibration of duiq_cal, for its code and activity
// ==============================================================================

`timescale 1ns/1ps

module tb_search;

    localparam real PERIOD_NS = 4.0;

    // Front end path delay, offset + step * code
    localparam real OFFSET_NS = 1.9;
    localparam real STEP_NS   = 0.0775;

    logic       clock = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       early = 1'b0;
    logic       sample_due = 1'b0;
    logic       decision;
    wire        gclk;
    wire        cal, launch_en, done, saturated, busy;
    wire  [6:0] trim;
    string      vcd;
    int         expected;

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

    // A trial is early when the path at its code is shorter than the period.
    function automatic logic is_early(input int code);
        return OFFSET_NS + STEP_NS * code < PERIOD_NS;
    endfunction

    // --------------------------------------------------------------------------
    // Clock and kit clock gate
    // --------------------------------------------------------------------------
    always #(PERIOD_NS / 2) clock = ~clock;

    sky130_fd_sc_hd__dlclkp_1 gate (
        .CLK  (clock),
        .GATE (start | busy),
        .GCLK (gclk)
    );

    // --------------------------------------------------------------------------
    // Front end
    // --------------------------------------------------------------------------
    always @(posedge gclk) begin
        if (sample_due) begin
            sample_due <= 1'b0;
            early      <= #0.3 decision;
        end
        if (launch_en) begin
            decision   = is_early(trim);
            sample_due <= 1'b1;
        end
    end

    // --------------------------------------------------------------------------
    // Search
    // --------------------------------------------------------------------------
    // The dump covers the search alone, from start to done, because the
    // activity is averaged over the whole file.
    initial begin
        expected = 0;
        for (int code = 0; code < 128; code++)
            if (is_early(code)) expected = code;

        #10 rst_n = 1'b1;
        #11;

        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, dut);
        end
        start = 1'b1;
        wait (cal);
        @(posedge clock) #1 start = 1'b0;

        fork
            wait (done);
            #(40 * PERIOD_NS);
        join_any
        @(negedge clock);

        $display("expected: trim = %0d, saturated = %0d", expected, expected == 0 || expected == 127);
        if (!done) $display("no done within 40 cycles of start");
        else       $display("search done: trim = %0d, saturated = %0d", trim, saturated);
        $finish;
    end

endmodule
