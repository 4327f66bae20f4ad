// Routing buffer of drive 2.
`timescale 1ns/1ps
module rbuf_2 (A, X);
    input A;
    output X;

    buf (X, A);

    // Written by char/liberty.tcl from the typical Liberty at a slew of 0.0662122 ns and a load of 0.0401443 pF.
    specify
        (A => X) = (0.1275, 0.1243);
    endspecify
endmodule
