// Rising-edge D flip-flop with a single Q output.
`timescale 1ns / 1ps

module dw_dfxtp_1 (CLK, D, Q);
    input  CLK;
    input  D;
    output Q;

    reg Q;

    always @(posedge CLK)
        Q <= D;
endmodule
