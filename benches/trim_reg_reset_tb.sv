`timescale 1ns / 1ps

module trim_reg_reset_tb;

  logic       clk;
  logic       rst_n;
  logic       load;
  logic [3:0] trim;
  logic [3:0] code;

  int unknown = 0;
  int checks = 0;

  trim_reg dut (.clk(clk), .rst_n(rst_n), .load(load), .trim(trim), .code(code));

  // every bit that is x or z counts once at each check
  task automatic check(string where);
    checks++;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if (code[bit_index] !== 1'b0 && code[bit_index] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN at %0.1f ns (%s): code %b", $realtime, where, code);
      end
  endtask

  task automatic clocks(int count);
    repeat (count) begin
      #10 clk = 1'b1;
      #10 clk = 1'b0;
    end
  endtask

  task automatic clocks_checked(int count, string where);
    repeat (count) begin
      #10 clk = 1'b1;
      #1 check(where);
      #9 clk = 1'b0;
      #1 check(where);
    end
  endtask

  initial begin
    // power-up: clock stopped low, every other input unknown
    clk = 1'b0;
    #2 rst_n = 1'b0;
    #1 check("reset, clock stopped low, inputs unknown");
    #50 check("reset held, clock stopped low");

    // reset asserted again with the clock stopped high
    rst_n = 1'b1;
    clk = 1'b1;
    #5 rst_n = 1'b0;
    #1 check("reset, clock stopped high");

    // unknown clock, then a running clock, all under reset
    clk = 1'bx;
    #5 check("reset, clock unknown");
    clk = 1'b0;
    #5 clocks_checked(4, "reset, clock running, inputs unknown");
    load = 1'bz;
    trim = 4'bzzzz;
    clocks_checked(2, "reset, clock running, inputs floating");

    // release with load low and trim still unknown
    load = 1'b0;
    trim = 4'bxxxx;
    #3 rst_n = 1'b1;
    clocks_checked(8, "released, load low, trim unknown");
    #40 check("released, clock stopped");

    // a reset pulse with the clock stopped
    load = 1'bx;
    rst_n = 1'b0;
    #1 check("reset pulse, clock stopped");
    #4 rst_n = 1'b1;
    #1 check("after the reset pulse, clock stopped");

    // reset with load unknown and the clock running, released with load held high. a load
    // synchroniser left out of the reset carries the unknown past the release into the code.
    rst_n = 1'b0;
    trim = 4'd5;
    #1 check("reset, load unknown");
    clocks_checked(3, "reset, clock running, load unknown");
    load = 1'b1;
    #3 rst_n = 1'b1;
    clocks_checked(6, "released, load held high");
    load = 1'b0;
    clocks_checked(3, "released, load low");

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  initial begin
    #1_000_000;
    $display("error: the reset test did not finish");
    $fatal(1);
  end

endmodule
