// wessar logic top

module wessar_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [2:0] PHASE,
    input  logic       Q,
    input  logic [3:0] LE,
    input  logic [3:0] LD,
    output logic       SAMPLE,
    output logic       CEN,
    output logic [3:0] ARM,
    output logic [3:0] SEL,
    output logic [7:0] E,
    output logic [7:0] D,
    output logic [8:0] DOUT,
    output logic       DVALID
);

    logic       run;
    logic       strobe_clear;
    logic       strobe_out;
    logic [3:0] strobe_msb;
    logic [3:0] strobe_lsb;

    phase_gen u_phase (
        .clk          (CLK),
        .rst_n        (RST_N),
        .phase        (PHASE),
        .run          (run),
        .sample       (SAMPLE),
        .cen          (CEN),
        .arm          (ARM),
        .sel          (SEL),
        .strobe_clear (strobe_clear),
        .strobe_msb   (strobe_msb),
        .strobe_lsb   (strobe_lsb),
        .strobe_out   (strobe_out)
    );

    sar_reg u_sar (
        .clk          (CLK),
        .run          (run),
        .strobe_clear (strobe_clear),
        .strobe_msb   (strobe_msb),
        .strobe_lsb   (strobe_lsb),
        .q            (Q),
        .le           (LE),
        .ld           (LD),
        .e            (E),
        .d            (D)
    );

    out_reg u_out (
        .clk          (CLK),
        .run          (run),
        .sample       (SAMPLE),
        .strobe_clear (strobe_clear),
        .strobe_out   (strobe_out),
        .d            (D[7:1]),
        .ld           (LD[0]),
        .q            (Q),
        .dout         (DOUT),
        .dvalid       (DVALID)
    );

endmodule
