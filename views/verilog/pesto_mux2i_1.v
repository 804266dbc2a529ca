// Written by pesto characterise from cells/pesto_mux2i_1.v, with path delays from the tt_025C_1v80 Liberty at 0.122475 ns and 0.008373 pF; not to be edited
// pesto_mux2i_1: inverting 2-input multiplexer

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pesto_mux2i_1 (Y, A0, A1, S);

    output Y;
    input  A0;
    input  A1;
    input  S;

    assign Y = S ? ~A1 : ~A0;

    specify
        (A0 => Y) = (0.158, 0.123);
        (A1 => Y) = (0.155, 0.126);
        (S => Y) = (0.219, 0.152);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
