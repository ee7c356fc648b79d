// Cairn block
// Kit flip-flops launch, and kit and Cairn flip-flops capture. Eight Cairn
// latches transparent while clk is high sit in the middle of the path, and
// four of them feed Cairn latches transparent while clk is low, each pair
// making a flip-flop that takes its data on the falling edge.
module cairn_block (
  input        clk,
  input  [7:0] data_in,
  output [7:0] data_out
);

  // Launch
  reg [7:0] launch;
  always @(posedge clk)
    launch <= data_in;

  // Mix before the latches
  wire [7:0] mixed = launch ^ {launch[6:0], launch[7]};

  // Cairn latches
  wire [7:0] held;
  genvar index;
  generate
    for (index = 0; index < 8; index = index + 1) begin : latch
      cairn_tspclath_1 cell (.D(mixed[index]), .CLK(clk), .Q(held[index]));
    end
  endgenerate

  // Cairn latches transparent while clk is low
  wire [3:0] settled;
  generate
    for (index = 0; index < 4; index = index + 1) begin : low_latch
      cairn_tspclatl_1 cell (.D(held[index]), .CLK(clk), .Q(settled[index]));
    end
  endgenerate

  // Capture, the low half in Cairn flip-flops
  wire [7:0] sum = {held[7:4], settled} + launch;
  reg [7:4] capture;
  always @(posedge clk)
    capture <= sum[7:4];

  wire [3:0] sampled;
  generate
    for (index = 0; index < 4; index = index + 1) begin : flip_flop
      cairn_tspcdff_1 cell (.D(sum[index]), .CLK(clk), .Q(sampled[index]));
    end
  endgenerate

  assign data_out = {capture, sampled};

endmodule
