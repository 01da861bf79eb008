// tadc calibration machine

module tadc_calibration (
    input  logic               clk,
    input  logic               pd,
    input  logic               cal,
    input  logic [2:0]         select,
    input  logic [8:0]         count_max,
    input  logic [8:0]         count_min,
    input  logic               max_taken,
    input  logic               min_taken,
    output logic [2:0]         pilot,
    output logic signed [12:0] corr,
    output logic               cal_done
);

    localparam logic [9:0] LAST_CYCLE = 10'd1023;
    localparam logic [9:0] SETTLE_CYCLES = 10'd256;

    // Steps after the window's end, one a clock: three to flush the
    // accumulators' carries, two for each of the fourteen quotient bits,
    // fifteen for the serial rounding and subtraction, and the store.
    localparam logic [5:0] FLUSH_LAST = 6'd3;
    localparam logic [5:0] DIVIDE_FIRST = 6'd4;
    localparam logic [5:0] DIVIDE_LAST = 6'd31;
    localparam logic [5:0] SERIAL_FIRST = 6'd32;
    localparam logic [5:0] SERIAL_LAST = 6'd46;
    localparam logic [5:0] STORE_STEP = 6'd47;

    // A window without a maximum or a minimum stores this code, which no
    // measured error reaches (the lowest is -240.5 LSB, -3848).
    localparam logic signed [12:0] MISSING = 13'sh1000;

    typedef enum logic [1:0] {IDLE, MEASURE, FINISH, DONE} phase_t;

    phase_t      phase;
    logic [1:0]  cal_sync;
    logic [9:0]  cycle;
    logic        window_end;
    logic [2:0]  target;
    logic        accumulating;

    logic [8:0]  extreme;
    logic        add_max, add_min;

    logic [5:0]  step, step_next;
    logic        clear_mode, accumulate_mode, divide_low_mode, divide_high_mode, shift_mode;
    logic        store, missing;

    logic [23:0] work_max, work_min;
    logic [9:0]  number_max, number_min;

    logic [3:0]  bit_index;
    logic [14:0] ideal_bits;
    logic        bit_max, bit_min, round_max, round_min, total, ideal, error_bit;
    logic        carry_max, carry_min, carry_total, borrow_error;

    logic signed [12:0] corrections [8];

    logic [2:0]  select_held;

    logic [1:0]  quiet_count;
    logic        clock_enable, machine_clock;

    // Synchronise CAL from the board
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            cal_sync <= 2'b00;
        else
            cal_sync <= {cal_sync[0], cal};
    end

    // Gate the machine's clock while it is idle
    // The clock stops three edges after the machine has gone idle with no
    // step left, when every gated register holds its idle value, and runs
    // again at the edge where the synchronised CAL first stands high, so no
    // edge that changes a register is lost. CAL's synchroniser and the
    // read register CORR stay on the free clock.
    always_ff @(posedge machine_clock or posedge pd) begin
        if (pd)
            quiet_count <= 2'd0;
        else if (cal_sync[1] || phase != IDLE || step != 6'd0)
            quiet_count <= 2'd0;
        else if (quiet_count != 2'd3)
            quiet_count <= quiet_count + 2'd1;
    end

    assign clock_enable = cal_sync[1] || (quiet_count != 2'd3);

    sg13g2_lgcp_1 clock_gate (.GCLK(machine_clock), .CLK(clk), .GATE(clock_enable));

    // Step through the eight pilot windows
    // PILOT and CAL_DONE leave the block, so they and the phase take the
    // free clock with the gate's enable, and change only at the edges that
    // the gate passes; CAL_DONE is a register, not a decode of the phase,
    // to leave its port the whole output budget.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            phase <= IDLE;
            pilot <= 3'd0;
            cal_done <= 1'b0;
        end else if (clock_enable) begin
            if (!cal_sync[1]) begin
                phase <= IDLE;
                pilot <= 3'd0;
                cal_done <= 1'b0;
            end else begin
                case (phase)
                    IDLE: begin
                        phase <= MEASURE;
                        pilot <= 3'd0;
                    end
                    MEASURE: begin
                        if (cycle == LAST_CYCLE) begin
                            if (pilot == 3'd7)
                                phase <= FINISH;
                            else
                                pilot <= pilot + 3'd1;
                        end
                    end
                    FINISH: begin
                        if (store && target == 3'd7) begin
                            phase <= DONE;
                            cal_done <= 1'b1;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // Count the clocks of each window
    always_ff @(posedge machine_clock or posedge pd) begin
        if (pd) begin
            cycle <= 10'd0;
            window_end <= 1'b0;
            target <= 3'd0;
        end else begin
            window_end <= 1'b0;
            if (!cal_sync[1] || phase != MEASURE) begin
                cycle <= 10'd0;
            end else begin
                cycle <= cycle + 10'd1;
                if (cycle == LAST_CYCLE) begin
                    window_end <= 1'b1;
                    target <= pilot;
                end
            end
        end
    end

    assign accumulating = (phase == MEASURE) && (cycle >= SETTLE_CYCLES);

    // Register the extremes
    // A blocked step loads both extremes with the same count, so one
    // register holds whichever was taken.
    always_ff @(posedge machine_clock or posedge pd) begin
        if (pd) begin
            extreme <= '0;
            add_max <= 1'b0;
            add_min <= 1'b0;
        end else begin
            extreme <= max_taken ? count_max : count_min;
            add_max <= accumulating && max_taken;
            add_min <= accumulating && min_taken;
        end
    end

    // Sequence the steps after each window
    // The steps run on while CAL is low, so a window that ended is stored.
    // Each mode is a flip-flop of its own, set a clock ahead, because it
    // selects the next value of every work register.
    always_comb begin
        if (window_end)
            step_next = 6'd1;
        else if (step == STORE_STEP)
            step_next = 6'd0;
        else if (step != 6'd0)
            step_next = step + 6'd1;
        else
            step_next = 6'd0;
    end

    always_ff @(posedge machine_clock or posedge pd) begin
        if (pd) begin
            step <= 6'd0;
            clear_mode <= 1'b0;
            accumulate_mode <= 1'b0;
            divide_low_mode <= 1'b0;
            divide_high_mode <= 1'b0;
            shift_mode <= 1'b0;
            store <= 1'b0;
            missing <= 1'b0;
        end else begin
            step <= step_next;
            clear_mode <= (step_next == 6'd0) && !accumulating;
            accumulate_mode <= accumulating || ((step_next != 6'd0) && (step_next <= FLUSH_LAST));
            divide_low_mode <= (step_next >= DIVIDE_FIRST) && (step_next <= DIVIDE_LAST) && !step_next[0];
            divide_high_mode <= (step_next >= DIVIDE_FIRST) && (step_next <= DIVIDE_LAST) && step_next[0];
            shift_mode <= (step_next >= SERIAL_FIRST) && (step_next <= SERIAL_LAST);
            store <= (step_next == STORE_STEP);
            missing <= (number_max == 10'd0) || (number_min == 10'd0);
        end
    end

    // Accumulate, divide and round each extreme
    // Each work register holds its sum in bits 22 to 5, in chunks of five,
    // four and nine bits whose carries are registered. The division then runs in place:
    // bits 23 to 14 are the partial remainder and bits 13 to 0 shift the
    // dividend 32 sum out as the quotient floor(32 sum / number) shifts in.
    // Each quotient bit takes two clocks, the remainder's low six bits and
    // then its high five. The serial steps shift the quotients out from
    // bit 0, and the maxima's register takes the error bits in at bit 13.
    tadc_calibration_channel channel_max (
        .clk(machine_clock), .pd(pd), .clear_mode(clear_mode), .accumulate_mode(accumulate_mode),
        .divide_low_mode(divide_low_mode), .divide_high_mode(divide_high_mode),
        .shift_mode(shift_mode), .add(add_max), .extreme(extreme), .serial_in(error_bit),
        .work(work_max), .number(number_max)
    );

    tadc_calibration_channel channel_min (
        .clk(machine_clock), .pd(pd), .clear_mode(clear_mode), .accumulate_mode(accumulate_mode),
        .divide_low_mode(divide_low_mode), .divide_high_mode(divide_high_mode),
        .shift_mode(shift_mode), .add(add_min), .extreme(extreme), .serial_in(1'b0),
        .work(work_min), .number(number_min)
    );

    // Round and subtract the pilot, one bit a clock
    // Serial bit i takes bit i of each quotient a and b and forms, least
    // significant bit first, ((a + 1) / 2 + (b + 1) / 2 + 1) / 2 - ideal:
    // each halving is one bit's delay, so the error's bit i - 2 leaves at
    // bit i. The ideal code of pilot k is 16.5 + 32 k LSB, 264 + 512 k
    // sixteenths.
    assign bit_index = step[3:0];
    assign ideal_bits = {1'b0, target, 9'd264, 2'b00};
    assign bit_max = work_max[0] && (bit_index != 4'd14);
    assign bit_min = work_min[0];
    assign round_max = bit_max ^ carry_max;
    assign round_min = bit_min ^ carry_min;
    assign total = round_max ^ round_min ^ carry_total;
    assign ideal = ideal_bits[bit_index];
    assign error_bit = total ^ ideal ^ borrow_error;

    always_ff @(posedge machine_clock or posedge pd) begin
        if (pd) begin
            carry_max <= 1'b1;
            carry_min <= 1'b1;
            carry_total <= 1'b1;
            borrow_error <= 1'b0;
        end else if (!shift_mode) begin
            carry_max <= 1'b1;
            carry_min <= 1'b1;
            carry_total <= 1'b1;
            borrow_error <= 1'b0;
        end else begin
            carry_max <= bit_max && carry_max;
            carry_min <= bit_min && carry_min;
            if (bit_index >= 4'd1)
                carry_total <= (round_max && round_min) || (carry_total && (round_max ^ round_min));
            if (bit_index >= 4'd2)
                borrow_error <= (!total && (ideal || borrow_error)) || (ideal && borrow_error);
        end
    end

    // Store the pilot's error in sixteenths of an LSB
    always_ff @(posedge machine_clock or posedge pd) begin
        if (pd) begin
            for (int i = 0; i < 8; i++)
                corrections[i] <= '0;
        end else if (store) begin
            corrections[target] <= missing ? MISSING : work_max[13:1];
        end
    end

    // Hold SELECT while CLK is low
    // The latch is open while CLK is high and holds SELECT from the falling
    // edge, so SELECT, which settles within 1.0 ns of the rising edge, reaches
    // CORR unchanged, and its next change passes only once the latch opens
    // at the edge that loads CORR. SELECT's hold against CORR, whose clock
    // comes late through the balanced tree, then rests on the latch.
    always_latch begin
        if (clk)
            select_held = select;
    end

    // Read the selected register
    // CORR is registered, so it shows the register that SELECT named
    // before the last rising edge.
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            corr <= '0;
        else
            corr <= corrections[select_held];
    end

endmodule

// One extreme's accumulator and divider

module tadc_calibration_channel (
    input  logic        clk,
    input  logic        pd,
    input  logic        clear_mode,
    input  logic        accumulate_mode,
    input  logic        divide_low_mode,
    input  logic        divide_high_mode,
    input  logic        shift_mode,
    input  logic        add,
    input  logic [8:0]  extreme,
    input  logic        serial_in,
    output logic [23:0] work,
    output logic [9:0]  number
);

    logic       carry_low, carry_mid;
    logic [4:0] addend_low;
    logic [3:0] addend_mid;
    logic [5:0] sum_low;
    logic [4:0] sum_mid;
    logic [8:0] sum_high;
    logic [5:0] difference;
    logic       borrow;
    logic [6:0] trial_low;
    logic [5:0] trial_high;
    logic       fits;

    // Accumulate in three chunks
    // The extreme enters the low five bits and the next four, and the top
    // nine bits only count the carry.
    assign addend_low = add ? extreme[4:0] : 5'd0;
    assign addend_mid = add ? extreme[8:5] : 4'd0;
    assign sum_low = {1'b0, work[9:5]} + {1'b0, addend_low};
    assign sum_mid = {1'b0, work[13:10]} + {1'b0, addend_mid} + {4'd0, carry_low};
    assign sum_high = work[22:14] + {8'd0, carry_mid};

    // Trial subtraction of the divisor, low six bits then high five
    assign trial_low = {1'b0, work[18:13]} - {1'b0, number[5:0]};
    assign trial_high = {1'b0, work[23:19]} - {2'b00, number[9:6]} - {5'd0, borrow};
    assign fits = !trial_high[5];

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            work <= '0;
            number <= '0;
            carry_low <= 1'b0;
            carry_mid <= 1'b0;
            difference <= '0;
            borrow <= 1'b0;
        end else begin
            if (clear_mode) begin
                work <= '0;
                number <= '0;
                carry_low <= 1'b0;
                carry_mid <= 1'b0;
            end
            if (accumulate_mode) begin
                work[9:5] <= sum_low[4:0];
                work[13:10] <= sum_mid[3:0];
                work[22:14] <= sum_high;
                carry_low <= sum_low[5];
                carry_mid <= sum_mid[4];
                if (add)
                    number <= number + 10'd1;
            end
            if (divide_low_mode) begin
                difference <= trial_low[5:0];
                borrow <= trial_low[6];
            end
            if (divide_high_mode) begin
                if (fits)
                    work <= {trial_high[3:0], difference, work[12:0], 1'b1};
                else
                    work <= {work[22:0], 1'b0};
            end
            if (shift_mode)
                work[13:0] <= {serial_in, work[13:1]};
        end
    end

endmodule
