// wessar logic testbench around the model

module tb_logic_model;

    import model_pkg::*;

    localparam real PERIOD = 2.5;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic [2:0] PHASE = 3'd0;
    wire  [8:0] DOUT;
    wire        DVALID;
    int         unresolved;

    params_t params;
    real     dc_p = 0.6;
    real     dc_n = 0.6;
    real     vcm_in = 0.6;
    real     lsb = 1.0;

    wessar_model u_channel (
        .CLK        (CLK),
        .RST_N      (RST_N),
        .PHASE      (PHASE),
        .params     (params),
        .dc_p       (dc_p),
        .dc_n       (dc_n),
        .amplitude  (0.0),
        .frequency  (0.0),
        .phase      (0.0),
        .DOUT       (DOUT),
        .DVALID     (DVALID),
        .unresolved (unresolved)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // Check bookkeeping
    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("  FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Input level in LSB of the array
    real level = 0.0;
    int  tolerance = 0;

    task automatic apply(input real x, input int allowed);
        level = x;
        tolerance = allowed;
        dc_p = vcm_in + x * lsb / 2.0;
        dc_n = vcm_in - x * lsb / 2.0;
    endtask

    function automatic int ideal_code(input real x);
        int code;
        code = int'($floor(x)) + 256;
        if (code < 0) code = 0;
        if (code > 511) code = 511;
        return code;
    endfunction

    // Record what moved each capacitor
    // Each capacitor must move once a conversion. The record starts when a whole
    // SAMPLE falls with the logic running, and a reset voids it.
    logic [7:0] moved = 8'd0;
    logic [7:0] moved_d = 8'd0;
    bit         recording = 1'b0;
    real        t_sample_rise = 0.0;
    bit         whole_sample = 1'b0;

    always @(posedge u_channel.SAMPLE) begin
        t_sample_rise = $realtime;
        recording = 1'b0;
    end

    always @(negedge u_channel.SAMPLE) begin
        whole_sample = RST_N && ($realtime - t_sample_rise > 2.0 * PERIOD - 0.01);
        recording = whole_sample;
        moved = 8'd0;
        moved_d = 8'd0;
    end

    always @(negedge RST_N) begin
        recording = 1'b0;
        whole_sample = 1'b0;
    end

    always @(u_channel.E_drv or u_channel.D_drv)
        if (recording)
            for (int j = 0; j < 8; j++) begin
                if (!moved[j] && u_channel.E_drv[j]) begin
                    moved[j] = 1'b1;
                    moved_d[j] = u_channel.D_drv[j];
                end else if (moved[j] && (u_channel.E_drv[j] !== 1'b1 || u_channel.D_drv[j] !== moved_d[j])) begin
                    check(1'b0, $sformatf("C%0d moved again, E/D %b%b", j, u_channel.E_drv[j], u_channel.D_drv[j]));
                    moved_d[j] = u_channel.D_drv[j];
                end
            end

    // Check each code against its level and against what moved
    int  edges_since_release = 0;
    int  first_edge = -1;
    int  codes_seen = 0;

    always @(posedge CLK)
        if (RST_N) edges_since_release++;

    always @(posedge DVALID) begin
        int code;
        code = int'(DOUT);
        codes_seen++;
        if (first_edge < 0) first_edge = edges_since_release;
        check(RST_N === 1'b1, "DVALID in reset");
        check(whole_sample, "DVALID for a conversion without a whole SAMPLE");
        check(moved === 8'hff, $sformatf("DVALID with capacitors %b moved", moved));
        check(DOUT[8:1] === moved_d,
              $sformatf("DOUT %b, capacitors moved as %b", DOUT, moved_d));
        check(code >= ideal_code(level) - tolerance && code <= ideal_code(level) + tolerance,
              $sformatf("code %0d for %0.3f LSB, expected %0d", DOUT, level, ideal_code(level)));
    end

    // Wait for the next code, or fail after three conversions
    task automatic next_code(input string what);
        int count_before;
        count_before = codes_seen;
        for (int k = 0; k < 48 && codes_seen == count_before; k++) begin
            @(posedge CLK);
            #0.1;
        end
        check(codes_seen > count_before, $sformatf("no code for %s", what));
    endtask

    // Convert a list of levels, one conversion each
    // A level is applied at DVALID, before the next SAMPLE rises, so each
    // code belongs to the level applied at the DVALID before it.
    task automatic convert(input real levels [$], input int allowed, input string what);
        foreach (levels[k]) begin
            apply(levels[k], allowed);
            next_code(what);
        end
    endtask

    // Release reset between edges with a PHASE
    task automatic release_reset(input int phase_value);
        PHASE = phase_value[2:0];
        edges_since_release = 0;
        first_edge = -1;
        #0.4;
        RST_N = 1'b1;
    endtask

    initial begin
        string path;
        real   thresholds [$];
        real   levels [$];

        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
        params = read_params(path);
        lsb = (params.vrefp - params.vrefn) * params.weights_p[0] / params.ctotal_p;
        $display("one LSB is %0.4f mV, unresolved band %0.3f mV", lsb * 1e3, params.hysteresis * 1e3);

        #0.5 RST_N = 1'b0;
        repeat (3) @(posedge CLK);

        // Reset at every PHASE and cut a conversion each time
        // The counter runs from the second edge after release and starts at
        // 2*PHASE, and the first whole SAMPLE begins in clock 15, so the first
        // DVALID follows edge 33 - 2*PHASE.
        for (int p = 0; p < 8; p++) begin
            apply(-230.5 + 61.0 * p, 0);
            release_reset(p);
            next_code($sformatf("the first conversion at PHASE %0d", p));
            check(first_edge == 33 - 2 * p,
                  $sformatf("first DVALID at edge %0d after release at PHASE %0d, expected %0d",
                            first_edge, p, 33 - 2 * p));
            apply(-230.5 + 61.0 * p + 17.0, 0);
            next_code($sformatf("the second conversion at PHASE %0d", p));
            $display("phase %0d: first code %0d clocks after release, %0d checks, %0d failures",
                     p, first_edge, checks, failures);

            // Cut the next conversion at a clock that moves each time
            repeat (1 + 2 * p) @(posedge CLK);
            #0.9 RST_N = 1'b0;
            repeat (2) @(posedge CLK);
        end
        $display("reset at every PHASE: %0d checks, %0d failures", checks, failures);

        // Over-range inputs saturate
        apply(0.5, 0);
        release_reset(0);
        next_code("the first conversion after the reset test");
        levels = '{300.0, -300.0, 255.5, -255.5, 1000.0, -1000.0, 254.5, -254.5};
        convert(levels, 0, "an over-range level");
        $display("over-range levels: %0d checks, %0d failures", checks, failures);

        // Levels at the thresholds of D4..D1
        // A decision's thresholds lie at odd multiples of its capacitor's weight
        // below, so D4 (residue of C7..C4) flips at odd multiples of 16 LSB. Each
        // threshold is visited 0.2 mV either side and inside the unresolved band.
        for (int bit_index = 4; bit_index >= 1; bit_index--) begin
            real weight;
            weight = real'(1 << bit_index);
            thresholds = '{};
            for (int k = -3; k <= 3; k++) thresholds.push_back(weight * real'(2 * k + 1));
            levels = '{};
            foreach (thresholds[k]) begin
                levels.push_back(thresholds[k] + 0.2e-3 / lsb);
                levels.push_back(thresholds[k] - 0.2e-3 / lsb);
                levels.push_back(thresholds[k] + 0.4 * params.hysteresis / lsb);
                levels.push_back(thresholds[k] - 0.4 * params.hysteresis / lsb);
            end
            convert(levels, 1, $sformatf("a D%0d threshold", bit_index));
            $display("D%0d thresholds: %0d checks, %0d failures", bit_index, checks, failures);
        end

        $display("checks = %0d", checks);
        $display("unresolved = %0d", unresolved);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
