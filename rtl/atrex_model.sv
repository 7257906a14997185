// ============================================================================
// atrex_model.sv        real-number model of the Atrex converter
// ============================================================================

`timescale 1ns / 1ps

module atrex_model #(
    // Ladder taps, as fractions of VRH - VRL above VRL
    parameter real TAP_1    = 1.0 / 8.0,
    parameter real TAP_2    = 2.0 / 8.0,
    parameter real TAP_3    = 3.0 / 8.0,
    parameter real TAP_4    = 4.0 / 8.0,
    parameter real TAP_5    = 5.0 / 8.0,
    parameter real TAP_6    = 6.0 / 8.0,
    parameter real TAP_7    = 7.0 / 8.0,

    // Slice offsets, input referred (V)
    parameter real OFFSET_1 = 0.0,
    parameter real OFFSET_2 = 0.0,
    parameter real OFFSET_3 = 0.0,
    parameter real OFFSET_4 = 0.0,
    parameter real OFFSET_5 = 0.0,
    parameter real OFFSET_6 = 0.0,
    parameter real OFFSET_7 = 0.0,

    // Slice timing (ns), typical corner
    parameter real T_SAMPLE_P = 0.66,   // CLK rising to the sampling instant, taps 1 to 3
    parameter real T_SAMPLE_N = 0.25,   // same, taps 4 to 7
    parameter real T_FIRE     = 0.87,   // CLK rising to the latch firing edge
    parameter real T_DECIDE_P = 1.68,   // firing edge to Q, 1 mV input, taps 1 to 3
    parameter real T_DECIDE_N = 0.83,   // same, taps 4 to 7
    parameter real TAU_REGEN  = 0.07,   // latch regeneration time constant
    parameter real T_RESET    = 1.02,   // CLK falling to Q at its reset level
    parameter real T_WAKE     = 150.0,  // PD falling to the bias in its conducting state, fs_hot

    parameter real SUPPLY_MIN = 1.7     // V, below it every slice output is unknown
) (
    input  real  VDD,
    input  real  VSS,
    input  real  VIN,
    input  real  VRH,
    input  real  VRL,
    input  logic CLK,
    input  logic RST_N,
    input  logic PD,
    output logic D2,
    output logic D1,
    output logic D0
);

    // Reset levels of the slice outputs
    // The P slices (taps 1 to 3) reset low and the N slices (taps 4 to 7)
    // reset high, so a capture after the reset reads 1111000, code 7.
    localparam logic [7:1] RESET_LEVEL = 7'b1111000;

    logic [7:1] therm = RESET_LEVEL;

    // Threshold of slice k: tap plus offset
    function automatic real threshold(input int k);
        case (k)
            1:       return VRL + TAP_1 * (VRH - VRL) + OFFSET_1;
            2:       return VRL + TAP_2 * (VRH - VRL) + OFFSET_2;
            3:       return VRL + TAP_3 * (VRH - VRL) + OFFSET_3;
            4:       return VRL + TAP_4 * (VRH - VRL) + OFFSET_4;
            5:       return VRL + TAP_5 * (VRH - VRL) + OFFSET_5;
            6:       return VRL + TAP_6 * (VRH - VRL) + OFFSET_6;
            default: return VRL + TAP_7 * (VRH - VRL) + OFFSET_7;
        endcase
    endfunction

    // The slices sample after CLK rising, never before it
    initial
        if (T_SAMPLE_P < 0.0 || T_SAMPLE_N < 0.0)
            $fatal(1, "T_SAMPLE_P and T_SAMPLE_N must not be negative");

    function automatic real sample_delay(input int k);
        return (k <= 3) ? T_SAMPLE_P : T_SAMPLE_N;
    endfunction

    // Decision time after CLK rising
    // The latch takes TAU_REGEN longer for every factor e below 1 mV at its
    // input. A slice with exactly zero input never decides, and its output
    // stays at the reset level.
    function automatic real decision_delay(input int k, input real overdrive);
        real base;
        base = (k <= 3) ? T_DECIDE_P : T_DECIDE_N;
        if (overdrive >= 1.0e-3)
            return T_FIRE + base;
        return T_FIRE + base + TAU_REGEN * $ln(1.0e-3 / overdrive);
    endfunction

    // Bias state
    // PD turns the bias off at once. After PD falls the tails stay off for
    // T_WAKE, and until then no latch decides.
    // Only a fall from 1 counts, so that a PD tied low starts biased.
    real  awake_at = 0.0;
    logic pd_last  = 1'b0;

    always @(PD) begin
        if (pd_last === 1'b1 && PD === 1'b0)
            awake_at = $realtime + T_WAKE;
        pd_last = PD;
    end

    function automatic bit biased();
        return PD === 1'b0 && $realtime >= awake_at;
    endfunction

    // Comparator slices
    for (genvar k = 1; k <= 7; k++) begin : slice
        real difference;
        real delay;

        // A decision due before the sampling instant lands at that instant.
        always @(posedge CLK) begin
            #(sample_delay(k));
            difference = VIN - threshold(k);
            if ((VDD - VSS) < SUPPLY_MIN) begin
                therm[k] = 1'bx;
            end else if (difference != 0.0 && biased()) begin
                delay = decision_delay(k, (difference > 0.0) ? difference : -difference) - sample_delay(k);
                if (delay > 0.0)
                    #(delay);
                if (CLK === 1'b1 && PD === 1'b0)
                    therm[k] = (difference > 0.0);
            end
        end

        always @(negedge CLK) begin
            #(T_RESET);
            if (CLK === 1'b0)
                therm[k] = ((VDD - VSS) < SUPPLY_MIN) ? 1'bx : RESET_LEVEL[k];
        end

        // The clock generator holds every latch in reset while PD is high
        always @(posedge PD) begin
            #(T_RESET);
            if (PD === 1'b1)
                therm[k] = ((VDD - VSS) < SUPPLY_MIN) ? 1'bx : RESET_LEVEL[k];
        end
    end

    // Encoder, as synthesised for the chip
    logic [2:0] code;

    atrex_encoder encoder (
        .clk   (CLK),
        .rst_n (RST_N),
        .pd    (PD),
        .therm (therm),
        .code  (code)
    );

    assign {D2, D1, D0} = code;

endmodule
