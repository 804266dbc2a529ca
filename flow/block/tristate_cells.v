// Black boxes of the tri-state cells for synthesis, which have no Liberty yet.

(* blackbox *)
module pesto_einv_1 (output Z, input A, input TE);
endmodule

(* blackbox *)
module pesto_einvtg_1 (output Z, input A, input TE);
endmodule
