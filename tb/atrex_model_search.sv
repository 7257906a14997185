// ============================================================================
// atrex_model_search.sv        bisection of the model's seven thresholds
// ============================================================================

`timescale 1ns / 1ps

module atrex_model_search #(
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
    parameter real T_SAMPLE_P = 0.66,
    parameter real T_SAMPLE_N = 0.25,
    parameter int  HALVINGS  = 12,

    // Ramp searches of taps 1 and 7, run when RAMPS is 1. Each ramp crosses
    // LEVEL_1 or LEVEL_7 (V) at RAMP_SLOPE (V/ns).
    parameter int  RAMPS      = 0,
    parameter real RAMP_SLOPE = 0.063,
    parameter real LEVEL_1    = 0.6,
    parameter real LEVEL_7    = 1.2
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
        .OFFSET_7 (OFFSET_7),
        .T_SAMPLE_P (T_SAMPLE_P), .T_SAMPLE_N (T_SAMPLE_N)
    ) dut (
        .VDD   (SUPPLY),
        .VSS   (0.0),
        .VIN   (vin),
        .VRH   (HIGH_REF),
        .VRL   (LOW_REF),
        .CLK   (clk),
        .RST_N (rst_n),
        .PD    (1'b0),
        .D2    (d2),
        .D1    (d1),
        .D0    (d0)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // One conversion
    // VIN moves on the falling edge, half a cycle from the sampling edge,
    // and the code is read just after the edge that registers it.
    task automatic convert(input real level, output int code);
        @(negedge clk);
        vin = level;
        @(posedge clk);
        read_code(level, code);
    endtask

    // Code registered on the next rising edge, read just after it
    // Icarus 13 reads $isunknown of a concatenation as 1, so the reduction
    // is compared with x instead.
    task automatic read_code(input real level, output int code);
        @(posedge clk);
        #1;
        if ((^{d2, d1, d0}) === 1'bx) begin
            $display("error: unknown code near VIN = %.6f V", level);
            $finish;
        end
        code = {d2, d1, d0};
    endtask

    // One conversion of a ramp
    // The ramp crosses level at cross_at (ns) after the sampling edge, and VIN
    // follows it in 1 ps steps from the falling edge before that edge until
    // 3 ns after it, which covers every sampling instant.
    localparam real RAMP_STEP = 0.001;
    localparam int  RAMP_STEPS = 13000;

    task automatic ramp_convert(input real level, input real slope, input real cross_at, output int code);
        real crossing;
        @(negedge clk);
        crossing = $realtime + PERIOD / 2.0 + cross_at;
        for (int step = 0; step < RAMP_STEPS; step++) begin
            vin = level + slope * ($realtime - crossing);
            #(RAMP_STEP);
        end
        read_code(level, code);
    endtask

    // Crossing time of a ramp (ns after CLK rising) at which the decision
    // of a tap flips. A rising ramp that crosses before the sampling instant
    // reads high, a falling one low.
    localparam real CROSS_EARLY = -1.2;
    localparam real CROSS_LATE  = 1.8;

    task automatic ramp_search(input int tap, input real level, input bit rising, output real found);
        real early, late, cross_at;
        int  code;
        early = CROSS_EARLY;
        late = CROSS_LATE;
        for (int step = 0; step < HALVINGS; step++) begin
            cross_at = (early + late) / 2.0;
            ramp_convert(level, rising ? RAMP_SLOPE : -RAMP_SLOPE, cross_at, code);
            if ((code >= tap) == rising)
                early = cross_at;
            else
                late = cross_at;
        end
        found = (early + late) / 2.0;
        if (early == CROSS_EARLY || late == CROSS_LATE) begin
            $display("error: the ramp across tap %0d flips outside %.1f ns to %.1f ns", tap,
                     CROSS_EARLY, CROSS_LATE);
            $finish;
        end
    endtask

    // Search
    // Each bracket runs half an LSB either side of the ideal tap, so the
    // neighbouring thresholds stay out of it unless one moves by 50 mV.
    real lsb, below, above, middle, found;
    int  code;

    initial begin
        // reset pulse away from the clock edges
        #(PERIOD / 8.0) rst_n = 1'b0;
        #(PERIOD / 8.0) rst_n = 1'b1;
        lsb = (HIGH_REF - LOW_REF) / 8.0;

        for (int tap = 1; tap <= 7; tap++) begin
            below = LOW_REF + (tap - 0.5) * lsb;
            above = LOW_REF + (tap + 0.5) * lsb;

            convert(below, code);
            if (code >= tap) begin
                $display("error: threshold %0d lies below %.6f V", tap, below);
                $finish;
            end
            convert(above, code);
            if (code < tap) begin
                $display("error: threshold %0d lies above %.6f V", tap, above);
                $finish;
            end

            for (int step = 0; step < HALVINGS; step++) begin
                middle = (below + above) / 2.0;
                convert(middle, code);
                if (code >= tap)
                    above = middle;
                else
                    below = middle;
            end
            $display("model_t%0d_v = %.7f", tap, (below + above) / 2.0);
        end

        if (RAMPS == 1) begin
            ramp_search(1, LEVEL_1, 1'b1, found);
            $display("model_cross_p_rise_ns = %.4f", found);
            ramp_search(1, LEVEL_1, 1'b0, found);
            $display("model_cross_p_fall_ns = %.4f", found);
            ramp_search(7, LEVEL_7, 1'b1, found);
            $display("model_cross_n_rise_ns = %.4f", found);
            ramp_search(7, LEVEL_7, 1'b0, found);
            $display("model_cross_n_fall_ns = %.4f", found);
        end
        $finish;
    end

endmodule
