// rbuf_2 driving the paper bench's load of 14 sg13g2_inv_1
module output_stage (x, out);
  input x;
  output out;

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
