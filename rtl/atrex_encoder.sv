// ============================================================================
// atrex_encoder.sv        thermometer to Gray to binary encoder
// ============================================================================

module atrex_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:1] therm,
    output logic [2:0] code
);

    // Input register
    // The comparators hold their decision while CLK is high and reset after
    // it falls, so the thermometer code is captured on the falling edge.
    logic [7:1] therm_q;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            therm_q <= '0;
        else
            therm_q <= therm;
    end

    // Gray code of the classic 3-bit flash
    // Each thermometer bit feeds one Gray bit, so a bubble or a metastable
    // comparator moves the code by at most one LSB.
    logic [2:0] gray;

    assign gray[2] = therm_q[4];
    assign gray[1] = therm_q[2] & ~therm_q[6];
    assign gray[0] = (therm_q[1] & ~therm_q[3]) | (therm_q[5] & ~therm_q[7]);

    // Gray to binary
    logic [2:0] binary;

    assign binary[2] = gray[2];
    assign binary[1] = gray[2] ^ gray[1];
    assign binary[0] = gray[2] ^ gray[1] ^ gray[0];

    // Output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= '0;
        else
            code <= binary;
    end

endmodule
