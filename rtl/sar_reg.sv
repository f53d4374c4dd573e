// SAR register

module sar_reg (
    input  logic       clk,
    input  logic       run,
    input  logic       strobe_clear,
    input  logic [3:0] strobe_msb,
    input  logic [3:0] strobe_lsb,
    input  logic       q,
    input  logic [3:0] le,
    input  logic [3:0] ld,
    output logic [7:0] e,
    output logic [7:0] d
);

    // Hold every capacitor on a reference in reset. The first clear then drops
    // every E, which boosts the VCM switch gates before the first conversion.
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            e <= 8'hff;
            d <= 8'd0;
        end else begin
            // Take D8..D5 from the comparator
            // A bit's strobe and the clear never coincide. The strobe is tested
            // first, which keeps the clear off the comparator's path.
            for (int j = 0; j < 4; j++)
                if (strobe_msb[j]) begin
                    e[4 + j] <= 1'b1;
                    d[4 + j] <= q;
                end else if (strobe_clear) begin
                    e[4 + j] <= 1'b0;
                    d[4 + j] <= 1'b0;
                end

            // Take D4..D1 from the overlap latches
            for (int j = 0; j < 4; j++)
                if (strobe_clear) begin
                    e[j] <= 1'b0;
                    d[j] <= 1'b0;
                end else if (strobe_lsb[j]) begin
                    e[j] <= le[j];
                    d[j] <= ld[j];
                end
        end

endmodule
