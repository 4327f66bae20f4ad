// rmux4_1 whose X follows S0, with A0 = 0, A1 = A2 = A3 = 1 and S1 = 0 tied
module select (in, out);
  input in;
  output out;
  wire s0, x;

  sg13g2_buf_1 driver (.A(in), .X(s0));
  rmux4_1 mux (.A0(1'b0), .A1(1'b1), .A2(1'b1), .A3(1'b1), .S0(s0), .S1(1'b0), .X(x));
  rbuf_2 buffer (.A(x), .X(out));

  sg13g2_inv_1 load1 (.A(out), .Y());
  sg13g2_inv_1 load2 (.A(out), .Y());
  sg13g2_inv_1 load3 (.A(out), .Y());
  sg13g2_inv_1 load4 (.A(out), .Y());
  sg13g2_inv_1 load5 (.A(out), .Y());
  sg13g2_inv_1 load6 (.A(out), .Y());
  sg13g2_inv_1 load7 (.A(out), .Y());
  sg13g2_inv_1 load8 (.A(out), .Y());
  sg13g2_inv_1 load9 (.A(out), .Y());
  sg13g2_inv_1 load10 (.A(out), .Y());
  sg13g2_inv_1 load11 (.A(out), .Y());
  sg13g2_inv_1 load12 (.A(out), .Y());
  sg13g2_inv_1 load13 (.A(out), .Y());
  sg13g2_inv_1 load14 (.A(out), .Y());
endmodule
