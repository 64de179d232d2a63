module clugain_dec (f,
    g,
    sw1,
    sw2);
 input [2:0] f;
 input [2:0] g;
 output [2:0] sw1;
 output [11:0] sw2;

 wire _0_;
 wire _1_;
 wire net1;
 wire \net[2] ;

 sg13g2_a21o_1 _3_ (.A2(g[0]),
    .A1(g[1]),
    .B1(g[2]),
    .X(sw1[2]));
 sg13g2_inv_1 _5_ (.Y(_0_),
    .A(g[2]));
 sg13g2_inv_1 \inv[1]  (.Y(\net[2] ),
    .A(_0_));
 sg13g2_a21o_1 _6_ (.B1(f[2]),
    .A1(f[1]),
    .A2(f[0]),
    .X(_1_));
 sg13g2_buf_1 output4 (.A(\net[2] ),
    .X(net1));
 sg13g2_buf_1 output5 (.A(g[0]),
    .X(sw1[0]));
 sg13g2_buf_1 output6 (.X(sw1[1]),
    .A(g[1]));
 sg13g2_buf_1 output7 (.A(_0_),
    .X(sw2[1]));
 sg13g2_buf_1 output8 (.A(_1_),
    .X(sw2[2]));
 sg13g2_buf_1 output9 (.A(_1_),
    .X(sw2[3]));
 sg13g2_buf_1 output10 (.A(_1_),
    .X(sw2[4]));
 sg13g2_buf_1 output11 (.A(_1_),
    .X(sw2[5]));
 sg13g2_buf_1 output12 (.A(_1_),
    .X(sw2[6]));
 sg13g2_buf_1 output13 (.A(_1_),
    .X(sw2[7]));
 sg13g2_buf_1 output14 (.A(_1_),
    .X(sw2[8]));
 sg13g2_buf_1 output15 (.A(_1_),
    .X(sw2[9]));
 sg13g2_buf_1 output16 (.A(_1_),
    .X(sw2[10]));
 sg13g2_buf_1 output17 (.A(_1_),
    .X(sw2[11]));
 sg13g2_fill_1 FILLER_0_12 ();
 assign sw2[0] = net1;
endmodule
