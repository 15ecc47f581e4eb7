module trim_reg (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [3:0] trim,
  output logic [3:0] code
);

  localparam logic [3:0] RESET_CODE = 4'd8;

  // reset asserts at once and is released on a clock edge
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // load synchroniser and its rising edge
  logic [2:0] load_sync;
  logic       load_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) load_sync <= '0;
    else          load_sync <= {load_sync[1:0], load};

  assign load_edge = load_sync[1] & ~load_sync[2];

  // trim must be held from load until the code is taken, three clocks later
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)       code <= RESET_CODE;
    else if (load_edge) code <= trim;

endmodule
