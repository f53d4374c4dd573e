// Flip-flop mapping of the wessar logic

// Map a flop that resets low to the flop without Q_N
module $_DFF_PN0_ (input D, input C, input R, output Q);
    sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(Q));
endmodule

// Map a flop that sets high to one storing its complement
// The kit has no flop with an asynchronous set, so the complement is reset low
// and Q_N drives the output, which keeps an inverter out of every E pin's path.
module $_DFF_PN1_ (input D, input C, input R, output Q);
    wire d_n;

    \$_NOT_ invert_d (.A(D), .Y(d_n));
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(d_n), .RESET_B(R), .Q_N(Q));
endmodule

// Map a falling-edge flop through an inverted clock
module $_DFF_NN0_ (input D, input C, input R, output Q);
    wire c_n;

    \$_NOT_ invert_c (.A(C), .Y(c_n));
    sg13g2_dfrbpq_1 _TECHMAP_REPLACE_ (.CLK(c_n), .D(D), .RESET_B(R), .Q(Q));
endmodule
