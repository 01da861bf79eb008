// tadc counter

module tadc_counter (
    input  logic       clk,
    input  logic       pd,
    input  logic       direction,
    output logic [8:0] up_state,
    output logic [8:0] down_state,
    output logic [9:0] code,
    output logic       valid,
    output logic       running,
    output logic [8:0] count_max,
    output logic [8:0] count_min,
    output logic       max_taken,
    output logic       min_taken
);

    localparam logic [8:0] MID_STATE = {8'd128, 1'b0};
    localparam int unsigned HOLD_CYCLES = 16;

    // Count state is {n, t}; the DAC level is c = n + t.
    logic [8:0] up_work, down_work;
    logic [8:0] up_next, down_next;
    logic [8:0] up_from_up, up_from_down, down_from_up, down_from_down;

    logic [1:0] release_sync;
    logic [4:0] hold_count;

    logic       stepped, last_stepped;
    logic       last_direction;
    logic [8:0] previous_count;
    logic       at_top, at_bottom;
    logic [1:0] reversals;

    logic [8:0] count, count_up, count_down;

    logic       blocked_up, blocked_down, turn_up, turn_down;
    logic       capture_up, capture_down;
    logic [9:0] code_at_minimum, code_at_maximum, code_blocked;
    logic [5:0] low_at_minimum, low_at_maximum;
    logic [5:0] previous_plus_up, previous_plus_down;
    logic [5:0] max_plus_up, max_plus_down, min_plus_up, min_plus_down;
    logic       max_load_if_up, max_load_if_down, min_load_if_up, min_load_if_down;
    logic [9:0] code_if_up, code_if_down;
    logic [8:0] max_if_up, max_if_down, min_if_up, min_if_down;
    logic [1:0] reversals_counted;
    logic       valid_counted;

    // Step the redundant count up or down
    function automatic logic [8:0] step_up(input logic [8:0] from);
        if (!from[0])
            return {from[8:1], 1'b1};
        else if (from[8:1] != 8'd255)
            return {from[8:1] + 8'd1, 1'b1};
        else
            return from;
    endfunction

    function automatic logic [8:0] step_down(input logic [8:0] from);
        if (from[0])
            return {from[8:1], 1'b0};
        else if (from[8:1] != 8'd0)
            return {from[8:1] - 8'd1, 1'b0};
        else
            return from;
    endfunction

    // Add a register's low five bits to those of a state's count
    // The termination bit enters as the carry, so the count's own increment
    // costs no adder. Where that increment wraps the low five bits (n ends
    // in 31 with t set) the count's low bits are 0 and nothing carries.
    function automatic logic [5:0] low_sum(input logic [4:0] register_low, input logic [5:0] state_low);
        logic [5:0] sum;
        sum = {1'b0, register_low} + {1'b0, state_low[5:1]} + {5'd0, state_low[0]};
        return {sum[5] && !(&state_low), sum[4:0]};
    endfunction

    // Precompute both next states from both registers
    // The step path selects up_state when the direction is up, so each
    // register's next value is formed from both and the direction, which
    // arrives last, drives only the final select.
    assign up_from_up = step_up(up_work);
    assign up_from_down = step_up(down_work);
    assign down_from_up = step_down(up_work);
    assign down_from_down = step_down(down_work);
    assign up_next = direction ? up_from_up : up_from_down;
    assign down_next = direction ? down_from_up : down_from_down;

    // Follow the count that the step path selects
    // The step path's own multiplexers drive the core; these copies feed
    // only the counter, so the core's drivers carry no extra load.
    assign count_up = {1'b0, up_work[8:1]} + {8'd0, up_work[0]};
    assign count_down = {1'b0, down_work[8:1]} + {8'd0, down_work[0]};
    assign count = direction ? count_up : count_down;

    // Synchronise the release of power-down
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            release_sync <= 2'b11;
        else
            release_sync <= {release_sync[0], 1'b0};
    end

    // Hold at mid-scale after the release
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            hold_count <= '0;
            running <= 1'b0;
        end else if (release_sync[1]) begin
            hold_count <= '0;
            running <= 1'b0;
        end else if (!running) begin
            hold_count <= hold_count + 5'd1;
            running <= (hold_count == 5'(HOLD_CYCLES - 1));
        end
    end

    // Step the count
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            up_work <= MID_STATE;
            down_work <= MID_STATE;
        end else begin
            if (running) begin
                up_work <= up_next;
                down_work <= down_next;
            end else begin
                up_work <= MID_STATE;
                down_work <= MID_STATE;
            end
        end
    end

    // Copy the state for the selects
    // The work registers feed the next states and the sums; this copy
    // drives the step path's selects alone, so that its clock-to-output
    // stays ahead of the direction's at the selects. The flow keeps its
    // module whole (SYNTH_KEEP_MODULES), or synthesis merges it with the
    // work registers.
    tadc_state_copy select_copy (
        .clk(clk), .pd(pd), .running(running),
        .up_next(up_next), .down_next(down_next),
        .up_state(up_state), .down_state(down_state)
    );

    // Remember the step just taken
    // at_top and at_bottom hold whether previous_count is 256 or 0, so the
    // blocked step's test starts at a register.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            stepped <= 1'b0;
            last_stepped <= 1'b0;
            last_direction <= 1'b0;
            previous_count <= 9'd128;
            at_top <= 1'b0;
            at_bottom <= 1'b0;
        end else begin
            stepped <= running;
            last_stepped <= stepped;
            last_direction <= direction;
            previous_count <= count;
            at_top <= direction ? (count_up == 9'd256) : (count_down == 9'd256);
            at_bottom <= direction ? (count_up == 9'd0) : (count_down == 9'd0);
        end
    end

    // Form the blocked step's code from registers
    assign code_blocked = {previous_count, 1'b0};

    // Find reversals and blocked steps for either direction
    // The first step after the hold only sets the direction. A step that the
    // range blocks loads both extremes, so the code saturates at either end.
    assign blocked_up = stepped && at_top;
    assign blocked_down = stepped && at_bottom;
    assign turn_up = stepped && last_stepped && !last_direction;
    assign turn_down = stepped && last_stepped && last_direction;
    assign capture_up = blocked_up || turn_up;
    assign capture_down = blocked_down || turn_down;

    // Next extremes and code for either direction
    assign max_load_if_up = blocked_up;
    assign max_load_if_down = capture_down;
    assign min_load_if_up = capture_up;
    assign min_load_if_down = blocked_down;
    assign code_if_up = blocked_up ? code_blocked : (turn_up ? code_at_minimum : code);
    assign code_if_down = blocked_down ? code_blocked : (turn_down ? code_at_maximum : code);
    assign max_if_up = max_load_if_up ? previous_count : count_max;
    assign max_if_down = max_load_if_down ? previous_count : count_max;
    assign min_if_up = min_load_if_up ? previous_count : count_min;
    assign min_if_down = min_load_if_down ? previous_count : count_min;
    assign reversals_counted = (reversals != 2'd2) ? reversals + 2'd1 : reversals;
    assign valid_counted = valid || (reversals == 2'd1);

    // Add the low five bits of each next count to each register it may meet
    assign previous_plus_up = low_sum(previous_count[4:0], up_work[5:0]);
    assign previous_plus_down = low_sum(previous_count[4:0], down_work[5:0]);
    assign max_plus_up = low_sum(count_max[4:0], up_work[5:0]);
    assign max_plus_down = low_sum(count_max[4:0], down_work[5:0]);
    assign min_plus_up = low_sum(count_min[4:0], up_work[5:0]);
    assign min_plus_down = low_sum(count_min[4:0], down_work[5:0]);

    // Register the low halves of both reversal codes a clock ahead
    // low_at_minimum always holds the low five bits and the carry of
    // count_max + previous_count, and low_at_maximum those of
    // previous_count + count_min, because each takes the sum of the values
    // that those registers take at the same edge. A reversal then adds only
    // the high four bits and the registered carry.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            low_at_minimum <= 6'd0;
            low_at_maximum <= 6'd0;
        end else begin
            low_at_minimum <= direction ? (max_load_if_up ? previous_plus_up : max_plus_up)
                                        : (max_load_if_down ? previous_plus_down : max_plus_down);
            low_at_maximum <= direction ? (min_load_if_up ? previous_plus_up : min_plus_up)
                                        : (min_load_if_down ? previous_plus_down : min_plus_down);
        end
    end

    assign code_at_minimum = {{1'b0, count_max[8:5]} + {1'b0, previous_count[8:5]} + {4'd0, low_at_minimum[5]},
                              low_at_minimum[4:0]};
    assign code_at_maximum = {{1'b0, previous_count[8:5]} + {1'b0, count_min[8:5]} + {4'd0, low_at_maximum[5]},
                              low_at_maximum[4:0]};

    // Capture the extremes and the code
    // max_taken and min_taken mark the cycle after an extreme is loaded, for
    // the calibration machine; a blocked step sets both.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            count_max <= 9'd128;
            count_min <= 9'd128;
            code <= 10'd256;
            reversals <= 2'd0;
            valid <= 1'b0;
            max_taken <= 1'b0;
            min_taken <= 1'b0;
        end else begin
            count_max <= direction ? max_if_up : max_if_down;
            count_min <= direction ? min_if_up : min_if_down;
            code <= direction ? code_if_up : code_if_down;
            max_taken <= direction ? blocked_up : capture_down;
            min_taken <= direction ? capture_up : blocked_down;
            if (!stepped) begin
                reversals <= 2'd0;
                valid <= 1'b0;
            end else if (direction ? capture_up : capture_down) begin
                reversals <= reversals_counted;
                valid <= valid_counted;
            end
        end
    end

endmodule


// tadc state copy

module tadc_state_copy (
    input  logic       clk,
    input  logic       pd,
    input  logic       running,
    input  logic [8:0] up_next,
    input  logic [8:0] down_next,
    output logic [8:0] up_state,
    output logic [8:0] down_state
);

    localparam logic [8:0] MID_STATE = {8'd128, 1'b0};

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            up_state <= MID_STATE;
            down_state <= MID_STATE;
        end else if (running) begin
            up_state <= up_next;
            down_state <= down_next;
        end else begin
            up_state <= MID_STATE;
            down_state <= MID_STATE;
        end
    end

endmodule
