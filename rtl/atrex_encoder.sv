// ============================================================================
// atrex_encoder.sv        thermometer to Gray to binary encoder
// ============================================================================

module atrex_encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [7:1] therm,
    output logic [2:0] code
);

    // ------------------------------------------------------------------------
    // Power-down and wake count
    // ------------------------------------------------------------------------

    localparam int WAKE_CYCLES = 16;

    // Reset of the synchroniser, the counter and the output register
    logic awake_n;

    assign awake_n = rst_n & ~pd;

    // Release of PD, synchronised to CLK rising
    logic [1:0] sync;

    always_ff @(posedge clk or negedge awake_n) begin
        if (!awake_n)
            sync <= '0;
        else
            sync <= {sync[0], 1'b1};
    end

    // Asleep is set by PD and cleared by RST_N, PD first. The clear is
    // gated by PD, so the flop never sees both at once.
    logic [3:0] count;
    logic       asleep;
    logic       counting;
    logic       woken;
    logic       clear;

    assign counting = asleep & sync[1];
    assign woken    = counting & (count == 4'(WAKE_CYCLES - 1));
    assign clear    = ~rst_n & ~pd;

    always_ff @(posedge clk or negedge awake_n) begin
        if (!awake_n)
            count <= '0;
        else if (counting)
            count <= count + 4'd1;
    end

    // The kit's set and clear flop is placed by name in synthesis, because
    // read_slang gives no flop with two asynchronous controls and the stock
    // flow does not map an asynchronous load.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dfbbp_1 asleep_flop (
        .CLK     (clk),
        .D       (asleep & ~woken),
        .SET_B   (~pd),
        .RESET_B (~clear),
        .Q       (asleep),
        .Q_N     ()
    );
`else
    always @(posedge clk or posedge pd or posedge clear) begin
        if (pd)
            asleep <= 1'b1;
        else if (clear)
            asleep <= 1'b0;
        else if (woken)
            asleep <= 1'b0;
    end
`endif

    // The input register is released by asleep, after CLK rising and half a
    // period before its own edge. The output register is released with PD,
    // which is safe because it registers the input register's zeros until
    // then.
    logic hold_n;

    assign hold_n = rst_n & ~asleep;

    // ------------------------------------------------------------------------
    // Input register
    // ------------------------------------------------------------------------

    // The comparators hold their decision while CLK is high and reset after
    // it falls, so the thermometer code is captured on the falling edge.
    logic [7:1] therm_q;

    always_ff @(negedge clk or negedge hold_n) begin
        if (!hold_n)
            therm_q <= '0;
        else
            therm_q <= therm;
    end

    // ------------------------------------------------------------------------
    // Gray and binary
    // ------------------------------------------------------------------------

    // Each thermometer bit feeds one Gray bit, so a bubble or a metastable
    // comparator moves the code by at most one LSB.
    logic [2:0] gray;

    assign gray[2] = therm_q[4];
    assign gray[1] = therm_q[2] & ~therm_q[6];
    assign gray[0] = (therm_q[1] & ~therm_q[3]) | (therm_q[5] & ~therm_q[7]);

    logic [2:0] binary;

    assign binary[2] = gray[2];
    assign binary[1] = gray[2] ^ gray[1];
    assign binary[0] = gray[2] ^ gray[1] ^ gray[0];

    // ------------------------------------------------------------------------
    // Output register
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge awake_n) begin
        if (!awake_n)
            code <= '0;
        else
            code <= binary;
    end

endmodule
