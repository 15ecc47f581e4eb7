// trim_reg as routed by the stock flow (python3 -m rocvga.logic flow), a sample for the gate-level benches
module trim_reg (clk,
    load,
    rst_n,
    code,
    trim);
 input clk;
 input load;
 input rst_n;
 output [3:0] code;
 input [3:0] trim;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire net7;
 wire net8;
 wire net9;
 wire net10;
 wire net1;
 wire \load_sync[0] ;
 wire \load_sync[1] ;
 wire \load_sync[2] ;
 wire reset_n;
 wire \reset_sync[0] ;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire net;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 sg13g2_inv_1 _08_ (.Y(net10),
    .A(_00_));
 sg13g2_nor2b_2 _09_ (.A(\load_sync[2] ),
    .B_N(\load_sync[1] ),
    .Y(_05_));
 sg13g2_mux2_1 _10_ (.A0(net9),
    .A1(net5),
    .S(_05_),
    .X(_01_));
 sg13g2_mux2_1 _11_ (.A0(net8),
    .A1(net4),
    .S(_05_),
    .X(_02_));
 sg13g2_mux2_1 _12_ (.A0(net7),
    .A1(net3),
    .S(_05_),
    .X(_03_));
 sg13g2_inv_1 _13_ (.Y(_06_),
    .A(net6));
 sg13g2_mux2_1 _14_ (.A0(_00_),
    .A1(_06_),
    .S(_05_),
    .X(_04_));
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_1_0__f_clk (.X(clknet_1_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_1_1__f_clk (.X(clknet_1_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \code[0]$_DFFE_PN0P_  (.RESET_B(reset_n),
    .D(_03_),
    .Q(net7),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \code[1]$_DFFE_PN0P_  (.RESET_B(reset_n),
    .D(_02_),
    .Q(net8),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \code[2]$_DFFE_PN0P_  (.RESET_B(reset_n),
    .D(_01_),
    .Q(net9),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \code[3]$_DFFE_PN1P_  (.RESET_B(reset_n),
    .D(_04_),
    .Q(_00_),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_buf_1 input2 (.A(load),
    .X(net1));
 sg13g2_buf_1 input3 (.A(rst_n),
    .X(net2));
 sg13g2_buf_1 input4 (.A(trim[0]),
    .X(net3));
 sg13g2_buf_1 input5 (.A(trim[1]),
    .X(net4));
 sg13g2_buf_1 input6 (.A(trim[2]),
    .X(net5));
 sg13g2_buf_1 input7 (.A(trim[3]),
    .X(net6));
 sg13g2_dfrbpq_1 \load_sync[0]$_DFF_PN0_  (.RESET_B(reset_n),
    .D(net1),
    .Q(\load_sync[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \load_sync[1]$_DFF_PN0_  (.RESET_B(reset_n),
    .D(\load_sync[0] ),
    .Q(\load_sync[1] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \load_sync[2]$_DFF_PN0_  (.RESET_B(reset_n),
    .D(\load_sync[1] ),
    .Q(\load_sync[2] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_buf_1 output10 (.A(net9),
    .X(code[2]));
 sg13g2_buf_1 output11 (.A(net10),
    .X(code[3]));
 sg13g2_buf_1 output8 (.A(net7),
    .X(code[0]));
 sg13g2_buf_1 output9 (.A(net8),
    .X(code[1]));
 sg13g2_dfrbpq_1 \reset_sync[0]$_DFF_PN0_  (.RESET_B(net2),
    .D(net),
    .Q(\reset_sync[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \reset_sync[0]$_DFF_PN0__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \reset_sync[1]$_DFF_PN0_  (.RESET_B(net2),
    .D(\reset_sync[0] ),
    .Q(reset_n),
    .CLK(clknet_1_0__leaf_clk));
endmodule
