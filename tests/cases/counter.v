// Eight-bit counter with a registered enable, a synchronous reset and a two-flop shift path.
module counter (clk, rst, en, din, count, dout);
    input clk;
    input rst;
    input en;
    input din;
    output [7:0] count;
    output dout;

    reg [7:0] count;
    reg en_q;
    reg [1:0] shift;

    always @(posedge clk) begin
        en_q <= en;
        if (rst)
            count <= 8'd0;
        else if (en_q)
            count <= count + 8'd1;
        shift <= {shift[0], din};
    end

    assign dout = shift[1];
endmodule
