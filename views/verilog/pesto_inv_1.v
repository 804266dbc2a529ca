// Written by pesto characterise from cells/pesto_inv_1.v, with path delays from the tt_025C_1v80 Liberty at 0.122475 ns and 0.00837 pF; not to be edited
// pesto_inv_1: inverter

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pesto_inv_1 (Y, A);

    output Y;
    input  A;

    not not0 (Y, A);

    specify
        (A => Y) = (0.135, 0.079);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
