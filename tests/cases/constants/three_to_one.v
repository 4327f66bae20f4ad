// rmux4_1 as a 3:1 mux, A3 tied to 0 and every other pin from a port
module three_to_one (in, a0, a1, s0, s1, out);
  input in, a0, a1, s0, s1;
  output out;
  wire a2, x;

  sg13g2_buf_1 driver (.A(in), .X(a2));
  rmux4_1 mux (.A0(a0), .A1(a1), .A2(a2), .A3(1'b0), .S0(s0), .S1(s1), .X(x));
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
