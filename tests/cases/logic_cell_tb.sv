`timescale 1ns / 1ps

module logic_cell_tb;

  logic clk = 1'b0;
  logic d = 1'b0;
  logic reset_n;
  logic a1, a2, b1;
  logic q, x;

  int checks = 0;
  int failures = 0;

  sg13g2_dfrbpq_1 flop (.Q(q), .CLK(clk), .D(d), .RESET_B(reset_n));
  sg13g2_a21o_1 gate (.X(x), .A1(a1), .A2(a2), .B1(b1));

  task automatic compare(logic seen, logic wanted, string what);
    checks++;
    if (seen !== wanted) begin
      failures++;
      $display("FAIL at %0.1f ns: %s is %b, expected %b", $realtime, what, seen, wanted);
    end
  endtask

  initial begin
    // flop: reset, then each level of d on a rising edge
    #1 reset_n = 1'b0;
    #1 compare(q, 1'b0, "q in reset");
    reset_n = 1'b1;
    d = 1'b1;
    #1 compare(q, 1'b0, "q before the edge");
    clk = 1'b1;
    #1 compare(q, 1'b1, "q after the edge");
    clk = 1'b0;
    d = 1'b0;
    #1 compare(q, 1'b1, "q held");
    clk = 1'b1;
    #1 compare(q, 1'b0, "q after the second edge");

    // a21o: a1 & a2 | b1 over every input
    for (int inputs = 0; inputs < 8; inputs++) begin
      {a1, a2, b1} = 3'(inputs);
      #1 compare(x, (a1 & a2) | b1, "a21o");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
