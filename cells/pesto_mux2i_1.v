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

endmodule
`endcelldefine

`default_nettype wire
