// wessar logic testbench

module tb_logic;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real PERIOD = 2.5;
    localparam real T_CMP  = 0.3;
    localparam int  RUNS   = 5;

    // Clocks in which an output is high, one bit a clock
    localparam logic [15:0] SAMPLE_EARLY = 16'h0003;
    localparam logic [15:0] SAMPLE_LATE  = 16'h8001;
    localparam logic [15:0] CEN_EARLY    = (1 << 2) | (1 << 4) | (1 << 6) | (1 << 8) | 16'h7c00;
    localparam logic [15:0] CEN_LATE     = (1 << 1) | (1 << 3) | (1 << 5) | (1 << 7) | 16'h3e00;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic [2:0] PHASE = 3'd0;
    logic       Q = 1'b0;
    logic [3:0] LE = 4'd0;
    logic [3:0] LD = 4'd0;

    wire        SAMPLE;
    wire        CEN;
    wire  [3:0] ARM;
    wire  [3:0] SEL;
    wire  [7:0] E;
    wire  [7:0] D;
    wire  [8:0] DOUT;
    wire        DVALID;

    wessar_logic dut (.*);

    // Gather the outputs for the unknown check
    // Icarus 13 reports an unknown for $isunknown of a concatenation, so the
    // check takes this wire instead.
    wire [35:0] outputs = {SAMPLE, CEN, ARM, SEL, E, D, DOUT, DVALID};

    always #(PERIOD / 2) CLK = ~CLK;

    // Check bookkeeping
    int passed = 0;
    int failed = 0;
    int unknown = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            if (failed <= 20) $display("  FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Input levels in LSB, away from code thresholds
    real levels[] = '{0.4, -0.4, 127.6, -128.3, 255.3, -255.6, 37.7, -100.2,
                      300.0, -300.0, 7.5, -8.5, 15.49, 16.51, 200.9, -64.7};
    int  level_index = 0;

    function automatic int ideal_code(input real vin);
        int code;
        code = $floor(vin + 256.0);
        if (code < 0)   code = 0;
        if (code > 511) code = 511;
        return code;
    endfunction

    // Comparator and overlap latch stand-in
    // The DAC subtracts each moved capacitor from the held input. An overlapped
    // capacitor follows its latch while SEL is high and the register otherwise.
    // A latch that falls back to Q is final only after CLKC has fallen, which can
    // be later than the end of its evaluation clock, so LE and LD are unknown
    // from the decision until T_FINAL after the evaluation edge. A register that
    // takes a latch at the end of its evaluation clock then stores an unknown.
    localparam real T_FINAL = PERIOD + 0.2;

    real vin = 0.0;
    real held = 0.0;
    bit [3:0] armed_taken = 4'd0;
    bit [3:0] pending = 4'd0;
    bit [3:0] pending_value = 4'd0;

    function automatic real dac_level();
        real level;
        bit  enable;
        bit  decision;
        level = 0.0;
        for (int j = 0; j < 8; j++) begin
            enable   = E[j];
            decision = D[j];
            if (j < 4 && SEL[j]) begin
                enable   = LE[j];
                decision = LD[j];
            end
            if (enable) level += decision ? real'(1 << j) : -real'(1 << j);
        end
        return level;
    endfunction

    always @(posedge CLK)
        if (CEN === 1'b1) begin
            #(T_CMP);
            Q = (held - dac_level()) > 0.0;
            for (int j = 0; j < 4; j++)
                if (ARM[j] === 1'b1 && !armed_taken[j]) begin
                    armed_taken[j] = 1'b1;
                    pending[j] = 1'b1;
                    pending_value[j] = Q;
                    LE[j] = 1'bx;
                    LD[j] = 1'bx;
                end
        end

    // Settle the latches one clock after their decision
    always @(posedge CLK) begin
        #(T_FINAL - PERIOD);
        for (int j = 0; j < 4; j++)
            if (pending[j]) begin
                pending[j] = 1'b0;
                LE[j] = 1'b1;
                LD[j] = pending_value[j];
            end
    end

    always @(SAMPLE)
        if (SAMPLE === 1'b1) begin
            LE = 4'd0;
            LD = 4'd0;
            armed_taken = 4'd0;
            pending = 4'd0;
        end

    // Reference clock number
    // The first running clock follows the second rising edge after release.
    int  ref_clock = -1;
    int  edges_since_release = 0;
    bit  in_reset = 1'b1;
    bit  first_clock = 1'b0;
    bit  ref_whole = 1'b0;
    bit  ref_primed = 1'b0;
    logic [7:0] ref_enable = 8'd0;
    real t_release = 0.0;

    always @(posedge CLK) begin
        first_clock = 1'b0;
        if (in_reset) begin
            ref_clock = -1;
            edges_since_release = 0;
            ref_primed = 1'b0;
            ref_whole = 1'b0;
        end else begin
            edges_since_release++;
            if (edges_since_release == 2) begin
                ref_clock = 2 * PHASE;
                first_clock = 1'b1;
            end else if (edges_since_release > 2) begin
                if (ref_clock == 15 && ref_primed) ref_whole = 1'b1;
                ref_clock = (ref_clock + 1) % 16;

                // Track register enables
                case (ref_clock)
                    0:              ref_enable = 8'd0;
                    3, 5, 7, 9:     ref_enable[7 - (ref_clock - 3) / 2] = 1'b1;
                    12, 13, 14, 15: ref_enable[15 - ref_clock] = 1'b1;
                    default: ;
                endcase
            end
        end
    end

    always @(negedge CLK)
        if (ref_clock == 15) ref_primed = 1'b1;

    // Check outputs after each rising edge
    always @(posedge CLK) begin
        #0.2;
        if ($isunknown(outputs)) unknown++;
        check(!$isunknown(outputs), $sformatf("unknown output %b", outputs));
        if (in_reset || ref_clock < 0) begin
            check({SAMPLE, CEN, ARM, SEL} == 10'd0, "SAMPLE, CEN, ARM or SEL high in reset");
        end else begin
            check(SAMPLE == (!first_clock && SAMPLE_EARLY[ref_clock]), "SAMPLE, first half");
            check(CEN == (!first_clock && CEN_EARLY[ref_clock]), "CEN, first half");
            for (int j = 0; j < 4; j++) begin
                check(ARM[j] == (!first_clock && ref_clock == 13 - j), $sformatf("ARM[%0d]", j));
                check(SEL[j] == (!first_clock && ref_clock >= 13 - j && ref_clock <= 15 - j),
                      $sformatf("SEL[%0d]", j));

                // Hand over between equal levels in the last clock of SEL
                if (ref_whole && ref_clock == 15 - j)
                    check(E[j] === LE[j] && D[j] === LD[j],
                          $sformatf("register E/D[%0d] = %b%b, latch %b%b at the hand-over",
                                    j, E[j], D[j], LE[j], LD[j]));
            end
            check(DVALID == (ref_clock == 15 && ref_whole), "DVALID window");
            if (ref_whole) check(E == ref_enable, $sformatf("E = %b, expected %b", E, ref_enable));
        end
    end

    // Check the falling-edge outputs after each falling edge
    always @(negedge CLK) begin
        #0.2;
        if (in_reset || ref_clock < 0) begin
            check({SAMPLE, CEN} == 2'd0, "SAMPLE or CEN high in reset");
        end else begin
            check(SAMPLE == SAMPLE_LATE[ref_clock], "SAMPLE, second half");
            check(CEN == CEN_LATE[ref_clock], "CEN, second half");
        end
    end

    // Watch SAMPLE, comparator clocks and codes
    real t_sample_rise = -1.0;
    real sample_width = 0.0;
    int  clock_pulses = 0;
    int  expected[$];
    int  codes_seen = 0;
    int  first_valid_seen = 0;

    always @(posedge (CLK & CEN)) clock_pulses++;

    always @(posedge SAMPLE) begin
        t_sample_rise = $realtime;
        vin = levels[level_index % $size(levels)];
        level_index++;
    end

    always @(negedge SAMPLE) begin
        held = vin;
        if (!in_reset) begin
            sample_width = $realtime - t_sample_rise;
            clock_pulses = 0;
            if (t_sample_rise > t_release && sample_width > 2.0 * PERIOD - 0.01)
                expected.push_back(ideal_code(held));
        end
    end

    always @(posedge DVALID) begin : code_check
        int want;
        #0.1;
        check(t_sample_rise > t_release, "DVALID before any SAMPLE after release");
        check(sample_width > 2.0 * PERIOD - 0.01 && sample_width < 2.0 * PERIOD + 0.01,
              $sformatf("DVALID after a SAMPLE of %0.2f ns", sample_width));
        check(clock_pulses == 9, $sformatf("%0d comparator clocks in a conversion", clock_pulses));
        check(D == DOUT[8:1], "register and output code differ");
        if (expected.size() == 0) check(1'b0, "DVALID without a whole SAMPLE");
        else begin
            want = expected.pop_front();
            check(DOUT == want, $sformatf("code %0d, expected %0d", DOUT, want));
            codes_seen++;
        end
    end

    // Check outputs right after an asynchronous reset
    task automatic assert_reset();
        in_reset = 1'b1;
        RST_N = 1'b0;
        #0.05;
        check(outputs === {10'd0, 8'hff, 18'd0},
              "outputs not set to their reset values at once");
        expected.delete();
    endtask

    initial begin
        RST_N = 1'b1;
        #0.5;
        $display("asserting reset before the first clock");
        assert_reset();

        for (int p = 0; p < 8; p++) begin
            // Release reset between edges with a new PHASE
            PHASE = p[2:0];
            repeat (3) @(posedge CLK);
            #(0.4 + 0.1 * p);
            RST_N = 1'b1;
            in_reset = 1'b0;
            t_release = $realtime;

            // Run until RUNS codes have been checked
            codes_seen = 0;
            fork
                wait (codes_seen == RUNS);
                #(PERIOD * 16 * (RUNS + 3));
            join_any
            disable fork;
            check(codes_seen == RUNS, $sformatf("%0d of %0d codes seen", codes_seen, RUNS));
            $display("phase %0d: %0d codes checked, %0d passed, %0d failed so far",
                     p, codes_seen, passed, failed);

            // Cut a conversion with reset at a point that moves each time
            repeat (3 + 2 * p) @(posedge CLK);
            #0.9;
            assert_reset();
        end

        $display("unknown outputs after reset: %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "logic testbench failed");
        $finish;
    end

endmodule
