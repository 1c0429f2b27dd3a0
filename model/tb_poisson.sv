// ==============================================================================
// tb_poisson.sv : model count rate under Poisson light
// ==============================================================================

`timescale 1ps/1fs

module tb_poisson;

    localparam int CYCLE_LIMIT = 64;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       start  = 1'b0;
    logic       photon = 1'b0;
    wire        count, cal, done, saturated;
    wire  [6:0] trim;

    int         photons, seed, counts = 0, cycles = 0;
    real        rate_mcps, first_ns, last_ns, gap_ns, uniform;

    duiq_pixel_model pixel (.*);

    always #2000 clk = ~clk;

    always @(posedge count) if (!cal) counts += 1;

    initial begin
        if (!$value$plusargs("rate_mcps=%f", rate_mcps) || !$value$plusargs("photons=%d", photons)
            || !$value$plusargs("seed=%d", seed))
            $fatal(1, "rate_mcps, photons and seed are needed");

        // Calibration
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

        // Exponential gaps from a seeded uniform draw
        #20000;
        counts = 0;
        first_ns = $realtime / 1000.0;
        for (int index = 0; index < photons; index++) begin
            uniform = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
            gap_ns = -$ln(uniform) * 1000.0 / rate_mcps;
            #(gap_ns * 1000.0) photon = 1'b1;
            #50 photon = 1'b0;
        end
        last_ns = $realtime / 1000.0;
        #50000;

        $display("code = %0d", trim);
        $display("dead_time_ns = %.4f", pixel.frontend.dead_time_ns);
        $display("photons = %0d", photons);
        $display("counts = %0d", counts);
        $display("span_ns = %.3f", last_ns - first_ns);
        $finish;
    end

endmodule
