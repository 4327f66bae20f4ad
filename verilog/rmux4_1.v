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

    // Written by char/liberty.tcl from the typical Liberty at a slew of 0.0662122 ns and a load of 0.0401443 pF.
    specify
        (A0 => X) = (0.2705, 0.2219);
        (A1 => X) = (0.2724, 0.2187);
        (A2 => X) = (0.2670, 0.2166);
        (A3 => X) = (0.2688, 0.2143);
        (S0 => X) = (0.3079, 0.2652);
        (S1 => X) = (0.2779, 0.2352);
    endspecify
endmodule
