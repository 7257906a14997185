// ============================================================================
// atrex_model_density.sv        code density of the model on a slow ramp
// ============================================================================

`timescale 1ns / 1ps

module atrex_model_density #(
    parameter real SUPPLY    = 1.8,
    parameter real LOW_REF   = 0.5,
    parameter real HIGH_REF  = 1.3,
    parameter real TAP_1     = 1.0 / 8.0,
    parameter real TAP_2     = 2.0 / 8.0,
    parameter real TAP_3     = 3.0 / 8.0,
    parameter real TAP_4     = 4.0 / 8.0,
    parameter real TAP_5     = 5.0 / 8.0,
    parameter real TAP_6     = 6.0 / 8.0,
    parameter real TAP_7     = 7.0 / 8.0,
    parameter real OFFSET_1  = 0.0,
    parameter real OFFSET_2  = 0.0,
    parameter real OFFSET_3  = 0.0,
    parameter real OFFSET_4  = 0.0,
    parameter real OFFSET_5  = 0.0,
    parameter real OFFSET_6  = 0.0,
    parameter real OFFSET_7  = 0.0,
    parameter real START     = 0.5,
    parameter real STOP      = 1.3,
    parameter int  SAMPLES   = 4000
);

    localparam real PERIOD = 20.0;

    real  vin = 0.0;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic d2, d1, d0;

    atrex_model #(
        .TAP_1 (TAP_1), .TAP_2 (TAP_2), .TAP_3 (TAP_3), .TAP_4 (TAP_4),
        .TAP_5 (TAP_5), .TAP_6 (TAP_6), .TAP_7 (TAP_7),
        .OFFSET_1 (OFFSET_1), .OFFSET_2 (OFFSET_2), .OFFSET_3 (OFFSET_3),
        .OFFSET_4 (OFFSET_4), .OFFSET_5 (OFFSET_5), .OFFSET_6 (OFFSET_6),
        .OFFSET_7 (OFFSET_7)
    ) dut (
        .VDD   (SUPPLY),
        .VSS   (0.0),
        .VIN   (vin),
        .VRH   (HIGH_REF),
        .VRL   (LOW_REF),
        .CLK   (clk),
        .RST_N (rst_n),
        .D2    (d2),
        .D1    (d1),
        .D0    (d0)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    function automatic real level(input int sample);
        return START + (sample + 0.5) * (STOP - START) / SAMPLES;
    endfunction

    // Histogram
    int counts [8];

    task automatic record(input int sample);
        // Icarus 13 reads $isunknown of a concatenation as 1, so the
        // reduction is compared with x instead.
        if ((^{d2, d1, d0}) === 1'bx) begin
            $display("error: unknown code for sample %0d", sample);
            $finish;
        end
        counts[{d2, d1, d0}]++;
    endtask

    // Ramp
    // VIN steps on each falling edge, and the code of a sample is read
    // just after the rising edge that follows its own.
    initial begin
        foreach (counts[code]) counts[code] = 0;

        // reset pulse away from the clock edges
        #(PERIOD / 8.0) rst_n = 1'b0;
        #(PERIOD / 8.0) rst_n = 1'b1;

        @(negedge clk);
        vin = level(0);
        for (int sample = 0; sample < SAMPLES; sample++) begin
            @(posedge clk);
            #1;
            if (sample > 0)
                record(sample - 1);
            @(negedge clk);
            vin = level(sample + 1);
        end
        @(posedge clk);
        #1;
        record(SAMPLES - 1);

        foreach (counts[code])
            $display("count_code_%0d = %0d", code, counts[code]);
        $finish;
    end

endmodule
