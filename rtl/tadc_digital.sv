// tadc digital top

module tadc_digital (
    input  logic               clk,
    input  logic               pd,
    input  logic               cmp,
    input  logic               cal,
    input  logic [2:0]         select,
    output logic [7:0]         d,
    output logic               t,
    output logic [9:0]         code,
    output logic               valid,
    output logic [2:0]         pilot,
    output logic signed [12:0] corr,
    output logic               cal_done,
    output logic               core_clock
);

    logic [8:0] count_max, count_min;
    logic       max_taken, min_taken;

    // Track the input
    tadc_logic tracking (
        .clk(clk), .pd(pd), .cmp(cmp),
        .d(d), .t(t), .code(code), .valid(valid),
        .count_max(count_max), .count_min(count_min),
        .max_taken(max_taken), .min_taken(min_taken),
        .core_clock(core_clock)
    );

    // Measure the pilots
    tadc_calibration calibration (
        .clk(clk), .pd(pd), .cal(cal), .select(select),
        .count_max(count_max), .count_min(count_min),
        .max_taken(max_taken), .min_taken(min_taken),
        .pilot(pilot), .corr(corr), .cal_done(cal_done)
    );

endmodule
