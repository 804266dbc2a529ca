// Testbench for pesto_block: random operands against y = rotr(sel ? b : a, sh), two edges late

`timescale 1ns / 1ps

module pesto_block_tb;

    reg        clk = 0;
    reg  [7:0] a = 0, b = 0;
    reg        sel = 0, sh = 0;
    wire [7:0] y;

    reg  [7:0] expected [0:1];
    integer    seed = 20261220;
    integer    cycle, errors = 0, checked = 0;
    reg  [7:0] operand;

    pesto_block dut (.clk(clk), .a(a), .b(b), .sel(sel), .sh(sh), .y(y));

    always #5 clk = ~clk;

    initial begin
        for (cycle = 0; cycle < 200; cycle = cycle + 1) begin
            @(negedge clk);
            if (cycle >= 2) begin
                checked = checked + 1;
                if (y !== expected[1]) begin
                    errors = errors + 1;
                    $display("cycle %0d: y = %b, expected %b", cycle, y, expected[1]);
                end
            end
            a = $random(seed);
            b = $random(seed);
            sel = $random(seed);
            sh = $random(seed);
            operand = sel ? b : a;
            expected[1] = expected[0];
            expected[0] = sh ? {operand[0], operand[7:1]} : operand;
        end
        $display("pesto_block: %0d vectors checked, %0d errors", checked, errors);
        $finish;
    end

endmodule
