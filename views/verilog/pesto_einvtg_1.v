// Written by pesto characterise from cells/pesto_einvtg_1.v, with path delays from the tt_025C_1v80 Liberty at 0.122475 ns and 0.005945 pF; not to be edited
// pesto_einvtg_1: tri-state inverter, Z = !A while TE is high, else high impedance

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pesto_einvtg_1 (Z, A, TE);

    output Z;
    input  A;
    input  TE;

    notif1 notif10 (Z, A, TE);

    specify
        (A => Z) = (0.176, 0.102);
        (TE => Z) = (0.129, 0.081, 0.027, 0.129, 0.163, 0.081);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
