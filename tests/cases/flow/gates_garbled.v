module broken (a);
 input a;
 sg13g2_inv_1 _1_ .A(a) .Y(b);
endmodule
