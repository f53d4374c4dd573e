// Output register

module out_reg (
    input  logic       clk,
    input  logic       run,
    input  logic       sample,
    input  logic       strobe_clear,
    input  logic       strobe_out,
    input  logic [7:1] d,
    input  logic       ld,
    input  logic       q,
    output logic [8:0] dout,
    output logic       dvalid
);

    logic whole;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            whole  <= 1'b0;
            dout   <= 9'd0;
            dvalid <= 1'b0;
        end else begin
            // Mark the first conversion that sampled from clock 15
            // SAMPLE is still high at the edge of clock 0 only if it rose at the
            // falling edge of clock 15, which a conversion cut by reset misses.
            if (strobe_clear && sample) whole <= 1'b1;

            // Load the code with D1 from its latch and D0 from the comparator
            // The register takes D1 at this same edge, so its own copy is not
            // ready yet.
            if (strobe_out) dout <= {d, ld, q};
            dvalid <= strobe_out & whole;
        end

endmodule
