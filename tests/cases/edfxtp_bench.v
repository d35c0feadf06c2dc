// Testbench of the enable flip-flop model: DE high captures D, DE low keeps Q.
`timescale 1ns / 1ps

module edfxtp_bench;
    reg  CLK = 1'b0;
    reg  D = 1'b0;
    reg  DE = 1'b1;
    wire Q;

    vl_edfxtp dut (.CLK(CLK), .D(D), .DE(DE), .Q(Q));

    // Every change of Q with its time, for the specify delays
    always @(Q)
        $display("DW q value=%b time=%0.3f", Q, $realtime);

    // Inputs move 5 ns before the rising edge and Q is sampled 5 ns after it
    task cycle(input data, input enable, input expected);
        begin
            D = data;
            DE = enable;
            #5 CLK = 1'b1;
            $display("DW edge time=%0.3f", $realtime);
            #5 $display("DW check d=%b de=%b q=%b expected=%b", data, enable, Q, expected);
            CLK = 1'b0;
        end
    endtask

    initial begin
        cycle(1'b1, 1'b1, 1'b1);   // capture 1
        cycle(1'b0, 1'b1, 1'b0);   // capture 0
        cycle(1'b1, 1'b0, 1'b0);   // keep 0 against D = 1
        cycle(1'b1, 1'b0, 1'b0);
        cycle(1'b1, 1'b1, 1'b1);   // capture 1
        cycle(1'b0, 1'b0, 1'b1);   // keep 1 against D = 0
        cycle(1'b0, 1'b0, 1'b1);
        cycle(1'b0, 1'b1, 1'b0);   // capture 0
        $display("DW end");
        $finish;
    end
endmodule
