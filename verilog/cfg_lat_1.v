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

    // Written by char/liberty.tcl from the typical Liberty at a slew of 0.0662122 ns and a load of 0.0401443 pF.
    specify
        (posedge GATE => (Q +: D)) = (0.3041, 0.3179);
        (D => Q) = (0.2592, 0.2792);
        $setuphold(negedge GATE, D, 0.2022, 0.1156);
    endspecify
endmodule
