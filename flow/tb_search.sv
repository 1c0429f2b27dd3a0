// ==============================================================================
// tb_search.sv : one calibration of the routed netlist, for activity
// ==============================================================================

`timescale 1ns/1ps

module tb_search;

    localparam real PERIOD_NS = 4.0;

    // path delay = offset + step * code, so that the search ends at code 27
    localparam real OFFSET_NS = 1.9;
    localparam real STEP_NS   = 0.0775;

    logic       clock = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       early = 1'b0;
    logic       gate_latched = 1'b0;
    logic       sample_due = 1'b0;
    logic       decision;
    wire        gclk;
    wire        cal, launch_en, done, saturated;
    wire  [6:0] trim;
    string      vcd;

    duiq_cal dut (
        .clk       (gclk),
        .rst_n     (rst_n),
        .start     (start),
        .early     (early),
        .cal       (cal),
        .launch_en (launch_en),
        .trim      (trim),
        .done      (done),
        .saturated (saturated)
    );

    // --------------------------------------------------------------------------
    // Clock and clock gate
    // --------------------------------------------------------------------------
    always #(PERIOD_NS / 2) clock = ~clock;

    always @* if (!clock) gate_latched = start | cal;

    assign gclk = clock & gate_latched;

    // --------------------------------------------------------------------------
    // Front end
    // --------------------------------------------------------------------------
    always @(posedge gclk) begin
        if (sample_due) begin
            sample_due <= 1'b0;
            early      <= #0.3 decision;
        end
        if (launch_en) begin
            decision   = OFFSET_NS + STEP_NS * trim < PERIOD_NS;
            sample_due <= 1'b1;
        end
    end

    // --------------------------------------------------------------------------
    // Search
    // --------------------------------------------------------------------------
    // The dump covers the search alone, from start to done, because the
    // activity is averaged over the whole file.
    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("FAIL: no +vcd= file given");
            $finish;
        end

        #10 rst_n = 1'b1;
        #11;

        $dumpfile(vcd);
        $dumpvars(0, dut);
        start = 1'b1;
        wait (cal);
        @(posedge clock) #1 start = 1'b0;

        fork
            wait (done);
            #(40 * PERIOD_NS);
        join_any
        @(negedge clock);

        if (!done) $display("FAIL: no done within 40 cycles of start");
        else       $display("search done: trim = %0d, saturated = %0d", trim, saturated);
        $finish;
    end

endmodule
