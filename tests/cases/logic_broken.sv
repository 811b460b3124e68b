// Testbench that does not compile
module logic_broken;
    initial begin
        $display("checks: 1")
    end
endmodule
