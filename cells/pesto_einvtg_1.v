// pesto_einvtg_1: tri-state inverter, Z = !A while TE is high, else high impedance

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pesto_einvtg_1 (Z, A, TE);

    output Z;
    input  A;
    input  TE;

    notif1 notif10 (Z, A, TE);

endmodule
`endcelldefine

`default_nettype wire
