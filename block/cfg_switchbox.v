// The proof block: a 16-bit configuration chain whose shadow latches steer an 8-lane switch box.

module cfg_switchbox (
  input  wire       CLK,
  input  wire       SI,
  input  wire       LOAD,
  input  wire [7:0] NORTH,
  input  wire [7:0] EAST,
  input  wire [7:0] SOUTH,
  input  wire [7:0] WEST,
  output wire [7:0] OUT,
  output wire       SO
);

  wire [16:0] chain;
  wire [15:0] select;
  wire [7:0]  mux_out;

  genvar bit_index;
  genvar track;

  // CHAIN
  assign chain[0] = SI;

  generate
    for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin : stage
      cfg_dffms_1 flop (
        .D   (chain[bit_index]),
        .CLK (CLK),
        .Q   (chain[bit_index + 1]),
        .QN  ()
      );

      cfg_lat_1 shadow (
        .D    (chain[bit_index + 1]),
        .GATE (LOAD),
        .Q    (select[bit_index])
      );
    end
  endgenerate

  assign SO = chain[16];

  // SWITCH BOX
  generate
    for (track = 0; track < 8; track = track + 1) begin : lane
      rmux4_1 mux (
        .A0 (NORTH[track]),
        .A1 (EAST[track]),
        .A2 (SOUTH[track]),
        .A3 (WEST[track]),
        .S0 (select[2 * track]),
        .S1 (select[2 * track + 1]),
        .X  (mux_out[track])
      );

      rbuf_2 driver (
        .A (mux_out[track]),
        .X (OUT[track])
      );
    end
  endgenerate

endmodule
