// Register check test netlists
// Each module is a small synthesised netlist, checked against the flip-flop
// cairn_tspcdff_1.

// Every register cairn_tspcdff_1
module all_named (input clk, input data_in, output data_out);
  wire first, inverted;
  cairn_tspcdff_1 first_flop (.D(data_in), .CLK(clk), .Q(first));
  sg13g2_inv_1 inverter (.A(first), .Y(inverted));
  cairn_tspcdff_1 second_flop (.D(inverted), .CLK(clk), .Q(data_out));
endmodule

// One register of the kit's flip-flop among Cairn's
module one_other (input clk, input reset_n, input data_in, output data_out);
  wire first, second;
  cairn_tspcdff_1 first_flop (.D(data_in), .CLK(clk), .Q(first));
  sg13g2_dfrbpq_1 kit_flop (.D(first), .CLK(clk), .RESET_B(reset_n), .Q(second));
  cairn_tspcdff_1 third_flop (.D(second), .CLK(clk), .Q(data_out));
endmodule

// One latch among the flip-flops
module one_latch (input clk, input data_in, output data_out);
  wire first;
  cairn_tspcdff_1 first_flop (.D(data_in), .CLK(clk), .Q(first));
  cairn_tspclath_1 latch (.D(first), .CLK(clk), .Q(data_out));
endmodule

// Registers, none of them cairn_tspcdff_1
module none_named (input clk, input reset_n, input data_in, output data_out);
  wire first;
  sg13g2_dfrbpq_1 first_flop (.D(data_in), .CLK(clk), .RESET_B(reset_n), .Q(first));
  sg13g2_dfrbpq_1 second_flop (.D(first), .CLK(clk), .RESET_B(reset_n), .Q(data_out));
endmodule

// No register at all
module no_register (input data_in, output data_out);
  sg13g2_inv_1 inverter (.A(data_in), .Y(data_out));
endmodule

// A hierarchy whose register of another cell sits in a submodule
module nested_other (input clk, input reset_n, input data_in, output data_out);
  wire first;
  cairn_tspcdff_1 first_flop (.D(data_in), .CLK(clk), .Q(first));
  kit_stage stage (.clk(clk), .reset_n(reset_n), .d(first), .q(data_out));
endmodule

module kit_stage (input clk, input reset_n, input d, output q);
  sg13g2_dfrbpq_1 kit_flop (.D(d), .CLK(clk), .RESET_B(reset_n), .Q(q));
endmodule
