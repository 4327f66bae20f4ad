// rmux4_1 with A0 selected and every other pin tied to 0
module tied (in, out);
  input in;
  output out;
  wire a0, x;

  sg13g2_buf_1 driver (.A(in), .X(a0));
  rmux4_1 mux (.A0(a0), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(x));
  output_stage stage (.x(x), .out(out));
endmodule
