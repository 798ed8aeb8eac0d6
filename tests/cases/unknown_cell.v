// ---------------------------------------------------------------------------
// unknown_cell.v    Netlist with a cell missing from the kit
// ---------------------------------------------------------------------------

module unknown_block(a, y);
  input a;
  output y;
  sg13g2_inv_3 u_inv (.A(a), .Y(y));
endmodule
