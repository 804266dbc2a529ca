// pesto_inv_1: inverter

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pesto_inv_1 (Y, A);

    output Y;
    input  A;

    not not0 (Y, A);

endmodule
`endcelldefine

`default_nettype wire
