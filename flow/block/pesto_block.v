// pesto_block: operand select and one rotate stage of the slice, built from every Pesto row cell.
//
// y = rotr(sel ? b : a, sh), registered at both ends by kit flip-flops, so y follows a, b, sel and sh
// two clock edges later. Each bit takes two pesto_mux2i_1, each followed by an inverter that
// restores the polarity: a pesto_inv_1, or in bits 0 and 1 after the select a tri-state cell
// with its enable tied high.

`default_nettype none

module pesto_block (
    input  wire       clk,
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       sel,
    input  wire       sh,
    output wire [7:0] y
);

    wire [7:0] a_q, b_q;
    wire       sel_q, sh_q;
    wire [7:0] op_b, op, rot_b, rot;

    sky130_fd_sc_hd__dfxtp_1 sel_reg (.CLK(clk), .D(sel), .Q(sel_q));
    sky130_fd_sc_hd__dfxtp_1 sh_reg (.CLK(clk), .D(sh), .Q(sh_q));

    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : lane
            sky130_fd_sc_hd__dfxtp_1 a_reg (.CLK(clk), .D(a[i]), .Q(a_q[i]));
            sky130_fd_sc_hd__dfxtp_1 b_reg (.CLK(clk), .D(b[i]), .Q(b_q[i]));

            // Operand select: op = sel ? b : a
            pesto_mux2i_1 select (.A0(a_q[i]), .A1(b_q[i]), .S(sel_q), .Y(op_b[i]));
            if (i == 0) begin : c2mos
                pesto_einv_1 select_inv (.A(op_b[i]), .TE(1'b1), .Z(op[i]));
            end else if (i == 1) begin : inverter_tg
                pesto_einvtg_1 select_inv (.A(op_b[i]), .TE(1'b1), .Z(op[i]));
            end else begin : inverter
                pesto_inv_1 select_inv (.A(op_b[i]), .Y(op[i]));
            end

            // Rotate right by one when sh is high
            pesto_mux2i_1 rotate (.A0(op[i]), .A1(op[(i + 1) % 8]), .S(sh_q), .Y(rot_b[i]));
            pesto_inv_1 rotate_inv (.A(rot_b[i]), .Y(rot[i]));

            sky130_fd_sc_hd__dfxtp_1 y_reg (.CLK(clk), .D(rot[i]), .Q(y[i]));
        end
    endgenerate

endmodule

`default_nettype wire
