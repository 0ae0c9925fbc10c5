// ------------------------------------------------------------------
// path_nor3_buf8.v  Timed path through sg13g2_nor3_2 and sg13g2_buf_8
// ------------------------------------------------------------------
module path_nor3_buf8 (in, out);
  input  in;
  output out;

  wire mid;

  sg13g2_nor3_2 nor_stage (.Y(mid), .A(in), .B(1'b0), .C(1'b0));
  sg13g2_buf_8  buf_stage (.X(out), .A(mid));
endmodule
