// ==============================================================================
// tb_model_bench.sv : model calibration and dead time at one corner
// ==============================================================================

`timescale 1ps/1fs

module tb_model_bench;

    localparam int CYCLE_LIMIT = 64;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       start  = 1'b0;
    logic       photon = 1'b0;
    wire        count, cal, done, saturated;
    wire  [6:0] trim;
    int         cycles = 0;
    int         counts = 0;

    duiq_pixel_model pixel (.*);

    always #2000 clk = ~clk;

    always @(posedge count) counts += 1;

    // --------------------------------------------------------------------------
    // Calibration, then one photon
    // --------------------------------------------------------------------------
    initial begin
        #20000 rst_n = 1'b1;
        #10000 start = 1'b1;

        while (!done && cycles < CYCLE_LIMIT) begin
            @(posedge clk);
            cycles += 1;
            if (cal)
                start = 1'b0;
        end
        if (!done)
            $fatal(1, "calibration did not end within %0d cycles", CYCLE_LIMIT);

        #20000 photon = 1'b1;
        #100   photon = 1'b0;
        #30000;

        if (counts != 1)
            $fatal(1, "%0d counts for one photon", counts);

        $display("model_code = %0d", trim);
        $display("model_saturated = %0d", saturated);
        $display("model_quench_ns = %.4f", pixel.frontend.quench_ns);
        $display("model_holdoff_ns = %.4f", pixel.frontend.holdoff_ns);
        $display("model_reset_ns = %.4f", pixel.frontend.reset_ns);
        $display("model_dead_time_ns = %.4f", pixel.frontend.dead_time_ns);
        $finish;
    end

endmodule
