// Trim register testbench
`timescale 1ns / 1ps

module trim_register_tb;

    localparam real IREF = 10.0e-6;
    localparam real PERIOD = 20.0;
    localparam logic [3:0] NOMINAL_CODE = 4'd6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic write = 1'b0;
    logic [3:0] data = 4'd0;
    logic lock = 1'b0;
    logic [3:0] trim;
    logic locked;
    real iref_scale = 1.0;
    real ibias;

    logic [3:0] expected_code = NOMINAL_CODE;
    logic expected_locked = 1'b0;
    integer checks = 0;
    integer failures = 0;
    integer step;

    trim_register dut (
        .clk(clk), .rst_n(rst_n), .write(write), .data(data), .lock(lock),
        .trim(trim), .locked(locked)
    );

    // The mirror of 24 units plus binary units of 1, 2, 4 and 8, against a diode of 30
    bias_model #(
        .IBIAS_ZERO(IREF * 24.0 / 30.0),
        .STEP0(IREF * 1.0 / 30.0),
        .STEP1(IREF * 2.0 / 30.0),
        .STEP2(IREF * 4.0 / 30.0),
        .STEP3(IREF * 8.0 / 30.0)
    ) model (
        .trim(trim), .iref_scale(iref_scale), .ibias(ibias)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Compare the outputs and the bias current with the expected state
    task automatic check(input string label);
        real expected_current;
        expected_current = iref_scale * IREF * (24.0 + expected_code) / 30.0;
        checks = checks + 1;
        if (trim !== expected_code || locked !== expected_locked) begin
            failures = failures + 1;
            $display("FAIL %s: trim %b locked %b, expected %b and %b",
                label, trim, locked, expected_code, expected_locked);
        end else if (ibias < 0.0 || (ibias - expected_current) > 1e-9 * IREF
                || (expected_current - ibias) > 1e-9 * IREF) begin
            failures = failures + 1;
            $display("FAIL %s: bias current %g A, expected %g A", label, ibias, expected_current);
        end
    endtask

    // Drive one clock cycle from a falling edge, then check after the rising edge
    task automatic cycle(input logic write_value, input logic [3:0] data_value,
            input logic lock_value, input string label);
        @(negedge clk);
        write = write_value;
        data = data_value;
        lock = lock_value;
        @(posedge clk);
        if (write_value && !expected_locked)
            expected_code = data_value;
        if (lock_value)
            expected_locked = 1'b1;
        #1;
        check(label);
    endtask

    // Assert reset in the middle of a cycle and release it on a falling edge
    task automatic reset_now(input string label);
        rst_n = 1'b0;
        expected_code = NOMINAL_CODE;
        expected_locked = 1'b0;
        #1;
        check({label, ", reset asserted"});
        repeat (2) @(negedge clk);
        write = 1'b0;
        lock = 1'b0;
        rst_n = 1'b1;
        #1;
        check({label, ", reset released"});
    endtask

    initial begin
        // Release the power-on reset
        $display("logic bench: power-on reset");
        repeat (2) @(negedge clk);
        write = 1'b0;
        lock = 1'b0;
        rst_n = 1'b1;
        #1;
        check("power-on reset");

        // Hold the code while data moves with the strobe low
        $display("logic bench: strobe low");
        for (step = 0; step < 4; step = step + 1)
            cycle(1'b0, 4'(step * 5 + 1), 1'b0, $sformatf("strobe low, data %0d", step * 5 + 1));

        // Write every code in an order that flips several bits at a time
        $display("logic bench: every code");
        for (step = 0; step < 16; step = step + 1)
            cycle(1'b1, 4'((step * 7 + 3) % 16), 1'b0, $sformatf("write %0d", (step * 7 + 3) % 16));

        // Follow the end codes at both ends of the reference range
        $display("logic bench: reference at 0.8 and 1.2");
        iref_scale = 0.8;
        cycle(1'b1, 4'd0, 1'b0, "write 0 at 0.8 reference");
        cycle(1'b1, 4'd15, 1'b0, "write 15 at 0.8 reference");
        iref_scale = 1.2;
        #1;
        check("hold 15 at 1.2 reference");
        cycle(1'b1, 4'd0, 1'b0, "write 0 at 1.2 reference");
        iref_scale = 1.0;
        #1;
        check("hold 0 at nominal reference");

        // Lock a code, then write every code against it
        $display("logic bench: writes while locked");
        cycle(1'b1, 4'd9, 1'b0, "write 9");
        cycle(1'b0, 4'd3, 1'b1, "lock");
        for (step = 0; step < 16; step = step + 1)
            cycle(1'b1, 4'(step), step[0], $sformatf("write %0d while locked", step));
        cycle(1'b0, 4'd0, 1'b0, "lock released");

        // Clear the lock by a reset in the middle of a write
        $display("logic bench: reset while locked");
        @(negedge clk);
        write = 1'b1;
        data = 4'd12;
        @(posedge clk);
        #3;
        reset_now("reset during a locked write");
        cycle(1'b1, 4'd12, 1'b0, "write 12 after reset");
        cycle(1'b1, 4'd5, 1'b0, "write 5 after reset");

        // Write and lock in one cycle
        $display("logic bench: write and lock together");
        cycle(1'b1, 4'd10, 1'b1, "write 10 and lock");
        cycle(1'b1, 4'd2, 1'b0, "write 2 after lock");

        // Reset between two unlocked writes
        $display("logic bench: reset between writes");
        reset_now("reset while locked");
        cycle(1'b1, 4'd14, 1'b0, "write 14");
        @(posedge clk);
        #7;
        reset_now("reset after a write");
        cycle(1'b0, 4'd1, 1'b0, "hold nominal after reset");
        cycle(1'b1, 4'd1, 1'b0, "write 1");

        $display("checks: %0d", checks);
        $display("failures: %0d", failures);
        $finish;
    end

endmodule
