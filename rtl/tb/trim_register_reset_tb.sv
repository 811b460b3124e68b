// Trim register reset test
`timescale 1ns / 1ps

module trim_register_reset_tb;

    localparam real PERIOD = 20.0;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic write = 1'bx;
    logic [3:0] data = 4'bx;
    logic lock = 1'bx;
    logic [3:0] trim;
    logic locked;

    logic [4:0] unknown = '0;
    integer samples = 0;
    integer seed = 11;
    integer cycles;
    integer index;

    trim_register dut (
        .clk(clk), .rst_n(rst_n), .write(write), .data(data), .lock(lock),
        .trim(trim), .locked(locked)
    );

    // Pick 0, 1, x or z
    function automatic logic random_level();
        case ($random(seed) & 3)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    // Note every output bit that is x or z
    task automatic sample(input string label);
        logic [4:0] outputs;
        string name;
        outputs = {locked, trim};
        samples = samples + 1;
        for (index = 0; index < 5; index = index + 1)
            if ($isunknown(outputs[index])) begin
                if (index == 4)
                    name = "locked";
                else
                    name = $sformatf("trim[%0d]", index);
                if (!unknown[index])
                    $display("UNKNOWN %s at %0d ns, %s", name, $time, label);
                unknown[index] = 1'b1;
            end
    endtask

    initial begin
        // Assert reset with the clock and every input unknown
        $display("reset test: reset with every input unknown");
        #5;
        rst_n = 1'b0;
        #5;
        sample("clock unknown");

        // Toggle the clock and scramble the inputs under reset
        $display("reset test: inputs toggling under reset");
        for (cycles = 0; cycles < 16; cycles = cycles + 1) begin
            clk = 1'b0;
            write = random_level();
            lock = random_level();
            data = {random_level(), random_level(), random_level(), random_level()};
            #(PERIOD / 2.0);
            sample("clock low");
            clk = cycles[2] ? random_level() : 1'b1;
            #(PERIOD / 2.0);
            sample("clock high");
        end

        // Release reset with the strobe and lock low and the data moving
        $display("reset test: reset released");
        clk = 1'b0;
        write = 1'b0;
        lock = 1'b0;
        #(PERIOD / 2.0);
        rst_n = 1'b1;
        for (cycles = 0; cycles < 4; cycles = cycles + 1) begin
            data = {random_level(), random_level(), random_level(), random_level()};
            clk = 1'b1;
            #(PERIOD / 2.0);
            sample("after release");
            clk = 1'b0;
            #(PERIOD / 2.0);
        end

        $display("samples: %0d", samples);
        $display("unknowns: %0d", $countones(unknown));
        $finish;
    end

endmodule
