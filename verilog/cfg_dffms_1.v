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

    // Written by char/liberty.tcl from the typical Liberty at a slew of 0.0662122 ns and a load of 0.0401443 pF.
    specify
        (posedge CLK => (Q +: D)) = (0.3966, 0.3313);
        (posedge CLK => (QN -: D)) = (0.3438, 0.3681);
        $setuphold(posedge CLK, D, 0.0547, 0.1435);
    endspecify
endmodule
