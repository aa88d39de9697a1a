// =============================================================================
// decoder_flops.v  Decoder registers on sg13g2_dfrbp_1
// =============================================================================

// A register that resets to one stores the complement and drives its net from
// Q_N, because the kit has no flop with an asynchronous set. The output left
// over is tied to a wire of its own, so that a true register and its
// complement register, which then have the same inputs, merge into one flop.

module \$_DFF_PN0_ (input D, input C, input R, output Q);
    wire complement;
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(D), .RESET_B(R), .Q(Q), .Q_N(complement));
endmodule

module \$_DFF_PN1_ (input D, input C, input R, output Q);
    wire complement;
    sg13g2_dfrbp_1 _TECHMAP_REPLACE_ (.CLK(C), .D(~D), .RESET_B(R), .Q(complement), .Q_N(Q));
endmodule
