// Bootstrapped sampler, one side

module sampler #(
    parameter int STREAM = 1
) (
    input  logic sample,
    input  int   seed,
    input  real  tau,
    input  real  ktc,
    input  real  dc,
    input  real  amplitude,
    input  real  frequency,
    input  real  phase,
    input  real  v_dac,
    output real  v_held
);

    import model_pkg::*;

    localparam real TWO_PI = 6.283185307179586;

    // The state is the top plate less the array's term v_dac. It is continuous,
    // because a bottom-plate step moves the top plate by exactly its own v_dac
    // step, and while tracking it follows the input less v_dac with tau.
    longint unsigned state;
    bit  seeded = 1'b0;
    bit  tracking = 1'b0;
    real t_last = 0.0;
    real dc_seen = 0.0;
    real v_dac_seen = 0.0;

    initial v_held = 0.0;

    // One-pole response to the sine, less the array's term
    function automatic real target(input real t);
        real omega;
        real lag;
        omega = TWO_PI * frequency;
        lag = omega * tau;
        return dc_seen - v_dac_seen
             + amplitude / $sqrt(1.0 + lag * lag) * $sin(omega * t + phase - $atan(lag));
    endfunction

    // Read the time in seconds
    // The time is copied to a variable first, because the simulator (5.046)
    // rounds $realtime to whole nanoseconds inside a product.
    function automatic real now();
        real t;
        t = $realtime;
        return t * 1.0e-9;
    endfunction

    // Advance the track from t_last to now
    task automatic advance();
        real t;
        t = now();
        if (tau > 0.0)
            v_held = target(t) + (v_held - target(t_last)) * $exp(-(t - t_last) / tau);
        else
            v_held = target(t);
        t_last = t;
    endtask

    always @(posedge sample) begin
        t_last = now();
        tracking = 1'b1;
    end

    // Break the track at every step of the input or of the array
    always @(dc or v_dac) begin
        if (tracking) advance();
        dc_seen = dc;
        v_dac_seen = v_dac;
    end

    // Hold with a kT/C draw
    // The stream is seeded at its first draw, once the run's seed is read.
    always @(negedge sample) begin
        advance();
        if (!seeded) state = seed_stream(seed, STREAM);
        seeded = 1'b1;
        v_held += ktc * gauss(state);
        tracking = 1'b0;
    end

endmodule
