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
    localparam logic [3:0] QUOTIENT_TOP = 4'd12;

    // A window without a maximum or a minimum stores this code, which no
    // measured error reaches (the lowest is -240.5 LSB, -3848).
    localparam logic signed [12:0] MISSING = 13'sh1000;

    typedef enum logic [1:0] {IDLE, MEASURE, FINISH, DONE} phase_t;

    phase_t      phase;
    logic [1:0]  cal_sync;
    logic [9:0]  cycle;
    logic        window_end;
    logic [2:0]  target;

    logic [17:0] sum_max, sum_min;
    logic [9:0]  number_max, number_min;

    logic        dividing, store, missing;
    logic [3:0]  step;
    logic [2:0]  store_target;
    logic [23:0] dividend_max, dividend_min;
    logic [10:0] divisor_max, divisor_min;
    logic [10:0] partial_max, partial_min;
    logic [12:0] shift_max, shift_min;
    logic [11:0] trial_max, trial_min;

    logic [13:0]        quotient_sum;
    logic signed [13:0] error;
    logic signed [12:0] corrections [8];

    // Synchronise CAL from the board
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            cal_sync <= 2'b00;
        else
            cal_sync <= {cal_sync[0], cal};
    end

    // Step through the eight pilot windows
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            phase <= IDLE;
            pilot <= 3'd0;
            cycle <= 10'd0;
            window_end <= 1'b0;
            target <= 3'd0;
        end else begin
            window_end <= 1'b0;
            if (!cal_sync[1]) begin
                phase <= IDLE;
                pilot <= 3'd0;
                cycle <= 10'd0;
            end else begin
                case (phase)
                    IDLE: begin
                        phase <= MEASURE;
                        pilot <= 3'd0;
                        cycle <= 10'd0;
                    end
                    MEASURE: begin
                        cycle <= cycle + 10'd1;
                        if (cycle == LAST_CYCLE) begin
                            window_end <= 1'b1;
                            target <= pilot;
                            if (pilot == 3'd7)
                                phase <= FINISH;
                            else
                                pilot <= pilot + 3'd1;
                        end
                    end
                    FINISH: begin
                        if (store && store_target == 3'd7)
                            phase <= DONE;
                    end
                    default: ;
                endcase
            end
        end
    end

    // Accumulate the extremes after the settling wait
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sum_max <= '0;
            sum_min <= '0;
            number_max <= '0;
            number_min <= '0;
        end else if (phase == MEASURE && cycle >= SETTLE_CYCLES) begin
            if (max_taken) begin
                sum_max <= sum_max + 18'(count_max);
                number_max <= number_max + 10'd1;
            end
            if (min_taken) begin
                sum_min <= sum_min + 18'(count_min);
                number_min <= number_min + 10'd1;
            end
        end else begin
            sum_max <= '0;
            sum_min <= '0;
            number_max <= '0;
            number_min <= '0;
        end
    end

    // Divide each sum by its number of extremes
    // The quotient is round(16 sum / number), taken as
    // floor((32 sum + number) / (2 number)) by restoring division, one bit a
    // clock. It stays below 2^13, so the dividend's top 11 bits start as the
    // partial remainder and its low 13 bits shift out as the quotient shifts in.
    assign dividend_max = {1'b0, sum_max, 5'd0} + 24'(number_max);
    assign dividend_min = {1'b0, sum_min, 5'd0} + 24'(number_min);
    assign trial_max = {partial_max, shift_max[12]};
    assign trial_min = {partial_min, shift_min[12]};

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            dividing <= 1'b0;
            store <= 1'b0;
            missing <= 1'b0;
            step <= 4'd0;
            store_target <= 3'd0;
            divisor_max <= '0;
            divisor_min <= '0;
            partial_max <= '0;
            partial_min <= '0;
            shift_max <= '0;
            shift_min <= '0;
        end else begin
            store <= 1'b0;
            if (window_end) begin
                divisor_max <= {number_max, 1'b0};
                divisor_min <= {number_min, 1'b0};
                partial_max <= dividend_max[23:13];
                partial_min <= dividend_min[23:13];
                shift_max <= dividend_max[12:0];
                shift_min <= dividend_min[12:0];
                missing <= (number_max == 10'd0) || (number_min == 10'd0);
                store_target <= target;
                step <= QUOTIENT_TOP;
                dividing <= 1'b1;
            end else if (dividing) begin
                if (trial_max >= 12'(divisor_max)) begin
                    partial_max <= 11'(trial_max - 12'(divisor_max));
                    shift_max <= {shift_max[11:0], 1'b1};
                end else begin
                    partial_max <= trial_max[10:0];
                    shift_max <= {shift_max[11:0], 1'b0};
                end
                if (trial_min >= 12'(divisor_min)) begin
                    partial_min <= 11'(trial_min - 12'(divisor_min));
                    shift_min <= {shift_min[11:0], 1'b1};
                end else begin
                    partial_min <= trial_min[10:0];
                    shift_min <= {shift_min[11:0], 1'b0};
                end
                if (step == 4'd0) begin
                    dividing <= 1'b0;
                    store <= 1'b1;
                end else begin
                    step <= step - 4'd1;
                end
            end
        end
    end

    // Store the pilot's error in sixteenths of an LSB
    // The ideal code of pilot k is 16.5 + 32 k LSB, 264 + 512 k sixteenths.
    assign quotient_sum = 14'(shift_max) + 14'(shift_min) + 14'd1;
    assign error = $signed({1'b0, quotient_sum[13:1]}) - $signed({1'b0, store_target, 9'd264});

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            for (int i = 0; i < 8; i++)
                corrections[i] <= '0;
        end else if (store) begin
            corrections[store_target] <= missing ? MISSING : error[12:0];
        end
    end

    assign corr = corrections[select];
    assign cal_done = (phase == DONE);

endmodule
