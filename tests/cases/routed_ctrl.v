module tiny (clk,
    d,
    q);
 input clk;
 input [1:0] d;
 output [1:0] q;
 wire net1;
 wire \stage$_DFF_P_ ;

 sg13g2_buf_1 input1 (.A(d[0]),
    .X(net1));
 sg13g2_dfrbpq_1 \q[0]$_DFF_P_  (.RESET_B(\stage$_DFF_P_ ),
    .D(net1),
    .Q(q[0]),
    .CLK(clk));
 sg13g2_tiehi \q[0]$_DFF_P__1  (.L_HI(\stage$_DFF_P_ ));
 sg13g2_inv_1 _1_ (.Y(q[1]),
    .A(d[1]));
 sg13g2_buf_1 clkload0 (.A(clk));
endmodule
