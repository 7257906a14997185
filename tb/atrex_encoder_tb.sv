// ============================================================================
// atrex_encoder_tb.sv        self-checking encoder and converter model testbench
// ============================================================================

`timescale 1ns / 1ps

module atrex_encoder_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam real PERIOD       = 20.0;      // ns, 50 MS/s
    localparam real VDD_V        = 1.8;
    localparam real VRL_V        = 0.5;
    localparam real VRH_V        = 1.3;
    localparam real LSB          = (VRH_V - VRL_V) / 8.0;

    // Every ramp sample lies half a step off the 1 mV grid of the thresholds
    localparam int  RAMP_SAMPLES = 1100;
    localparam real RAMP_START   = 0.35;      // V
    localparam real RAMP_STEP    = 1.0e-3;    // V

    // 511 cycles in 1024 samples, 24.95 MHz, driven past both ends
    localparam int  SINE_SAMPLES = 1024;
    localparam int  SINE_CYCLES  = 511;
    localparam real SINE_CENTER  = 0.9;       // V
    localparam real SINE_PEAK    = 0.45;      // V
    localparam real SINE_PHASE   = 0.1;       // rad

    // A sample nearer than this to a threshold is a stimulus error
    localparam real CLEARANCE    = 10.0e-6;   // V

    // Levels at the middle of codes 1 to 6 in turn, with PD pulsed three times
    localparam int  PD_SAMPLES   = 160;
    localparam int  PD_START     = RAMP_SAMPLES + SINE_SAMPLES;

    localparam int  SAMPLES      = RAMP_SAMPLES + SINE_SAMPLES + PD_SAMPLES;
    localparam int  REPORTED     = 10;

    // PD release to the first code, in CLK rising edges: two synchroniser
    // stages, the wake count, then the output register
    localparam int  SYNC_STAGES  = 2;
    localparam int  WAKE_CYCLES  = 16;
    localparam int  FIRST_EDGE   = SYNC_STAGES + WAKE_CYCLES + 1;
    localparam logic [7:1] SLICE_RESET = 7'b1111000;
    localparam int  CYCLE_LIMIT  = SAMPLES + 100;

    // ------------------------------------------------------------------------
    // Clock and watchdog
    // ------------------------------------------------------------------------

    logic clk = 1'b0;

    always #(PERIOD / 2.0) clk = ~clk;

    initial begin
        #(CYCLE_LIMIT * PERIOD);
        $fatal(1, "testbench did not finish within %0d cycles", CYCLE_LIMIT);
    end

    // ------------------------------------------------------------------------
    // Counters
    // ------------------------------------------------------------------------

    int encoder_checks      = 0;
    int encoder_mismatches  = 0;
    int ramp_checks         = 0;
    int ramp_mismatches     = 0;
    int sine_checks         = 0;
    int sine_mismatches     = 0;
    int reset_checks        = 0;
    int reset_mismatches    = 0;
    int pd_checks           = 0;
    int pd_mismatches       = 0;
    int known_checks        = 0;
    int unknown_outputs     = 0;
    int reported            = 0;

    function automatic int unknown_bits(input logic [2:0] value);
        int count = 0;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic report(input string text);
        if (reported < REPORTED)
            $display("error at %0.3f ns: %s", $realtime, text);
        reported++;
    endtask

    // ------------------------------------------------------------------------
    // Expected codes
    // ------------------------------------------------------------------------

    // Gray equations of the classic 3-bit flash, then Gray to binary, where
    // each binary bit is the parity of the Gray bits at and above it
    function automatic logic [2:0] expected_code(input logic [7:1] t);
        logic [2:0] gray;
        logic [2:0] binary;
        gray[2] = t[4];
        gray[1] = t[2] & ~t[6];
        gray[0] = (t[1] & ~t[3]) | (t[5] & ~t[7]);
        for (int bit_index = 0; bit_index < 3; bit_index++)
            binary[bit_index] = ^(gray >> bit_index);
        return binary;
    endfunction

    function automatic int ideal_code(input real vin);
        real level;
        level = $floor((vin - VRL_V) / LSB);
        if (level < 0.0)
            return 0;
        if (level > 7.0)
            return 7;
        return int'(level);
    endfunction

    // The equations above must give the count of ones on a true thermometer code
    initial begin
        logic [7:1] t;
        for (int ones = 0; ones <= 7; ones++) begin
            t = 7'((1 << ones) - 1);
            if (expected_code(t) != 3'($countones(t)))
                $fatal(1, "testbench equations give %0d for %0d ones", expected_code(t), $countones(t));
        end
    end

    // ------------------------------------------------------------------------
    // Encoder alone, every thermometer input
    // ------------------------------------------------------------------------

    logic       encoder_rst_n = 1'b1;
    logic       encoder_pd    = 1'b0;
    logic [7:1] therm         = '0;
    logic [2:0] code;

    atrex_encoder encoder (
        .clk   (clk),
        .rst_n (encoder_rst_n),
        .pd    (encoder_pd),
        .therm (therm),
        .code  (code)
    );

    task automatic check_encoder(input logic [7:1] applied);
        known_checks++;
        unknown_outputs += unknown_bits(code);
        encoder_checks++;
        if (code !== expected_code(applied)) begin
            encoder_mismatches++;
            report($sformatf("encoder input %b gives %b, expected %b", applied, code, expected_code(applied)));
        end
    endtask

    task automatic check_encoder_reset(input string when);
        known_checks++;
        unknown_outputs += unknown_bits(code);
        reset_checks++;
        if (code !== 3'd0) begin
            reset_mismatches++;
            report($sformatf("encoder code %b %s", code, when));
        end
    endtask

    task automatic run_encoder();
        logic [7:1] vectors [256];

        // Ascending, then descending, so each input follows two others
        for (int index = 0; index < 128; index++) begin
            vectors[index]       = 7'(index);
            vectors[255 - index] = 7'(index);
        end

        // Reset before the first clock edge, with code 7 at the input
        therm = '1;
        #3 encoder_rst_n = 1'b0;
        @(negedge clk);
        check_encoder_reset("during reset");

        // Released with CLK low, so the next rising edge registers the
        // input register's own reset value and not the code 7 at its input
        #5 encoder_rst_n = 1'b1;
        @(posedge clk);
        #2 check_encoder_reset("on the first edge after reset");

        // Each input is set 2 ns after CLK rising and read one cycle later
        therm = vectors[0];
        for (int index = 1; index < 256; index++) begin
            @(posedge clk);
            #2 check_encoder(vectors[index - 1]);
            therm = vectors[index];
        end
        @(posedge clk);
        #2 check_encoder(vectors[255]);
    endtask

    // ------------------------------------------------------------------------
    // Encoder power-down
    // ------------------------------------------------------------------------

    typedef enum int {HIGH_EARLY, HIGH_LATE, LOW_EARLY, LOW_LATE, RISING_EDGE, FALLING_EDGE} phase_t;

    task automatic check_encoder_pd(input logic [2:0] expected, input string when);
        known_checks++;
        unknown_outputs += unknown_bits(code);
        pd_checks++;
        if (code !== expected) begin
            pd_mismatches++;
            report($sformatf("encoder code %b %s, expected %b", code, when, expected));
        end
    endtask

    // Waits for a point in the given phase of CLK. A change on an edge is
    // made there by the caller with a nonblocking assignment, so the
    // registers see it just after the edge.
    task automatic wait_phase(input phase_t phase);
        case (phase)
            HIGH_EARLY:   begin @(posedge clk); #1; end
            HIGH_LATE:    begin @(posedge clk); #9.5; end
            LOW_EARLY:    begin @(negedge clk); #1; end
            LOW_LATE:     begin @(negedge clk); #9.5; end
            RISING_EDGE:  @(posedge clk);
            FALLING_EDGE: @(negedge clk);
        endcase
    endtask

    task automatic assert_encoder_pd(input phase_t phase);
        wait_phase(phase);
        encoder_pd <= 1'b1;
        #0.1 check_encoder_pd(3'd0, $sformatf("just after PD rose in phase %s", phase.name()));
    endtask

    task automatic release_encoder_pd(input phase_t phase);
        wait_phase(phase);
        encoder_pd <= 1'b0;
    endtask

    // Codes after a release, with the input held at applied: 000 after each
    // rising edge before first, and the input's code from first on. Each
    // is read 2 ns after the rising edge and again 2 ns after the falling one.
    task automatic check_release(input logic [7:1] applied, input int first, input string what);
        logic [2:0] expected;
        for (int edge_index = 1; edge_index <= first + 1; edge_index++) begin
            expected = (edge_index < first) ? 3'd0 : expected_code(applied);
            @(posedge clk);
            #2 check_encoder_pd(expected, $sformatf("%s, rising edge %0d", what, edge_index));
            @(negedge clk);
            #2 check_encoder_pd(expected, $sformatf("%s, falling edge %0d", what, edge_index));
        end
    endtask

    // Three edges of each kind with PD high, with the input at code 7
    task automatic check_asleep(input string what);
        repeat (3) begin
            @(posedge clk);
            #2 check_encoder_pd(3'd0, what);
            @(negedge clk);
            #2 check_encoder_pd(3'd0, what);
        end
    endtask

    task automatic run_encoder_pd();
        logic [7:1] inputs [6] = '{7'b0000001, 7'b0011111, 7'b1111111, 7'b0000111, 7'b0111111, 7'b0001111};
        string      what;

        // Asserted in each phase and released in each phase, six pairs in
        // which every phase is asserted and released once, then six more
        for (int shift = 0; shift < 2; shift++)
            for (int index = 0; index < 6; index++) begin
                phase_t asserted = phase_t'(index);
                phase_t released = phase_t'((index + 1 + 2 * shift) % 6);
                what = $sformatf("PD asserted %s, released %s", asserted.name(), released.name());
                therm = '1;
                assert_encoder_pd(asserted);
                check_asleep($sformatf("%s, PD high", what));
                therm = inputs[index];
                release_encoder_pd(released);
                check_release(inputs[index], FIRST_EDGE, what);
            end

        // A 3 ns pulse inside the low phase gives the whole count
        therm = 7'b0011111;
        @(negedge clk);
        #3 encoder_pd = 1'b1;
        #0.1 check_encoder_pd(3'd0, "during a short PD pulse");
        #2.9 encoder_pd = 1'b0;
        check_release(therm, FIRST_EDGE, "after a short PD pulse");

        // PD again during the count starts it afresh
        therm = 7'b0000011;
        assert_encoder_pd(LOW_EARLY);
        release_encoder_pd(LOW_LATE);
        repeat (10) begin
            @(posedge clk);
            #2 check_encoder_pd(3'd0, "in the count before PD rose again");
        end
        assert_encoder_pd(HIGH_LATE);
        release_encoder_pd(HIGH_EARLY);
        check_release(therm, FIRST_EDGE, "after PD rose again during the count");

        // With RST_N: asserted together, RST_N released first
        therm = 7'b0111111;
        @(negedge clk);
        #4 encoder_pd = 1'b1;
        encoder_rst_n = 1'b0;
        #0.1 check_encoder_pd(3'd0, "just after PD and RST_N fell together");
        check_asleep("with PD and RST_N asserted");
        wait_phase(HIGH_EARLY);
        encoder_rst_n = 1'b1;
        check_asleep("with RST_N released under PD");
        release_encoder_pd(LOW_EARLY);
        check_release(therm, FIRST_EDGE, "PD released after RST_N");

        // A reset pulse under PD leaves the count to PD
        therm = 7'b0000001;
        assert_encoder_pd(RISING_EDGE);
        @(negedge clk);
        #3 encoder_rst_n = 1'b0;
        #4 encoder_rst_n = 1'b1;
        check_asleep("after a reset pulse under PD");
        release_encoder_pd(FALLING_EDGE);
        check_release(therm, FIRST_EDGE, "PD released after a reset pulse under it");

        // PD released under RST_N: RST_N clears the count, and its release
        // 5 ns after CLK falls gives the input register's zeros on the next
        // rising edge and the input's code on the one after
        therm = 7'b0001111;
        assert_encoder_pd(HIGH_EARLY);
        #2 encoder_rst_n = 1'b0;
        check_asleep("with RST_N asserted under PD");
        release_encoder_pd(LOW_EARLY);
        check_asleep("with PD released under RST_N");
        @(negedge clk);
        #5 encoder_rst_n = 1'b1;
        check_release(therm, 2, "RST_N released after PD");

        // RST_N during the count ends it
        therm = 7'b0011111;
        assert_encoder_pd(LOW_LATE);
        release_encoder_pd(HIGH_LATE);
        repeat (6) begin
            @(posedge clk);
            #2 check_encoder_pd(3'd0, "in the count before RST_N");
        end
        @(negedge clk);
        #3 encoder_rst_n = 1'b0;
        #0.1 check_encoder_pd(3'd0, "just after RST_N fell in the count");
        #1.9 encoder_rst_n = 1'b1;
        check_release(therm, 2, "RST_N released in the count");
    endtask

    // ------------------------------------------------------------------------
    // Converter model, ramp then near-Nyquist sine
    // ------------------------------------------------------------------------

    real  vdd = VDD_V;
    real  vss = 0.0;
    real  vin = RAMP_START;
    real  vrh = VRH_V;
    real  vrl = VRL_V;
    logic model_rst_n = 1'b1;
    logic model_pd    = 1'b0;
    logic d2, d1, d0;

    atrex_model model (
        .VDD   (vdd),
        .VSS   (vss),
        .VIN   (vin),
        .VRH   (vrh),
        .VRL   (vrl),
        .CLK   (clk),
        .RST_N (model_rst_n),
        .PD    (model_pd),
        .D2    (d2),
        .D1    (d1),
        .D0    (d0)
    );

    real stimulus [SAMPLES];
    int  sample_index  = -1;
    bit  reset_seen    = 1'b0;
    real asserted_at   = 0.0;
    real released_at   = 0.0;

    initial begin
        real clearance;
        for (int n = 0; n < RAMP_SAMPLES; n++)
            stimulus[n] = RAMP_START + (n + 0.5) * RAMP_STEP;
        for (int n = 0; n < SINE_SAMPLES; n++)
            stimulus[RAMP_SAMPLES + n] = SINE_CENTER + SINE_PEAK
                * $sin(2.0 * 3.14159265358979 * SINE_CYCLES * n / SINE_SAMPLES + SINE_PHASE);
        for (int n = 0; n < PD_SAMPLES; n++)
            stimulus[PD_START + n] = VRL_V + (n % 6 + 1.5) * LSB;
        for (int n = 0; n < SAMPLES; n++)
            for (int k = 1; k <= 7; k++) begin
                clearance = stimulus[n] - (VRL_V + k * LSB);
                if (clearance < CLEARANCE && clearance > -CLEARANCE)
                    $fatal(1, "sample %0d (%f V) lies on threshold %0d", n, stimulus[n], k);
            end
    end

    real pd_fell_at    = -1.0;

    always @(negedge model_pd) pd_fell_at = $realtime;

    // Rising edges since PD fell, up to the one before this falling edge
    function automatic int wake_edges();
        if (pd_fell_at < 0.0)
            return FIRST_EDGE;
        return int'($ceil(($realtime - PERIOD / 2.0 - pd_fell_at) / PERIOD - 1.0e-6));
    endfunction

    always @(negedge model_rst_n) reset_seen = 1'b1;
    always @(posedge model_rst_n) released_at = $realtime;

    // Code check at CLK falling, for the sample taken two falling edges earlier
    task automatic check_model(input int index);
        logic [2:0] output_code;
        int         expected;
        bit         settled;
        output_code = {d2, d1, d0};
        if (!reset_seen)
            return;
        known_checks++;
        unknown_outputs += unknown_bits(output_code);

        // A reset asserted at this very edge is checked by its own task
        if (model_rst_n !== 1'b1) begin
            if (asserted_at == $realtime)
                return;
            reset_checks++;
            if (output_code !== 3'd0) begin
                reset_mismatches++;
                report($sformatf("model code %b during reset", output_code));
            end
            return;
        end

        // Power-down and the wake count give 000
        if (model_pd !== 1'b0 || wake_edges() < FIRST_EDGE) begin
            pd_checks++;
            if (output_code !== 3'd0) begin
                pd_mismatches++;
                report($sformatf("model code %b in power-down or its wake count", output_code));
            end
            return;
        end

        // Only samples whose whole path ran out of reset are compared
        settled = released_at < $realtime - 1.5 * PERIOD;
        if (index < 0 || !settled)
            return;
        expected = ideal_code(stimulus[index]);
        if (index >= PD_START) begin
            pd_checks++;
            if (output_code !== 3'(expected)) begin
                pd_mismatches++;
                report($sformatf("sample %0d (%f V) near PD gives %b, expected %0d", index - PD_START,
                                 stimulus[index], output_code, expected));
            end
        end else if (index < RAMP_SAMPLES) begin
            ramp_checks++;
            if (output_code !== 3'(expected)) begin
                ramp_mismatches++;
                report($sformatf("ramp sample %0d (%f V) gives %b, expected %0d", index, stimulus[index],
                                 output_code, expected));
            end
        end else begin
            sine_checks++;
            if (output_code !== 3'(expected)) begin
                sine_mismatches++;
                report($sformatf("sine sample %0d (%f V) gives %b, expected %0d", index - RAMP_SAMPLES,
                                 stimulus[index], output_code, expected));
            end
        end
    endtask

    // VIN moves at CLK falling, half a period away from the sampling edge
    task automatic run_model();
        for (int n = 0; n < SAMPLES + 2; n++) begin
            @(negedge clk);
            check_model(n - 2);
            if (n < SAMPLES) begin
                vin = stimulus[n];
                sample_index = n;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Model reset while running
    // ------------------------------------------------------------------------

    // The time is noted first, so a code check at the same edge can tell
    task automatic assert_reset();
        logic [2:0] output_code;
        asserted_at = $realtime;
        model_rst_n = 1'b0;
        #0.1;
        output_code = {d2, d1, d0};
        known_checks++;
        unknown_outputs += unknown_bits(output_code);
        reset_checks++;
        if (output_code !== 3'd0) begin
            reset_mismatches++;
            report($sformatf("model code %b just after reset", output_code));
        end
    endtask

    // After a release with CLK low, the next rising edge registers the
    // input register's reset value, code 0
    task automatic check_first_code();
        logic [2:0] output_code;
        @(posedge clk);
        #1 output_code = {d2, d1, d0};
        known_checks++;
        unknown_outputs += unknown_bits(output_code);
        reset_checks++;
        if (output_code !== 3'd0) begin
            reset_mismatches++;
            report($sformatf("model code %b on the first edge after reset", output_code));
        end
    endtask

    task automatic run_resets();
        // Power-up reset between edges, before the first clock edge
        #3 assert_reset();
        @(negedge clk);
        #5 model_rst_n = 1'b1;
        check_first_code();

        // Asserted at CLK rising, released 5 ns after a rising edge
        wait (sample_index == RAMP_SAMPLES + 200);
        @(posedge clk) assert_reset();
        repeat (3) @(posedge clk);
        #5 model_rst_n = 1'b1;

        // Asserted at CLK falling, released 5 ns after a falling edge
        wait (sample_index == RAMP_SAMPLES + 400);
        @(negedge clk) assert_reset();
        repeat (3) @(negedge clk);
        #5 model_rst_n = 1'b1;
        check_first_code();

        // Asserted with CLK high, released with CLK low
        wait (sample_index == RAMP_SAMPLES + 600);
        @(posedge clk);
        #7 assert_reset();
        repeat (2) @(negedge clk);
        #4 model_rst_n = 1'b1;
        check_first_code();

        // Asserted with CLK low, released with CLK high
        wait (sample_index == RAMP_SAMPLES + 800);
        @(negedge clk);
        #4 assert_reset();
        repeat (3) @(posedge clk);
        #6 model_rst_n = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Model power-down while running
    // ------------------------------------------------------------------------

    // The slices rest at their reset levels from T_RESET after PD rises
    task automatic check_slices_asleep();
        repeat (3) begin
            @(negedge clk);
            #2 known_checks++;
            pd_checks++;
            if (model.therm !== SLICE_RESET) begin
                pd_mismatches++;
                report($sformatf("model slices at %b with PD high", model.therm));
            end
        end
    endtask

    task automatic assert_model_pd(input phase_t phase);
        logic [2:0] output_code;
        wait_phase(phase);
        model_pd <= 1'b1;
        #0.1 output_code = {d2, d1, d0};
        known_checks++;
        unknown_outputs += unknown_bits(output_code);
        pd_checks++;
        if (output_code !== 3'd0) begin
            pd_mismatches++;
            report($sformatf("model code %b just after PD rose", output_code));
        end
    endtask

    task automatic run_model_pd();
        int     starts   [3] = '{PD_START + 10, PD_START + 60, PD_START + 110};
        phase_t asserted [3] = '{HIGH_LATE, RISING_EDGE, LOW_EARLY};
        phase_t released [3] = '{FALLING_EDGE, LOW_LATE, HIGH_EARLY};
        for (int index = 0; index < 3; index++) begin
            wait (sample_index == starts[index]);
            assert_model_pd(asserted[index]);
            check_slices_asleep();
            wait_phase(released[index]);
            model_pd <= 1'b0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Run and summary
    // ------------------------------------------------------------------------

    initial begin
        fork
            begin
                run_encoder();
                run_encoder_pd();
            end
            run_model();
            run_resets();
            run_model_pd();
        join

        $display("encoder_checks = %0d", encoder_checks);
        $display("ramp_checks = %0d", ramp_checks);
        $display("sine_checks = %0d", sine_checks);
        $display("reset_checks = %0d", reset_checks);
        $display("pd_checks = %0d", pd_checks);
        $display("known_checks = %0d", known_checks);
        $display("mismatches = %0d", encoder_mismatches + ramp_mismatches + sine_mismatches + reset_mismatches
                                         + pd_mismatches);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
