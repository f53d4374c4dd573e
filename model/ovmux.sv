// Overlap multiplexer with its capture latch

module ovmux #(
    parameter real T_FALLBACK = 1.15
) (
    input  logic op,
    input  logic on,
    input  logic q,
    input  logic qb,
    input  logic clkc,
    input  logic arm,
    input  logic clr,
    input  logic sel,
    input  logic re,
    input  logic rd,
    output logic e,
    output logic d,
    output logic le,
    output logic ld
);

    logic taken = 1'b0;
    logic value = 1'b0;

    // Take the first RZ output while armed
    always @(posedge op)
        if (arm && !clr && !taken) begin
            taken = 1'b1;
            value = 1'b1;
        end

    always @(posedge on)
        if (arm && !clr && !taken) begin
            taken = 1'b1;
            value = 1'b0;
        end

    // Fall back to Q/QB when CLKC falls unresolved
    // The fallback is final T_FALLBACK after CLKC falls, which at ss_cold ends
    // past the edge after the evaluation clock. The register must not take the
    // latch at that edge.
    always @(negedge clkc)
        if (arm && !clr && !taken) begin
            #(T_FALLBACK);
            if (!clr && !taken) begin
                taken = 1'b1;
                value = q & ~qb;
            end
        end

    // Clear while sampling
    always @(posedge clr) begin
        taken = 1'b0;
        value = 1'b0;
    end

    assign le = taken;
    assign ld = taken & value;

    // Pass the latch or the register to the driver
    assign e = sel ? le : re;
    assign d = sel ? ld : rd;

endmodule
