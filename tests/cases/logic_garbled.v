/* hand-written gate-level netlist of a small register */
(* top = 1 *)
module small(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  wire \held[0] ;
  wire _tie_;
  cell_tie _0_ (
    .L_HI(_tie_)
  );
  cell_flop \held[0]$_DFF_  (
    .RESET_B(rst_n),
    .D(d[0]),
    .CLK(clk),
    .Q(\held[0] )
  );
  cell_inv _1_ (
    .A(\held[0] ),
    .Y(q[0]
  );
  // the second bit is reset from the tie cell
  cell_flop \held[1]$_DFF_  (
    .D(d[1]), .Q(q[1]), .CLK(clk), .RESET_B(_tie_)
  );
endmodule
