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
        real ktc;
        real offset;
        real noise;
        real hysteresis;
        real residual [8];
    } params_t;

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
