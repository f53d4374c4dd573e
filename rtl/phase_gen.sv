// Phase generator

module phase_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] phase,
    output logic       run,
    output logic       sample,
    output logic       cen,
    output logic [3:0] arm,
    output logic [3:0] sel,
    output logic       strobe_clear,
    output logic [3:0] strobe_msb,
    output logic [3:0] strobe_lsb,
    output logic       strobe_out
);

    logic [1:0]  sync;
    logic        hold;
    logic [3:0]  count;
    logic [3:0]  count_next;
    logic [15:0] slot;
    logic [15:0] slot_next;

    // Synchronise reset release
    // hold is a separate copy of the inverted run flag, because the counter uses
    // it as a synchronous load while run drives asynchronous resets.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sync <= 2'b00;
            hold <= 1'b1;
        end else begin
            sync <= {sync[0], 1'b1};
            hold <= ~sync[0];
        end

    assign run = sync[1];

    // Count clocks from 2*PHASE
    // The count is reloaded on every edge while held, so an asynchronous release
    // of RST_N near an edge is harmless here.
    assign count_next = hold ? {phase, 1'b0} : count + 4'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= 4'd0;
        else        count <= count_next;

    // Decode this clock and the next
    always_comb begin
        slot = 16'd0;
        slot[count] = 1'b1;
        slot_next = 16'd0;
        slot_next[count_next] = 1'b1;
    end

    // Sample and comparator enable on the falling edge
    always_ff @(negedge clk or negedge run)
        if (!run) begin
            sample <= 1'b0;
            cen    <= 1'b0;
        end else begin
            sample <= slot[15] | slot[0];
            cen    <= slot[1] | slot[3] | slot[5] | slot[7] | (|slot[13:9]);
        end

    // Arm and select the overlap multiplexers
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            arm <= 4'd0;
            sel <= 4'd0;
        end else begin
            for (int j = 0; j < 4; j++) begin
                arm[j] <= slot[12 - j];
                sel[j] <= slot[12 - j] | slot[13 - j] | slot[14 - j];
            end
        end

    // Strobe the register at the end of each clock
    // An overlap latch is taken at the end of the clock after its evaluation
    // clock, because its fallback path only starts when CLKC falls and can end
    // after the evaluation clock does. The strobes are decoded one clock early
    // and registered beside the count, which keeps the decoder off the
    // comparator's path into the register.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            strobe_clear <= 1'b0;
            strobe_out   <= 1'b0;
            strobe_msb   <= 4'd0;
            strobe_lsb   <= 4'd0;
        end else begin
            strobe_clear <= slot_next[15];
            strobe_out   <= slot_next[14];
            for (int j = 0; j < 4; j++) begin
                strobe_msb[j] <= slot_next[8 - 2 * j];
                strobe_lsb[j] <= slot_next[14 - j];
            end
        end

endmodule
