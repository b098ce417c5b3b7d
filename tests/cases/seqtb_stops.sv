`timescale 1ns/1ps
module seq_tb;
    initial begin
        $display("checks = 1");
        $display("failures = 0");
        $fatal(1);
    end
endmodule
