// ==============================================================================
// tb_static_code.sv : model events at fixed codes, temperatures and supplies
// ==============================================================================

`timescale 1ps/1fs

module tb_static_code;

    logic       photon = 1'b0;
    logic [6:0] trim   = 7'd0;
    wire        early, count;
    string      sweep;
    int         code;
    real        level;

    duiq_frontend_model frontend (
        .photon    (photon),
        .clk       (1'b0),
        .cal       (1'b0),
        .launch_en (1'b0),
        .trim      (trim),
        .early     (early),
        .count     (count)
    );

    task automatic event_at(input logic [6:0] value);
        trim = value;
        #20000 photon = 1'b1;
        #100   photon = 1'b0;
        #30000;
    endtask

    // --------------------------------------------------------------------------
    // Sweeps
    // --------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("sweep=%s", sweep))
            sweep = "code";
        if (!$value$plusargs("code=%d", code))
            code = 0;

        if (sweep == "code") begin
            for (int value = 0; value < 128; value++) begin
                event_at(value);
                $display("point code=%0d holdoff_ns=%.4f dead_time_ns=%.4f quench_ns=%.4f",
                         value, frontend.holdoff_ns, frontend.dead_time_ns, frontend.quench_ns);
            end
        end else if (sweep == "temperature") begin
            for (level = -20.0; level <= 85.01; level += 5.0) begin
                frontend.temperature_c = level;
                event_at(code);
                $display("point temperature_c=%.1f holdoff_ns=%.4f", level, frontend.holdoff_ns);
            end
        end else if (sweep == "supply") begin
            for (level = 2.97; level <= 3.6301; level += 0.033) begin
                frontend.supply_v = level;
                event_at(code);
                $display("point supply_v=%.3f holdoff_ns=%.4f", level, frontend.holdoff_ns);
            end
        end else begin
            $fatal(1, "unknown sweep %s", sweep);
        end
        $finish;
    end

endmodule
