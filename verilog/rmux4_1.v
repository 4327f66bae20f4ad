// Routing multiplexer of four inputs, selected by S1 and S0.
`timescale 1ns/1ps
module rmux4_1 (A0, A1, A2, A3, S0, S1, X);
    input A0;
    input A1;
    input A2;
    input A3;
    input S0;
    input S1;
    output X;

    assign X = S1 ? (S0 ? A3 : A2) : (S0 ? A1 : A0);
endmodule
