* two cells whose port order differs from the order of their verilog pins
.subckt cell_inv Y A VDD VSS
.ends cell_inv

.subckt cell_flop Q CLK D
+ RESET_B VDD VSS
.ends cell_flop

.subckt cell_tie L_HI VDD VSS
.ends cell_tie
