// ---------------------------------------------------------------------------
// port_alias.v    Two ports joined by an assign
// ---------------------------------------------------------------------------

module alias_block(a, y, z);
  input a;
  output y;
  output z;
  sg13g2_inv_1 u_inv (.A(a), .Y(y));
  assign z = y;
endmodule
