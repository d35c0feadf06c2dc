// Register with a load enable, for mapping onto an enable flip-flop.
module edfxtp_enable (clk, d, enable, q);
    input  clk;
    input  d;
    input  enable;
    output q;

    reg q;

    always @(posedge clk)
        if (enable)
            q <= d;
endmodule
