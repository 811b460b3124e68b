// Bias trim register
`timescale 1ns / 1ps

module trim_register (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [3:0] data,
    input  logic       lock,
    output logic [3:0] trim,
    output logic       locked
);

    localparam logic [3:0] NOMINAL_CODE = 4'd6;

    // Load the code until the lock is set
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= NOMINAL_CODE;
        else if (write && !locked)
            trim <= data;
    end

    // Hold the lock until reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            locked <= 1'b0;
        else if (lock)
            locked <= 1'b1;
    end

endmodule
