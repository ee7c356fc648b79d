// Block check test netlists
// cairn_small has one Cairn latch between kit cells, kit_small has kit cells
// alone, and flops_small is a shift register of four kit flip-flops.
module cairn_small (
  input  clk,
  input  reset_n,
  input  data_in,
  output data_out
);

  wire data_inverted, held, captured;

  sg13g2_inv_1 inverter (.A(data_in), .Y(data_inverted));
  cairn_tspclath_1 latch (.D(data_inverted), .CLK(clk), .Q(held));
  sg13g2_dfrbpq_1 flop (.D(held), .CLK(clk), .RESET_B(reset_n), .Q(captured));
  sg13g2_inv_1 driver (.A(captured), .Y(data_out));

endmodule

module kit_small (
  input  clk,
  input  reset_n,
  input  data_in,
  output data_out
);

  wire data_inverted, captured;

  sg13g2_inv_1 inverter (.A(data_in), .Y(data_inverted));
  sg13g2_dfrbpq_1 flop (.D(data_inverted), .CLK(clk), .RESET_B(reset_n), .Q(captured));
  sg13g2_inv_1 driver (.A(captured), .Y(data_out));

endmodule

module flops_small (
  input  clk,
  input  reset_n,
  input  data_in,
  output data_out
);

  wire [2:0] shifted;

  sg13g2_dfrbpq_1 first (.D(data_in), .CLK(clk), .RESET_B(reset_n), .Q(shifted[0]));
  sg13g2_dfrbpq_1 second (.D(shifted[0]), .CLK(clk), .RESET_B(reset_n), .Q(shifted[1]));
  sg13g2_dfrbpq_1 third (.D(shifted[1]), .CLK(clk), .RESET_B(reset_n), .Q(shifted[2]));
  sg13g2_dfrbpq_1 fourth (.D(shifted[2]), .CLK(clk), .RESET_B(reset_n), .Q(data_out));

endmodule
