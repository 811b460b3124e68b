// bias current against trim code
`timescale 1ns / 1ps

module bias_model #(
    parameter real IBIAS_ZERO = 0.0,
    parameter real STEP0 = 0.0,
    parameter real STEP1 = 0.0,
    parameter real STEP2 = 0.0,
    parameter real STEP3 = 0.0
) (
    input logic [3:0] trim,
    input real iref_scale,
    output real ibias
);

    // Flag an unknown code with a negative current, which no known code gives
    always @* begin
        if ($isunknown(trim))
            ibias = -1.0;
        else
            ibias = iref_scale * (IBIAS_ZERO
                + (trim[0] ? STEP0 : 0.0) + (trim[1] ? STEP1 : 0.0)
                + (trim[2] ? STEP2 : 0.0) + (trim[3] ? STEP3 : 0.0));
    end

endmodule
