// rmux4_1 whose X is the inverse of S0, with A0 = A2 = A3 = 1, A1 = 0 and S1 = 0 tied
module select_inverted (in, out);
  input in;
  output out;
  wire s0, x;

  sg13g2_buf_1 driver (.A(in), .X(s0));
  rmux4_1 mux (.A0(1'b1), .A1(1'b0), .A2(1'b1), .A3(1'b1), .S0(s0), .S1(1'b0), .X(x));
  output_stage stage (.x(x), .out(out));
endmodule
