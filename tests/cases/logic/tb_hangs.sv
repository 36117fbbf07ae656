// never finishes
`timescale 1ns / 1ps
module tb_hangs;
    logic clock = 0;
    always #1 clock = ~clock;
endmodule
