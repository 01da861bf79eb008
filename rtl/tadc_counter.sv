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
    logic [8:0] up_next, down_next;
    logic [8:0] state;

    logic [1:0] release_sync;
    logic [4:0] hold_count;

    logic       stepped, last_stepped;
    logic       last_direction;
    logic [8:0] previous_count;
    logic [1:0] reversals;

    logic [8:0] count;
    logic       reversal, blocked;

    // Follow the state that the step path selects
    // The step path's own multiplexers drive the core; this copy feeds only
    // the next-state logic, so the core's drivers carry no extra load.
    assign state = direction ? up_state : down_state;
    assign count = {1'b0, state[8:1]} + {8'd0, state[0]};

    // Precompute both next states
    always_comb begin
        if (!state[0])
            up_next = {state[8:1], 1'b1};
        else if (state[8:1] != 8'd255)
            up_next = {state[8:1] + 8'd1, 1'b1};
        else
            up_next = state;

        if (state[0])
            down_next = {state[8:1], 1'b0};
        else if (state[8:1] != 8'd0)
            down_next = {state[8:1] - 8'd1, 1'b0};
        else
            down_next = state;
    end

    // Synchronise the release of power-down
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            release_sync <= 2'b11;
        else
            release_sync <= {release_sync[0], 1'b0};
    end

    // Hold at mid-scale while the bias settles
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
            up_state <= MID_STATE;
            down_state <= MID_STATE;
        end else begin
            if (running) begin
                up_state <= up_next;
                down_state <= down_next;
            end else begin
                up_state <= MID_STATE;
                down_state <= MID_STATE;
            end
        end
    end

    // Remember the step just taken
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            stepped <= 1'b0;
            last_stepped <= 1'b0;
            last_direction <= 1'b0;
            previous_count <= 9'd128;
        end else begin
            stepped <= running;
            last_stepped <= stepped;
            last_direction <= direction;
            previous_count <= count;
        end
    end

    // Find reversals and blocked steps
    // The first step after the hold only sets the direction. A step that the
    // range blocks loads both extremes, so the code saturates at either end.
    assign blocked = stepped && ((direction && previous_count == 9'd256) ||
                                 (!direction && previous_count == 9'd0));
    assign reversal = stepped && last_stepped && (direction != last_direction);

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
            max_taken <= 1'b0;
            min_taken <= 1'b0;
            if (!stepped) begin
                reversals <= 2'd0;
                valid <= 1'b0;
            end else if (blocked) begin
                count_max <= previous_count;
                count_min <= previous_count;
                max_taken <= 1'b1;
                min_taken <= 1'b1;
                code <= {previous_count, 1'b0};
                if (reversals != 2'd2)
                    reversals <= reversals + 2'd1;
                valid <= valid || (reversals == 2'd1);
            end else if (reversal) begin
                if (last_direction) begin
                    count_max <= previous_count;
                    max_taken <= 1'b1;
                    code <= {1'b0, previous_count} + {1'b0, count_min};
                end else begin
                    count_min <= previous_count;
                    min_taken <= 1'b1;
                    code <= {1'b0, count_max} + {1'b0, previous_count};
                end
                if (reversals != 2'd2)
                    reversals <= reversals + 2'd1;
                valid <= valid || (reversals == 2'd1);
            end
        end
    end

endmodule
