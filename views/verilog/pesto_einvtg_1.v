// Written by pesto characterise from cells/pesto_einvtg_1.v, with path delays from the tt_025C_1v80 Liberty at 0.122475 ns and 0.005946 pF; not to be edited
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
        (A => Z) = (0.173, 0.100);
        (TE => Z) = (0.124, 0.083, 0.027, 0.124, 0.144, 0.083);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
