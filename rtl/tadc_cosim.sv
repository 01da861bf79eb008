// tadc counter for d_cosim

// vlnggen reorders ports, so the co-simulated top has one input vector,
// {direction, pd, clk}, and one output vector, {running, valid, code,
// up_state, down_state}. The step path (rtl/tadc_step.sv) runs in transistors beside it.
module tadc_cosim (
    input  logic [2:0]  inputs,
    output logic [29:0] outputs
);

    logic [8:0] up_state, down_state;
    logic [9:0] code;
    logic       valid;
    logic       running;
    logic [8:0] count_max, count_min;
    logic       max_taken, min_taken;

    tadc_counter counter (
        .clk(inputs[0]),
        .pd(inputs[1]),
        .direction(inputs[2]),
        .up_state(up_state),
        .down_state(down_state),
        .code(code),
        .valid(valid),
        .running(running),
        .count_max(count_max),
        .count_min(count_min),
        .max_taken(max_taken),
        .min_taken(min_taken)
    );

    assign outputs = {running, valid, code, up_state, down_state};

endmodule
