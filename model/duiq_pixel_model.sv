// ==============================================================================
// duiq_pixel_model.sv : calibration logic around the front end model
// ==============================================================================

`timescale 1ps/1fs

module duiq_pixel_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       photon,
    output logic       count,
    output logic       cal,
    output logic       done,
    output logic       saturated,
    output logic [6:0] trim
);

    logic gate_enable = 1'b0;
    logic gclk;
    logic launch_en;
    logic early;
    logic busy;

    // --------------------------------------------------------------------------
    // Clock gate, as the kit's dlclkp
    // --------------------------------------------------------------------------
    always @(clk or start or busy) if (!clk) gate_enable = start | busy;

    assign gclk = clk & gate_enable;

    // --------------------------------------------------------------------------
    // Calibration logic and front end
    // --------------------------------------------------------------------------
    duiq_cal calibration (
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

    duiq_frontend_model frontend (
        .photon    (photon),
        .clk       (gclk),
        .cal       (cal),
        .launch_en (launch_en),
        .trim      (trim),
        .early     (early),
        .count     (count)
    );

endmodule
