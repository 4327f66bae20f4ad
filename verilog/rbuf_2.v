// Routing buffer of drive 2.
`timescale 1ns/1ps
module rbuf_2 (A, X);
    input A;
    output X;

    buf (X, A);
endmodule
