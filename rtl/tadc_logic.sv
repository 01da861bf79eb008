// tadc tracking logic

module tadc_logic (
    input  logic       clk,
    input  logic       pd,
    input  logic       cmp,
    output logic [7:0] d,
    output logic       t,
    output logic [9:0] code,
    output logic       valid,
    output logic [8:0] count_max,
    output logic [8:0] count_min,
    output logic       max_taken,
    output logic       min_taken,
    output logic       core_clock
);

    logic [8:0] up_state, down_state;
    logic       direction;
    logic       running;

    // Count and capture the reversals
    tadc_counter counter (
        .clk(clk), .pd(pd), .direction(direction),
        .up_state(up_state), .down_state(down_state),
        .code(code), .valid(valid), .running(running),
        .count_max(count_max), .count_min(count_min),
        .max_taken(max_taken), .min_taken(min_taken)
    );

    // Capture the comparator and select the step
    // The comparator is captured in one flip-flop (direction), which then
    // selects between the registered up and down states, so a late decision
    // moves the whole count by one step or not at all.
    tadc_step step (
        .clk(clk), .running(running), .cmp(cmp),
        .up_state(up_state[8:1]), .down_state(down_state[8:1]),
        .d(d), .t(t), .direction(direction),
        .core_clock(core_clock)
    );

endmodule
