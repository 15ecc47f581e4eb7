`timescale 1ns / 1ps

module trim_reg_tb;

  localparam int RANDOM_STEPS = 400;
  localparam int REPORTED = 20;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       load = 1'b0;
  logic [3:0] trim = 4'd0;
  logic [3:0] code;

  int failures = 0;
  int checks = 0;
  int seed = 20261224;

  trim_reg dut (.clk(clk), .rst_n(rst_n), .load(load), .trim(trim), .code(code));

  // 50 MHz, rising edges at 10 ns + k * 20 ns
  always #10 clk = ~clk;

  // reference model
  // each rising edge after the release records what the synchronisers see of load, and the two
  // edges that release the reset see 0 because the synchronisers are still held there. a code
  // is taken on the edge where the load seen two edges before is high and the one before low.
  logic [3:0] expected;
  int         edges_since_release;
  bit         seen[$];

  always @(negedge rst_n) begin
    expected = 4'd8;
    edges_since_release = 0;
    seen.delete();
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1) begin
      edges_since_release++;
      seen.push_back(edges_since_release > 2 ? load === 1'b1 : 1'b0);
      if (was_seen(2) && !was_seen(3))
        expected = trim;
    end
  end

  function automatic bit was_seen(int edges_back);
    int index = seen.size() - 1 - edges_back;
    return index >= 0 ? seen[index] : 1'b0;
  endfunction

  // comparison
  task automatic check(string where);
    checks++;
    if (code !== expected) begin
      failures++;
      if (failures <= REPORTED)
        $display("FAIL at %0.1f ns (%s): code %b, expected %b", $realtime, where, code, expected);
    end
  endtask

  always @(posedge clk) begin
    #1 check("after a rising edge");
  end

  always @(negedge clk) check("at a falling edge");

  always @(negedge rst_n) begin
    #0.5 check("after reset asserted");
  end

  // stimulus
  task automatic idle(int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  // trim is held from the rise of load until three edges after it falls
  task automatic load_code(logic [3:0] value, int cycles);
    @(negedge clk);
    trim = value;
    load = 1'b1;
    idle(cycles);
    load = 1'b0;
    idle(3);
  endtask

  task automatic reset_for(int cycles, real phase);
    @(negedge clk);
    #(phase) rst_n = 1'b0;
    idle(cycles);
    #3 rst_n = 1'b1;
    idle(2);
  endtask

  // a pulse that starts offset ns after a falling edge and lasts width ns
  task automatic short_load(logic [3:0] value, real offset, real width);
    @(negedge clk);
    trim = value;
    #(offset) load = 1'b1;
    #(width) load = 1'b0;
    idle(4);
  endtask

  int         choice;
  logic [3:0] value;
  real        offset, width;

  initial begin
    // power-up with the clock running
    #3 rst_n = 1'b0;
    idle(3);
    #3 rst_n = 1'b1;
    idle(4);

    // every code, pulses of one to four clocks
    for (int next = 0; next < 16; next++)
      load_code(4'(next), 1 + next % 4);
    for (int next = 15; next >= 0; next--)
      load_code(4'(next), 1);

    // a held load is taken once, so trim may move once the code is in
    @(negedge clk);
    trim = 4'd5;
    load = 1'b1;
    idle(3);
    for (int step = 0; step < 12; step++) begin
      trim = 4'(step * 7 + 3);
      idle(1);
    end
    load = 1'b0;
    idle(3);

    // back-to-back pulses, one clock high and one low
    @(negedge clk);
    trim = 4'd9;
    load = 1'b1;
    idle(1);
    load = 1'b0;
    idle(1);
    load = 1'b1;
    idle(1);
    trim = 4'd6;
    load = 1'b0;
    idle(4);
    load_code(4'd12, 1);
    load_code(4'd3, 1);

    // pulses shorter than a clock: none of these sees a rising edge
    short_load(4'd14, 2.0, 4.0);
    short_load(4'd1, 10.5, 9.0);
    short_load(4'd7, 11.0, 8.0);
    // and each of these spans exactly one rising edge
    short_load(4'd10, 8.0, 4.0);
    short_load(4'd4, 9.5, 1.0);
    short_load(4'd11, 0.5, 19.0);

    // load during reset: a pulse inside the reset is lost, one held over the release is taken
    @(negedge clk);
    #4 rst_n = 1'b0;
    idle(1);
    trim = 4'd13;
    load = 1'b1;
    idle(2);
    load = 1'b0;
    idle(2);
    #3 rst_n = 1'b1;
    idle(6);
    @(negedge clk);
    #4 rst_n = 1'b0;
    trim = 4'd2;
    load = 1'b1;
    idle(2);
    #3 rst_n = 1'b1;
    idle(8);
    load = 1'b0;
    idle(3);

    // reset in the middle of operation
    load_code(4'd15, 2);
    reset_for(2, 7.0);
    load_code(4'd0, 2);
    reset_for(1, 15.5);
    @(negedge clk);
    trim = 4'd5;
    load = 1'b1;
    idle(1);
    #6 rst_n = 1'b0;
    #8 rst_n = 1'b1;
    idle(1);
    load = 1'b0;
    idle(6);
    load_code(4'd6, 1);

    // random pulses, gaps and resets from a fixed seed
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      choice = $unsigned($random(seed)) % 10;
      value = 4'($random(seed));
      if (choice < 5) begin
        load_code(value, 1 + $unsigned($random(seed)) % 5);
      end else if (choice < 8) begin
        // keep both ends of the pulse a nanosecond clear of the rising edges, 10 and 30 ns on
        offset = ($unsigned($random(seed)) % 17) + 0.5;
        width = ($unsigned($random(seed)) % 25) + 0.5;
        if (offset >= 9.0 && offset <= 11.0) offset = offset - 4.0;
        if (offset + width >= 9.0 && offset + width <= 11.0) width = width + 4.0;
        if (offset + width >= 29.0 && offset + width <= 31.0) width = width - 4.0;
        short_load(value, offset, width);
      end else if (choice < 9) begin
        idle(1 + $unsigned($random(seed)) % 6);
      end else begin
        offset = 1.0 + $unsigned($random(seed)) % 16;
        if (offset >= 9.0 && offset <= 11.0) offset = offset + 3.0;
        reset_for(1 + $unsigned($random(seed)) % 3, offset);
      end
    end

    idle(2);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // the run is bounded even if the stimulus stalls
  initial begin
    #2_000_000;
    $display("error: the bench did not finish");
    $fatal(1);
  end

endmodule
