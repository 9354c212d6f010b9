module small (clk,
    d,
    q);
 input clk;
 input d;
 output q;

 wire _0_;
 wire \state[1] ;

 sg13g2_inv_1 _1_ (.A(d),
    .Y(_0_));
 sg13g2_dfrbpq_1 \state[1]$_DFF_PN0_  (.CLK(clk),
    .D(_0_),
    .RESET_B(_0_),
    .Q(\state[1] ));
 sg13g2_buf_99 output1 (.A(\state[1] ),
    .X(q));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
