// tadc step path

// The loop's critical path, kept as these kit cells through synthesis and
// simulated in transistors by every loop bench (spice/tadc_step.spice holds
// the same instances).
module tadc_step (
    input  logic       clk,
    input  logic       running,
    input  logic       cmp,
    input  logic [8:1] up_state,
    input  logic [8:1] down_state,
    output logic [7:0] d,
    output logic       t,
    output logic       direction,
    output logic       core_clock
);

    logic       direction_n;
    logic [8:1] state;

    // Capture the comparator
    // The direction is held at down while the count holds at mid-scale (and
    // in power-down), so it equals the termination bit of the next state.
    sg13g2_dfrbp_2 direction_register (
        .Q(t), .Q_N(direction_n), .CLK(clk), .D(cmp), .RESET_B(running)
    );

    // Select the next state and drive the core
    // Q_N is one inverter ahead of Q inside the flip-flop, so it drives the
    // selects with the inputs swapped; each mux2_2 drives a core input itself.
    sg13g2_mux2_2 select8 (.X(state[8]), .A0(up_state[8]), .A1(down_state[8]), .S(direction_n));
    sg13g2_mux2_2 select7 (.X(state[7]), .A0(up_state[7]), .A1(down_state[7]), .S(direction_n));
    sg13g2_mux2_2 select6 (.X(state[6]), .A0(up_state[6]), .A1(down_state[6]), .S(direction_n));
    sg13g2_mux2_2 select5 (.X(state[5]), .A0(up_state[5]), .A1(down_state[5]), .S(direction_n));
    sg13g2_mux2_2 select4 (.X(state[4]), .A0(up_state[4]), .A1(down_state[4]), .S(direction_n));
    sg13g2_mux2_2 select3 (.X(state[3]), .A0(up_state[3]), .A1(down_state[3]), .S(direction_n));
    sg13g2_mux2_2 select2 (.X(state[2]), .A0(up_state[2]), .A1(down_state[2]), .S(direction_n));
    sg13g2_mux2_2 select1 (.X(state[1]), .A0(up_state[1]), .A1(down_state[1]), .S(direction_n));

    // Drive the termination bit
    // An up step always leaves t = 1 and a down step t = 0, and the hold state
    // has t = 0 with the direction held at down, so the flip-flop's Q is the
    // termination bit itself and T skips the multiplexer.
    // The counter takes the direction through one buffer, so that T carries
    // the core's input and this buffer alone (3.5 fF); drive 4 spares the
    // counter's late select a second stage.
    sg13g2_buf_4 direction_buffer (.X(direction), .A(t));

    // Forward the clock to the core
    // The flow joins this output to the direction flip-flop's own leaf of
    // the clock tree, so the latch edge and the count take one clock point.
    assign core_clock = clk;

    assign d = state[8:1];

endmodule
