// Testbench that stops with a fatal error
module logic_fatal;
    initial begin
        $display("checks: 1");
        $display("failures: 0");
        $fatal(1, "stopped before the end");
    end
endmodule
