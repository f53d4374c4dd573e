// StrongARM comparator with its clock driver

module comparator #(
    parameter real T_D       = 0.5,
    parameter real T_RESOLVE = 0.4,
    parameter int  STREAM    = 3
) (
    input  logic clk,
    input  logic cen,
    input  real  v_inp,
    input  real  v_inn,
    input  int   seed,
    input  real  offset,
    input  real  noise,
    input  real  hysteresis,
    output logic clkc,
    output logic q,
    output logic qb,
    output logic op,
    output logic on,
    output int   unresolved
);

    import model_pkg::*;

    longint unsigned state;
    bit seeded = 1'b0;

    initial begin
        q = 1'b0;
        op = 1'b0;
        on = 1'b0;
        unresolved = 0;
    end

    // Drive CLKC
    // The delays only order events within a clock: CLKC rises after the
    // register has moved its capacitor, and a decision comes before CLKC falls.
    assign #(T_D) clkc = clk & cen;
    assign qb = ~q;

    // Evaluate on the rising edge of CLKC
    // An input inside the unresolved band leaves OP and ON low until CLKC
    // falls, and Q keeps the previous decision.
    always @(posedge clkc) begin
        real v_in;
        if (!seeded) state = seed_stream(seed, STREAM);
        seeded = 1'b1;
        v_in = v_inp - v_inn - offset + noise * gauss(state);
        if (v_in > -hysteresis && v_in < hysteresis) begin
            unresolved++;
        end else begin
            #(T_RESOLVE);
            q = v_in > 0.0;
            op = q;
            on = ~q;
        end
    end

    // Precharge the RZ outputs
    always @(negedge clkc) begin
        op = 1'b0;
        on = 1'b0;
    end

endmodule
