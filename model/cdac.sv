// Split capacitor array, one side

module cdac #(
    parameter bit SIDE_N = 1'b0
) (
    input  logic [7:0] e,
    input  logic [7:0] d,
    input  logic       sample,
    input  logic       clkc,
    input  real        weights [8],
    input  real        ctotal,
    input  real        residual [8],
    input  real        vrefp,
    input  real        vrefn,
    input  real        vcm,
    input  real        v_held,
    output real        v_dac,
    output real        v_top
);

    real bottom [8];
    real missing [8];
    real moved_at [8];
    real missing_total = 0.0;
    real t_evaluate = 0.0;

    initial
        for (int j = 0; j < 8; j++) begin
            bottom[j] = 0.0;
            missing[j] = 0.0;
            moved_at[j] = 0.0;
        end

    // Bottom plate of each bit
    // D high moves the P side to VREFN and the N side to VREFP, which lowers
    // TOPP - TOPN after a decision that it was positive.
    function automatic real plate(input bit enable, input bit decision);
        if (!enable) return vcm;
        return (decision ^ SIDE_N) ? vrefn : vrefp;
    endfunction

    // Redistribute the charge of each move
    // Outside sampling, the first decision after a move sees the fraction
    // residual[j] of its step still missing.
    always @(e or d or vcm or vrefp or vrefn) begin
        real level;
        real step;
        v_dac = 0.0;
        for (int j = 0; j < 8; j++) begin
            level = plate(e[j], d[j]);
            step = weights[j] * (level - bottom[j]) / ctotal;
            if (step != 0.0 && !sample) begin
                missing[j] += residual[j] * step;
                moved_at[j] = $realtime;
            end
            bottom[j] = level;
            v_dac += weights[j] * (level - vcm) / ctotal;
        end
        add_missing();
    end

    // Settle every move that a decision has already seen
    always @(posedge clkc) t_evaluate = $realtime;

    always @(negedge clkc or posedge sample) begin
        for (int j = 0; j < 8; j++)
            if (sample || moved_at[j] < t_evaluate) missing[j] = 0.0;
        add_missing();
    end

    task automatic add_missing();
        missing_total = 0.0;
        for (int j = 0; j < 8; j++) missing_total += missing[j];
    endtask

    assign v_top = v_held + v_dac - missing_total;

endmodule
