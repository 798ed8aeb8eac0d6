// ---------------------------------------------------------------------------
// routed.v    Known routed netlist with filler for the converter test
// ---------------------------------------------------------------------------

module routed_block(y, a, bus);
  output y;
  input a;
  input [1:0] bus;
  wire \mid[0] ;
  sg13g2_nand2_1 u_nand (.A(a), .B(bus[1]), .Y(\mid[0] ));
  sg13g2_inv_1 u_inv (.A(\mid[0] ), .Y(y));
  sg13g2_fill_2 FILLER_0_1 ();
  sg13g2_decap_4 FILLER_0_3 ();
  sg13g2_antennanp ANTENNA_1 (.A(a));
endmodule
