// ---------------------------------------------------------------------------
// small.v    Known netlist for the SPICE converter test
// ---------------------------------------------------------------------------

module small_block(a, b, bus, y, z);
  input a;
  input b;
  input [1:0] bus;
  output y;
  output z;
  wire n1;
  wire n1_copy;
  wire \mid[0] ;
  sg13g2_nand2_1 u_nand (.A(a), .B(bus[1]), .Y(n1));
  assign n1_copy = n1;
  sg13g2_inv_1 \u_inv[0]  (.A(n1_copy), .Y(\mid[0] ));
  sg13g2_nor2b_1 u_nor (.A(\mid[0] ), .B_N(1'b1), .Y(y));
  sg13g2_and2_1 u_and (.A(bus[0]), .B(1'b0), .X(z));
endmodule
