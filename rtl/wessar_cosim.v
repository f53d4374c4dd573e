// wessar logic for d_cosim

// Split the output into two 18-bit halves, high half first. The ngspice 45
// shim for Verilator tests output bits with a 32-bit shift, so bits 32 and up
// of a wider port read back as bits 0 to 3. Ports of one C type keep their
// declaration order, so the A-device still lists dout[35] first, dout[0] last.
module wessar_cosim (
    input  [13:0] din,
    output [17:0] dout_high,
    output [17:0] dout_low
);

    wire [35:0] dout;

    assign {dout_high, dout_low} = dout;

    wessar_logic u_logic (
        .CLK    (din[9]),
        .RST_N  (din[13]),
        .PHASE  (din[12:10]),
        .Q      (din[8]),
        .LE     (din[7:4]),
        .LD     (din[3:0]),
        .SAMPLE (dout[35]),
        .CEN    (dout[34]),
        .ARM    (dout[33:30]),
        .SEL    (dout[29:26]),
        .E      (dout[25:18]),
        .D      (dout[17:10]),
        .DOUT   (dout[9:1]),
        .DVALID (dout[0])
    );

endmodule
