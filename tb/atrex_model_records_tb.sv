// ============================================================================
// atrex_model_records_tb.sv        ramp and sine records of the converter model
// ============================================================================

`timescale 1ns / 1ps

module atrex_model_records_tb #(
    parameter real TAP_1    = 1.0 / 8.0,
    parameter real TAP_2    = 2.0 / 8.0,
    parameter real TAP_3    = 3.0 / 8.0,
    parameter real TAP_4    = 4.0 / 8.0,
    parameter real TAP_5    = 5.0 / 8.0,
    parameter real TAP_6    = 6.0 / 8.0,
    parameter real TAP_7    = 7.0 / 8.0,
    parameter real OFFSET_1 = 0.0,
    parameter real OFFSET_2 = 0.0,
    parameter real OFFSET_3 = 0.0,
    parameter real OFFSET_4 = 0.0,
    parameter real OFFSET_5 = 0.0,
    parameter real OFFSET_6 = 0.0,
    parameter real OFFSET_7 = 0.0,
    parameter real VDD_V    = 1.8,
    parameter real VRL_V    = 0.5,
    parameter real VRH_V    = 1.3,
    parameter real PERIOD   = 20.0        // ns
);

    // ------------------------------------------------------------------------
    // Stimulus settings
    // ------------------------------------------------------------------------

    string record;
    string path;
    int    samples;
    int    cycles;
    real   start;
    real   stop;
    real   center;
    real   peak;
    real   phase;

    initial begin
        if (!$value$plusargs("record=%s", record) || !$value$plusargs("out=%s", path)
                || !$value$plusargs("samples=%d", samples) || samples < 2)
            $fatal(1, "give +record=ramp|sine, +out=FILE and +samples=N");
        if (record == "ramp") begin
            if (!$value$plusargs("start=%f", start) || !$value$plusargs("stop=%f", stop))
                $fatal(1, "a ramp needs +start=V and +stop=V");
        end else if (record == "sine") begin
            if (!$value$plusargs("cycles=%d", cycles) || !$value$plusargs("center=%f", center)
                    || !$value$plusargs("peak=%f", peak) || !$value$plusargs("phase=%f", phase))
                $fatal(1, "a sine needs +cycles=N, +center=V, +peak=V and +phase=RAD");
        end else begin
            $fatal(1, "unknown record %s", record);
        end
    end

    // Sample n; a ramp sample sits in the middle of its step
    function automatic real input_level(input int n);
        if (record == "ramp")
            return start + (stop - start) * (n + 0.5) / samples;
        return center + peak * $sin(2.0 * 3.14159265358979 * cycles * n / samples + phase);
    endfunction

    // ------------------------------------------------------------------------
    // Converter model
    // ------------------------------------------------------------------------

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    real  vdd   = VDD_V;
    real  vss   = 0.0;
    real  vin   = VRL_V;
    real  vrh   = VRH_V;
    real  vrl   = VRL_V;
    logic d2, d1, d0;

    always #(PERIOD / 2.0) clk = ~clk;

    atrex_model #(
        .TAP_1    (TAP_1),
        .TAP_2    (TAP_2),
        .TAP_3    (TAP_3),
        .TAP_4    (TAP_4),
        .TAP_5    (TAP_5),
        .TAP_6    (TAP_6),
        .TAP_7    (TAP_7),
        .OFFSET_1 (OFFSET_1),
        .OFFSET_2 (OFFSET_2),
        .OFFSET_3 (OFFSET_3),
        .OFFSET_4 (OFFSET_4),
        .OFFSET_5 (OFFSET_5),
        .OFFSET_6 (OFFSET_6),
        .OFFSET_7 (OFFSET_7)
    ) model (
        .VDD   (vdd),
        .VSS   (vss),
        .VIN   (vin),
        .VRH   (vrh),
        .VRL   (vrl),
        .CLK   (clk),
        .RST_N (rst_n),
        .PD    (1'b0),
        .D2    (d2),
        .D1    (d1),
        .D0    (d0)
    );

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    // VIN moves at CLK falling. The code read at a falling edge belongs to
    // the sample taken three half periods earlier, set two falling edges back.
    initial begin
        int  file;
        real level [$];

        #0;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(file, "# record %s", record);
        $fdisplay(file, "# samples %0d", samples);
        $fdisplay(file, "# vrl %.9f", VRL_V);
        $fdisplay(file, "# vrh %.9f", VRH_V);
        $fdisplay(file, "# period_ns %.6f", PERIOD);
        if (record == "sine")
            $fdisplay(file, "# cycles %0d", cycles);

        #3 rst_n = 1'b0;
        @(negedge clk);
        #5 rst_n = 1'b1;

        for (int n = 0; n < samples + 2; n++) begin
            @(negedge clk);
            if (n >= 2)
                $fdisplay(file, "%.9f %b", level.pop_front(), {d2, d1, d0});
            if (n < samples) begin
                vin = input_level(n);
                level.push_back(vin);
            end
        end
        $fdisplay(file, "# end");
        $fclose(file);
        $finish;
    end

endmodule
