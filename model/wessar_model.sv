// wessar channel model

module wessar_model (
    input  logic             CLK,
    input  logic             RST_N,
    input  logic [2:0]       PHASE,
    input  model_pkg::params_t params,
    input  real              dc_p,
    input  real              dc_n,
    input  real              amplitude,
    input  real              frequency,
    input  real              phase,
    output logic [8:0]       DOUT,
    output logic             DVALID,
    output int               unresolved
);

    logic       SAMPLE;
    logic       CEN;
    logic [3:0] ARM;
    logic [3:0] SEL;
    logic [7:0] E;
    logic [7:0] D;
    logic [3:0] LE;
    logic [3:0] LD;
    logic       Q;
    logic       QB;
    logic       OP;
    logic       ON;
    logic       CLKC;

    // Bits at the reference drivers: C7..C4 from the register, C3..C0 from
    // their multiplexers
    logic [7:0] E_drv;
    logic [7:0] D_drv;

    real v_held_p;
    real v_held_n;
    real v_dac_p;
    real v_dac_n;
    real v_topp;
    real v_topn;

    wessar_logic u_logic (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .PHASE  (PHASE),
        .Q      (Q),
        .LE     (LE),
        .LD     (LD),
        .SAMPLE (SAMPLE),
        .CEN    (CEN),
        .ARM    (ARM),
        .SEL    (SEL),
        .E      (E),
        .D      (D),
        .DOUT   (DOUT),
        .DVALID (DVALID)
    );

    // Sample both sides
    sampler #(.STREAM(1)) u_sample_p (
        .sample    (SAMPLE),
        .seed      (params.seed),
        .tau       (params.tau),
        .ktc       (params.ktc),
        .dc        (params.vcm + params.gain * (dc_p - params.vcm)),
        .amplitude (params.gain * amplitude / 2.0),
        .frequency (frequency),
        .phase     (phase),
        .v_dac     (v_dac_p),
        .v_held    (v_held_p)
    );

    sampler #(.STREAM(2)) u_sample_n (
        .sample    (SAMPLE),
        .seed      (params.seed),
        .tau       (params.tau),
        .ktc       (params.ktc),
        .dc        (params.vcm + params.gain * (dc_n - params.vcm)),
        .amplitude (-params.gain * amplitude / 2.0),
        .frequency (frequency),
        .phase     (phase),
        .v_dac     (v_dac_n),
        .v_held    (v_held_n)
    );

    // Split arrays
    cdac #(.SIDE_N(1'b0)) u_dac_p (
        .e        (E_drv),
        .d        (D_drv),
        .sample   (SAMPLE),
        .clkc     (CLKC),
        .weights  (params.weights_p),
        .ctotal   (params.ctotal_p),
        .residual (params.residual),
        .vrefp    (params.vrefp),
        .vrefn    (params.vrefn),
        .vcm      (params.vcm),
        .v_held   (v_held_p),
        .v_dac    (v_dac_p),
        .v_top    (v_topp)
    );

    cdac #(.SIDE_N(1'b1)) u_dac_n (
        .e        (E_drv),
        .d        (D_drv),
        .sample   (SAMPLE),
        .clkc     (CLKC),
        .weights  (params.weights_n),
        .ctotal   (params.ctotal_n),
        .residual (params.residual),
        .vrefp    (params.vrefp),
        .vrefn    (params.vrefn),
        .vcm      (params.vcm),
        .v_held   (v_held_n),
        .v_dac    (v_dac_n),
        .v_top    (v_topn)
    );

    comparator u_comparator (
        .clk        (CLK),
        .cen        (CEN),
        .v_inp      (v_topp),
        .v_inn      (v_topn),
        .seed       (params.seed),
        .offset     (params.offset),
        .noise      (params.noise),
        .hysteresis (params.hysteresis),
        .clkc       (CLKC),
        .q          (Q),
        .qb         (QB),
        .op         (OP),
        .on         (ON),
        .unresolved (unresolved)
    );

    // Overlap multiplexers of C3..C0
    for (genvar j = 0; j < 4; j++) begin : g_mux
        ovmux u_mux (
            .op   (OP),
            .on   (ON),
            .q    (Q),
            .qb   (QB),
            .clkc (CLKC),
            .arm  (ARM[j]),
            .clr  (SAMPLE),
            .sel  (SEL[j]),
            .re   (E[j]),
            .rd   (D[j]),
            .e    (E_drv[j]),
            .d    (D_drv[j]),
            .le   (LE[j]),
            .ld   (LD[j])
        );
    end

    assign E_drv[7:4] = E[7:4];
    assign D_drv[7:4] = D[7:4];

endmodule
