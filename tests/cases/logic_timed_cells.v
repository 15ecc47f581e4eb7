// made-up cells written like the kit's, with timing checks that drive delayed nets

`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   module name      : cell_flop
//*****************************************************************

module cell_flop (Q, CLK, D, RESET_B);

	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	wire reset;

	not (reset, delayed_RESET_B);
	cell_flop_primitive (Q, notifier, delayed_CLK, delayed_D, reset);

	specify
		ifnone
			(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
		$recrem (posedge RESET_B, posedge CLK, 0.0, 0.0, notifier,,, delayed_RESET_B, delayed_CLK);
	endspecify

endmodule
`endcelldefine

`timescale 1ns/10ps
`celldefine
module cell_and (X, A, B);

	output X;
	input A, B;

	and (X, A, B);

	specify
		(A => X) = (0.0,0.0);
		(B => X) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
