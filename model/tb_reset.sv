// ==============================================================================
// tb_reset.sv : outputs known after reset with unknown inputs
// ==============================================================================

`timescale 1ps/1fs

module tb_reset;

    `include "duiq_model_params.svh"

    localparam int  RESET_CYCLES   = 8;
    localparam int  RELEASE_CYCLES = 4;
    localparam int  SEARCH_CYCLES  = 32;
    localparam real PERIOD_NS      = 4.0;

    // --------------------------------------------------------------------------
    // Inputs
    // --------------------------------------------------------------------------
    // The unknown set stays X until reset has been held, then runs. The
    // toggling set toggles from time zero at rates unrelated to the clock,
    // and only its clock runs on once reset has been held.
    logic rst_n;
    logic clock_unknown,  start_unknown,  early_unknown,  photon_unknown;
    logic clock_toggling, start_toggling, early_toggling, photon_toggling;
    bit   inputs_driven = 1'b0;

    initial begin
        rst_n           = 1'b0;
        clock_unknown   = 1'bx;
        start_unknown   = 1'bx;
        early_unknown   = 1'bx;
        photon_unknown  = 1'bx;
        clock_toggling  = 1'b0;
        start_toggling  = 1'b0;
        early_toggling  = 1'b0;
        photon_toggling = 1'b0;
    end

    always #2000 if (inputs_driven) clock_unknown = (clock_unknown === 1'b1) ? 1'b0 : 1'b1;
    always #2000 clock_toggling = ~clock_toggling;
    always #3100 if (!inputs_driven) start_toggling = ~start_toggling;
    always #1700 if (!inputs_driven) early_toggling = ~early_toggling;
    always #6900 if (!inputs_driven) photon_toggling = ~photon_toggling;

    // --------------------------------------------------------------------------
    // Devices
    // --------------------------------------------------------------------------
    wire       cal_a, launch_a, done_a, saturated_a, busy_a;
    wire [6:0] trim_a;
    wire       cal_b, launch_b, done_b, saturated_b, busy_b;
    wire [6:0] trim_b;
    wire       cal_c, done_c, saturated_c, count_c;
    wire [6:0] trim_c;
    wire       cal_d, done_d, saturated_d, count_d;
    wire [6:0] trim_d;

    duiq_cal logic_unknown (
        .clk       (clock_unknown),
        .rst_n     (rst_n),
        .start     (start_unknown),
        .early     (early_unknown),
        .cal       (cal_a),
        .launch_en (launch_a),
        .trim      (trim_a),
        .done      (done_a),
        .saturated (saturated_a),
        .busy      (busy_a)
    );

    duiq_cal logic_toggling (
        .clk       (clock_toggling),
        .rst_n     (rst_n),
        .start     (start_toggling),
        .early     (early_toggling),
        .cal       (cal_b),
        .launch_en (launch_b),
        .trim      (trim_b),
        .done      (done_b),
        .saturated (saturated_b),
        .busy      (busy_b)
    );

    duiq_pixel_model pixel_unknown (
        .clk       (clock_unknown),
        .rst_n     (rst_n),
        .start     (start_unknown),
        .photon    (photon_unknown),
        .count     (count_c),
        .cal       (cal_c),
        .done      (done_c),
        .saturated (saturated_c),
        .trim      (trim_c)
    );

    duiq_pixel_model pixel_toggling (
        .clk       (clock_toggling),
        .rst_n     (rst_n),
        .start     (start_toggling),
        .photon    (photon_toggling),
        .count     (count_d),
        .cal       (cal_d),
        .done      (done_d),
        .saturated (saturated_d),
        .trim      (trim_d)
    );

    // --------------------------------------------------------------------------
    // Launches
    // --------------------------------------------------------------------------
    // The bare logic launches on each rising edge with launch_en high, the
    // pixels where their front end's launch flop drops.
    int launches_a = 0;
    int launches_b = 0;
    int launches_c = 0;
    int launches_d = 0;

    always @(posedge clock_unknown)  if (launch_a === 1'b1) launches_a += 1;
    always @(posedge clock_toggling) if (launch_b === 1'b1) launches_b += 1;
    always @(negedge pixel_unknown.frontend.launch)  launches_c += 1;
    always @(negedge pixel_toggling.frontend.launch) launches_d += 1;

    // --------------------------------------------------------------------------
    // Expected codes
    // --------------------------------------------------------------------------
    // early is held low at the bare logic, so every trial is cleared and the
    // search ends at code 0, saturated. The pixels see no photon and end on
    // the longest code of the fitted line that is still shorter than one
    // period.
    function automatic int pixel_code();
        real units;
        int  code;
        code = 0;
        for (int candidate = 0; candidate < 128; candidate++) begin
            units = candidate;
            if (PATH_CODE0_NS + units * (LINE_NS_PER_CODE + units * (LINE_NS_PER_CODE2 + units * LINE_NS_PER_CODE3))
                + CLOCK_TO_LAUNCH_NS + SETUP_NS - SCHMITT_NS < PERIOD_NS)
                code = candidate;
        end
        return code;
    endfunction

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------
    int unknowns = 0;
    int checks   = 0;
    int failures = 0;

    task automatic known(input string device, input string stage, input string name, input logic [6:0] value,
                         input int width);
        checks += 1;
        if ($isunknown(value)) begin
            unknowns += 1;
            if (width == 1)
                $display("UNKNOWN %s %s: %s is %b", device, stage, name, value[0]);
            else
                $display("UNKNOWN %s %s: %s is %b", device, stage, name, value);
        end
    endtask

    task automatic searched(input string device, input logic cal, input logic done, input logic [6:0] trim,
                            input logic saturated, input int launches, input int code);
        checks += 1;
        if (cal !== 1'b0 || done !== 1'b1 || trim !== 7'(code) || saturated !== (code == 0 || code == 127)
            || launches != 7) begin
            failures += 1;
            $display("FAIL %s after a search: cal %b, done %b, code %0d (%0d expected), saturated %b, %0d launches",
                     device, cal, done, trim, code, saturated, launches);
        end
    endtask

    task automatic check_all(input string stage);
        known("duiq_cal, unknown inputs",   stage, "cal",       cal_a,                     1);
        known("duiq_cal, unknown inputs",   stage, "launch_en", launch_a,                  1);
        known("duiq_cal, unknown inputs",   stage, "trim",      trim_a,                    7);
        known("duiq_cal, unknown inputs",   stage, "done",      done_a,                    1);
        known("duiq_cal, unknown inputs",   stage, "saturated", saturated_a,               1);
        known("duiq_cal, unknown inputs",   stage, "busy",      busy_a,                    1);
        known("duiq_cal, toggling inputs",  stage, "cal",       cal_b,                     1);
        known("duiq_cal, toggling inputs",  stage, "launch_en", launch_b,                  1);
        known("duiq_cal, toggling inputs",  stage, "trim",      trim_b,                    7);
        known("duiq_cal, toggling inputs",  stage, "done",      done_b,                    1);
        known("duiq_cal, toggling inputs",  stage, "saturated", saturated_b,               1);
        known("duiq_cal, toggling inputs",  stage, "busy",      busy_b,                    1);
        known("pixel, unknown inputs",      stage, "cal",       cal_c,                     1);
        known("pixel, unknown inputs",      stage, "launch_en", pixel_unknown.launch_en,   1);
        known("pixel, unknown inputs",      stage, "trim",      trim_c,                    7);
        known("pixel, unknown inputs",      stage, "done",      done_c,                    1);
        known("pixel, unknown inputs",      stage, "saturated", saturated_c,               1);
        known("pixel, unknown inputs",      stage, "busy",      pixel_unknown.busy,        1);
        known("pixel, unknown inputs",      stage, "count",     count_c,                   1);
        known("pixel, toggling inputs",     stage, "cal",       cal_d,                     1);
        known("pixel, toggling inputs",     stage, "launch_en", pixel_toggling.launch_en,  1);
        known("pixel, toggling inputs",     stage, "trim",      trim_d,                    7);
        known("pixel, toggling inputs",     stage, "done",      done_d,                    1);
        known("pixel, toggling inputs",     stage, "saturated", saturated_d,               1);
        known("pixel, toggling inputs",     stage, "busy",      pixel_toggling.busy,       1);
        known("pixel, toggling inputs",     stage, "count",     count_d,                   1);
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------
    initial begin
        #(RESET_CYCLES * 4000 + 900);
        check_all("in reset");

        inputs_driven   = 1'b1;
        start_unknown   = 1'b0;
        early_unknown   = 1'b0;
        photon_unknown  = 1'b0;
        start_toggling  = 1'b0;
        early_toggling  = 1'b0;
        photon_toggling = 1'b0;
        #8000 rst_n = 1'b1;
        #(RELEASE_CYCLES * 4000);
        check_all("after reset");

        // One search each, and the outputs once more
        start_unknown  = 1'b1;
        start_toggling = 1'b1;
        #16000;
        start_unknown  = 1'b0;
        start_toggling = 1'b0;
        #(SEARCH_CYCLES * 4000);
        check_all("after a search");
        searched("duiq_cal, unknown inputs",  cal_a, done_a, trim_a, saturated_a, launches_a, 0);
        searched("duiq_cal, toggling inputs", cal_b, done_b, trim_b, saturated_b, launches_b, 0);
        searched("pixel, unknown inputs",     cal_c, done_c, trim_c, saturated_c, launches_c, pixel_code());
        searched("pixel, toggling inputs",    cal_d, done_d, trim_d, saturated_d, launches_d, pixel_code());

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_failures = %0d", failures);
        $finish;
    end

endmodule
