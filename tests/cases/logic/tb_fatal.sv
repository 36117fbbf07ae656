// stops with $fatal after its summary
module tb_fatal;
    initial begin
        $display("# 2 checks");
        $display("failures = 0");
        $fatal(1, "stopped");
    end
endmodule
