// pesto_mux4i_1: inverting 4-input multiplexer

`timescale 1ns / 1ps
`default_nettype none

`celldefine
module pesto_mux4i_1 (Y, A0, A1, A2, A3, S0, S1);

    output Y;
    input  A0;
    input  A1;
    input  A2;
    input  A3;
    input  S0;
    input  S1;

    assign Y = S1 ? (S0 ? ~A3 : ~A2) : (S0 ? ~A1 : ~A0);

endmodule
`endcelldefine

`default_nettype wire
