// ==============================================================================
// duiq_cal_cosim.sv : duiq_cal with vector ports for d_cosim
// ==============================================================================

`timescale 1ps/1ps

// d_cosim maps the first node of each list to the most significant bit, so
// the node lists of the instance read in the same order as these vectors.
//
//   vector         bits, most significant first
//   spice_in       early, start, rst_n, clk
//   spice_out      busy, saturated, done, trim[6:0], launch_en, cal

module duiq_cal_cosim (
    input  wire [3:0]  spice_in,
    output wire [11:0] spice_out
);

    duiq_cal calibration (
        .clk       (spice_in[0]),
        .rst_n     (spice_in[1]),
        .start     (spice_in[2]),
        .early     (spice_in[3]),
        .cal       (spice_out[0]),
        .launch_en (spice_out[1]),
        .trim      (spice_out[8:2]),
        .done      (spice_out[9]),
        .saturated (spice_out[10]),
        .busy      (spice_out[11])
    );

endmodule
