// Model parameters and noise draws

package model_pkg;

    typedef struct {
        int  seed;
        real vrefp;
        real vrefn;
        real vcm;
        real weights_p [8];
        real weights_n [8];
        real ctotal_p;
        real ctotal_n;
        real tau;
        real gain;
        real ktc;
        real offset;
        real noise;
        real hysteresis;
        real residual [8];
    } params_t;

    // Read "key value" lines, each key of the list exactly once
    function automatic params_t read_params(input string path);
        params_t params;
        int      found [string];
        int      fd;
        int      count;
        int      j;
        string   key;
        string   stem;
        real     value;
        string   names [$];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", key, value);
            if (count == -1) break;
            if (count != 2) $fatal(1, "garbled line in %s after %0d keys", path, found.size());
            if (found.exists(key)) $fatal(1, "key %s given twice in %s", key, path);
            found[key] = 1;

            // Take the indexed keys, then the scalars
            stem = (key.len() == 9) ? key.substr(0, 7) : "";
            j = (key.len() == 9) ? key.substr(8, 8).atoi() : 0;
            if (stem != "" && (j > 7 || key != $sformatf("%s%0d", stem, j))) stem = "";
            if (stem == "weight_p")      params.weights_p[j[2:0]] = value;
            else if (stem == "weight_n") params.weights_n[j[2:0]] = value;
            else if (stem == "residual") params.residual[j[2:0]] = value;
            else case (key)
                "seed":       params.seed = int'(value);
                "vrefp":      params.vrefp = value;
                "vrefn":      params.vrefn = value;
                "vcm":        params.vcm = value;
                "ctotal_p":   params.ctotal_p = value;
                "ctotal_n":   params.ctotal_n = value;
                "tau":        params.tau = value;
                "gain":       params.gain = value;
                "ktc":        params.ktc = value;
                "offset":     params.offset = value;
                "noise":      params.noise = value;
                "hysteresis": params.hysteresis = value;
                default: $fatal(1, "unknown key %s in %s", key, path);
            endcase
        end
        $fclose(fd);

        // Check that every key was given
        names = '{"seed", "vrefp", "vrefn", "vcm", "ctotal_p", "ctotal_n", "tau", "gain", "ktc",
                  "offset", "noise", "hysteresis"};
        for (int k = 0; k < 8; k++) begin
            names.push_back($sformatf("weight_p%0d", k));
            names.push_back($sformatf("weight_n%0d", k));
            names.push_back($sformatf("residual%0d", k));
        end
        foreach (names[k])
            if (!found.exists(names[k])) $fatal(1, "key %s missing in %s", names[k], path);
        if (params.ctotal_p <= 0.0 || params.ctotal_n <= 0.0) $fatal(1, "ctotal must be positive in %s", path);
        return params;
    endfunction

    // Step a splitmix64 generator
    function automatic longint unsigned next_random(inout longint unsigned state);
        longint unsigned z;
        state += 64'h9e37_79b9_7f4a_7c15;
        z = state;
        z = (z ^ (z >> 30)) * 64'hbf58_476d_1ce4_e5b9;
        z = (z ^ (z >> 27)) * 64'h94d0_49bb_1331_11eb;
        return z ^ (z >> 31);
    endfunction

    // Draw a uniform number in (0, 1)
    function automatic real uniform(inout longint unsigned state);
        longint unsigned bits;
        bits = next_random(state) >> 11;
        return (real'(bits) + 0.5) / 9007199254740992.0;
    endfunction

    // Draw a unit normal number (Box-Muller)
    function automatic real gauss(inout longint unsigned state);
        real u1;
        real u2;
        u1 = uniform(state);
        u2 = uniform(state);
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Start one stream of draws per block from the run's seed
    function automatic longint unsigned seed_stream(input int seed, input int stream);
        longint unsigned state;
        state = {32'd0, seed} ^ (64'(stream) << 40);
        return next_random(state);
    endfunction

endpackage
