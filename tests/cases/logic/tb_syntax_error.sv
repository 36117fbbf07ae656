// does not compile
module tb_syntax_error;
    initial begin
        $display("failures = 0")
    end
endmodule
