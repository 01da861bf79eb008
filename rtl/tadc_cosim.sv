// tadc logic for d_cosim

// vlnggen reorders ports, so the co-simulated top has one input vector,
// {cmp, pd, clk}, and one output vector, {valid, code, t, d}.
module tadc_cosim (
    input  logic [2:0]  inputs,
    output logic [19:0] outputs
);

    logic [7:0] d;
    logic       t;
    logic [9:0] code;
    logic       valid;

    tadc_logic logic_core (
        .clk(inputs[0]),
        .pd(inputs[1]),
        .cmp(inputs[2]),
        .d(d),
        .t(t),
        .code(code),
        .valid(valid)
    );

    assign outputs = {valid, code, t, d};

endmodule
