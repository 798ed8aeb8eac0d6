// ---------------------------------------------------------------------------
// unconnected_pin.v    Netlist with a cell output left open
// ---------------------------------------------------------------------------

module open_block(a, b, y);
  input a;
  input b;
  output y;
  sg13g2_dfrbp_1 u_flop (.CLK(a), .D(b), .RESET_B(1'b1), .Q(y), .Q_N());
endmodule
