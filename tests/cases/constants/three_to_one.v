// rmux4_1 as a 3:1 mux, A3 tied to 0 and every other pin from a port
module three_to_one (in, a0, a1, s0, s1, out);
  input in, a0, a1, s0, s1;
  output out;
  wire a2, x;

  sg13g2_buf_1 driver (.A(in), .X(a2));
  rmux4_1 mux (.A0(a0), .A1(a1), .A2(a2), .A3(1'b0), .S0(s0), .S1(s1), .X(x));
  output_stage stage (.x(x), .out(out));
endmodule
