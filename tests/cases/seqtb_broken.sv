`timescale 1ns/1ps
module seq_tb;
    logic clk = 1'b0
    initial $finish;
endmodule
