// Configuration flip-flop, rising edge, with Q and QN.
`timescale 1ns/1ps
module cfg_dffms_1 (D, CLK, Q, QN);
    input D;
    input CLK;
    output Q;
    output QN;
    reg state;

    always @(posedge CLK)
        state <= D;

    assign Q = state;
    assign QN = ~state;
endmodule
