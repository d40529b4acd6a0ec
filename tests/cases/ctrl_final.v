// Written by the OpenROAD flow (make ctrl, results/ihp-sg13g2/pohx6_ctrl/base/6_final.v) and kept as a test input
module pohx6_ctrl (bias_en,
    clk,
    drv_en,
    en,
    gates_low,
    rst);
 output bias_en;
 input clk;
 output drv_en;
 input en;
 input gates_low;
 input rst;

 wire _0_;
 wire _1_;
 wire _2_;
 wire _3_;
 wire net5;
 wire net6;
 wire net2;
 wire en_meta;
 wire flag_meta;
 wire flag_mid;
 wire flag_sync;
 wire net3;
 wire net4;
 wire net;
 wire net1;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 sg13g2_inv_4 _5_ (.A(_0_),
    .Y(net6));
 sg13g2_inv_4 _6_ (.A(flag_sync),
    .Y(_3_));
 sg13g2_a21oi_2 _7_ (.B1(net5),
    .Y(_2_),
    .A2(_3_),
    .A1(net6));
 sg13g2_inv_1 _8_ (.Y(_1_),
    .A(net4));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk (.A(clknet_0_clk),
    .X(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \drv_en$_DFFE_PP1P_  (.RESET_B(_1_),
    .D(_2_),
    .Q(_0_),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \en_meta$_DFF_P_  (.RESET_B(net),
    .D(net2),
    .Q(en_meta),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \en_meta$_DFF_P__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \en_sync$_DFF_P_  (.RESET_B(net1),
    .D(en_meta),
    .Q(net5),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi \en_sync$_DFF_P__2  (.L_HI(net1));
 sg13g2_dfrbpq_1 \flag_meta$_DFF_PP0_  (.RESET_B(_1_),
    .D(net3),
    .Q(flag_meta),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \flag_mid$_DFF_PP0_  (.RESET_B(_1_),
    .D(flag_meta),
    .Q(flag_mid),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \flag_sync$_DFF_PP0_  (.RESET_B(_1_),
    .D(flag_mid),
    .Q(flag_sync),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_buf_1 input3 (.A(en),
    .X(net2));
 sg13g2_buf_1 input4 (.A(gates_low),
    .X(net3));
 sg13g2_buf_1 input5 (.A(rst),
    .X(net4));
 sg13g2_buf_1 output6 (.A(net5),
    .X(bias_en));
 sg13g2_buf_1 output7 (.A(net6),
    .X(drv_en));
endmodule
