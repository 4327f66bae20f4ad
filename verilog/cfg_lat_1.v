// Configuration latch, transparent while GATE is high.
`timescale 1ns/1ps
module cfg_lat_1 (D, GATE, Q);
    input D;
    input GATE;
    output Q;
    reg state;

    always @(D or GATE)
        if (GATE)
            state <= D;

    assign Q = state;
endmodule
