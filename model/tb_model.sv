// wessar model run

module tb_model;

    import model_pkg::*;

    localparam real PERIOD = 2.5;
    localparam real CONVERSION = 16 * PERIOD;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic [2:0] PHASE = 3'd0;
    wire  [8:0] DOUT;
    wire        DVALID;
    int         unresolved;

    params_t params;
    real     vcm_in = 0.0;
    real     amplitude = 0.0;
    real     frequency = 0.0;
    real     phase = 0.0;
    real     levels [$];
    int      codes = 0;
    int      level_index = 0;
    real     dc_p = 0.0;
    real     dc_n = 0.0;

    wessar_model u_channel (
        .CLK        (CLK),
        .RST_N      (RST_N),
        .PHASE      (PHASE),
        .params     (params),
        .dc_p       (dc_p),
        .dc_n       (dc_n),
        .amplitude  (amplitude),
        .frequency  (frequency),
        .phase      (phase),
        .DOUT       (DOUT),
        .DVALID     (DVALID),
        .unresolved (unresolved)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // Read the stimulus: a code count and either DC levels or one tone
    task automatic read_stimulus(input string path);
        int    fd;
        int    count;
        string key;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", key, value);
            if (count == -1) break;
            if (count != 2) $fatal(1, "garbled line in %s", path);
            case (key)
                "codes":     codes = int'(value);
                "vcm":       vcm_in = value;
                "amplitude": amplitude = value;
                "frequency": frequency = value;
                "phase":     phase = value;
                "level":     levels.push_back(value);
                default: $fatal(1, "unknown key %s in %s", key, path);
            endcase
        end
        $fclose(fd);
        if (codes <= 0) $fatal(1, "no code count in %s", path);
        if (levels.size() != 0 && levels.size() != codes)
            $fatal(1, "%0d levels for %0d codes", levels.size(), codes);
    endtask

    // Apply one DC level a conversion
    // A level holds until the code of its conversion is out, so each level is
    // sampled by exactly one conversion that raises DVALID.
    task automatic apply_level();
        real level;
        level = (level_index < levels.size()) ? levels[level_index] : 0.0;
        dc_p = vcm_in + level / 2.0;
        dc_n = vcm_in - level / 2.0;
    endtask

    // Write each valid code
    int fd_codes;
    int written = 0;

    always @(posedge DVALID) begin
        $fdisplay(fd_codes, "%0d", DOUT);
        written++;
        level_index++;
        apply_level();
        if (written == codes) begin
            $fclose(fd_codes);
            $display("codes = %0d", written);
            $display("unresolved = %0d", unresolved);
            $display("model done");
            $finish;
        end
    end

    initial begin
        string path;
        int    phase_value;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
        params = read_params(path);
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=FILE");
        read_stimulus(path);
        if ($value$plusargs("phase=%d", phase_value)) PHASE = phase_value[2:0];
        if (!$value$plusargs("codes=%s", path)) $fatal(1, "no +codes=FILE");
        fd_codes = $fopen(path, "w");
        if (fd_codes == 0) $fatal(1, "cannot write %s", path);
        apply_level();
        $display("converting %0d codes", codes);

        // Reset before the first clock, release between edges
        #0.5 RST_N = 1'b0;
        #(3 * PERIOD);
        RST_N = 1'b1;

        #((codes + 4) * CONVERSION);
        $fatal(1, "%0d of %0d codes after %0.0f ns", written, codes, $realtime);
    end

endmodule
