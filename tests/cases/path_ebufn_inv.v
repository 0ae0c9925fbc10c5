// ------------------------------------------------------------------
// path_ebufn_inv.v  Timed path through sg13g2_ebufn_2 and sg13g2_inv_1
// ------------------------------------------------------------------
module path_ebufn_inv (in, out);
  input  in;
  output out;

  wire mid;

  sg13g2_ebufn_2 buffer_stage   (.Z(mid), .A(in), .TE_B(1'b0));
  sg13g2_inv_1   inverter_stage (.Y(out), .A(mid));
endmodule
