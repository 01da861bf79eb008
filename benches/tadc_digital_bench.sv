// tadc digital testbench

// Reads one line of inputs a cycle from +stimulus (cmp pd glitch cal select),
// drives them between the clock edges, and writes the outputs to +trace
// just before the next rising edge. Nothing is initialised in the design.
`timescale 1ns/1ps

module tadc_digital_bench;

    localparam real PERIOD = 2.5;
    localparam real SELECT_AT = 0.4;
    localparam real CAL_AT = 0.7;
    localparam real PD_AT = 1.1;
    localparam real GLITCH_WIDTH = 0.4;
    localparam real CMP_AT = 2.05;
    localparam real SAMPLE_AT = 2.35;

    logic               clk;
    logic               pd, cmp, cal;
    logic [2:0]         select;
    logic [7:0]         d;
    logic               t;
    logic [9:0]         code;
    logic               valid;
    logic [2:0]         pilot;
    logic signed [12:0] corr;
    logic               cal_done;

    logic               cmp_line, pd_line, glitch_line, cal_line;
    logic [2:0]         select_line;
    logic               core_clock;

    integer stimulus, trace, status, cycle;
    string  stimulus_name, trace_name;
    real    start;

    tadc_digital dut (
        .clk(clk), .pd(pd), .cmp(cmp), .cal(cal), .select(select),
        .d(d), .t(t), .code(code), .valid(valid),
        .pilot(pilot), .corr(corr), .cal_done(cal_done),
        .core_clock(core_clock)
    );

    // Clock, rising at every multiple of the period
    initial begin
        clk = 1'b0;
        #(PERIOD / 2);
        forever begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    end

    // Drive each cycle's inputs and record its outputs
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("trace=%s", trace_name))
            $fatal(1, "bench: +stimulus and +trace are required");
        stimulus = $fopen(stimulus_name, "r");
        trace = $fopen(trace_name, "w");
        if (stimulus == 0 || trace == 0)
            $fatal(1, "bench: cannot open %s or %s", stimulus_name, trace_name);

        cycle = 0;
        forever begin
            status = $fscanf(stimulus, " %b %b %b %b %b", cmp_line, pd_line, glitch_line, cal_line, select_line);
            if (status != 5)
                break;
            start = cycle * PERIOD;

            #(start + SELECT_AT - $realtime) select = select_line;
            #(start + CAL_AT - $realtime) cal = cal_line;
            #(start + PD_AT - $realtime) pd = glitch_line ? 1'b1 : pd_line;
            if (glitch_line)
                #(GLITCH_WIDTH) pd = pd_line;
            #(start + CMP_AT - $realtime) cmp = cmp_line;
            #(start + SAMPLE_AT - $realtime);
            $fdisplay(trace, "%0d %b %b %b %b %b %b %b", cycle, d, t, code, valid, pilot, corr, cal_done);
            cycle = cycle + 1;
        end

        $fdisplay(trace, "end %0d", cycle);
        $fclose(trace);
        $fclose(stimulus);
        $finish;
    end

endmodule
