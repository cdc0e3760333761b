// KEVCO model bench

`timescale 1ns / 1ps

module kevco_model_bench #(
    parameter real F0 = 0.0,
    parameter real F1 = 625.0e3,
    parameter real F2 = 0.0,
    parameter real F3 = 0.0,
    parameter real DUTY = 0.5,
    parameter real REST_PHASE = 0.6,
    parameter real WHITE_DENSITY = 0.0,
    parameter real FLICKER_K = 0.0,
    parameter real TRANSCONDUCTANCE = 5.0e-6,
    parameter int  SEED = 1
);

    localparam real CLOCK_NS = 1000.0;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  vin = 0.25;
    logic fm, sd, run, valid;
    logic [14:0] count;
    logic [1:0]  window = 2'd0;
    logic [1:0]  length;
    real  phase;

    int   clocks, taken, sd_file, count_file;
    int   rises = 0;
    logic write_sd;
    real  fin, middle, amplitude, first_rise, last_rise;
    string sd_name, count_name;

    kevco_channel_model #(
        .F0(F0), .F1(F1), .F2(F2), .F3(F3), .DUTY(DUTY), .REST_PHASE(REST_PHASE),
        .WHITE_DENSITY(WHITE_DENSITY), .FLICKER_K(FLICKER_K), .TRANSCONDUCTANCE(TRANSCONDUCTANCE), .SEED(SEED),
        .CLOCK_PERIOD(CLOCK_NS * 1.0e-9)
    ) dut (
        .clk(clk), .rst_n(rst_n), .vin(vin), .window(window), .fm(fm), .sd(sd), .run(run),
        .count(count), .length(length), .valid(valid), .phase(phase)
    );

    // Read the run's settings
    initial begin
        if (!$value$plusargs("clocks=%d", clocks)) clocks = 1 << 18;
        if (!$value$plusargs("fin=%f", fin)) fin = 0.0;
        if (!$value$plusargs("middle=%f", middle)) middle = 0.25;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("sd=%s", sd_name)) sd_name = "sd.txt";
        if (!$value$plusargs("counts=%s", count_name)) count_name = "counts.txt";
        if (!$value$plusargs("window=%d", window)) window = 2'd0;
        write_sd = !$test$plusargs("no_sd");
        sd_file = write_sd ? $fopen(sd_name, "w") : 1;
        count_file = $fopen(count_name, "w");
        if (sd_file == 0 || count_file == 0) begin
            $display("model_error cannot open %s or %s", sd_name, count_name);
            $fatal(1);
        end
        $display("model_run clocks %0d fin %g middle %g amplitude %g window %0d seed %0d", clocks, fin, middle, amplitude, window, SEED);
        vin = middle;
        taken = 0;
    end

    // Drive the 1 MHz clock and release RST_N at 2.2 us
    // RST_N is low from time zero, which gives no falling edge, so it is held across two
    // clock edges to reset the counter.
    always #(CLOCK_NS / 2.0) clk = ~clk;
    initial #2200 rst_n = 1'b1;

    // Move the input between clock edges
    always @(negedge clk) begin
        if (amplitude != 0.0) vin = middle + amplitude * $sin(2.0 * PI * fin * $realtime * 1.0e-9);
    end

    // Time FM's rising edges while RUN is high
    always @(posedge fm) begin
        if (run) begin
            if (rises == 0) first_rise = $realtime;
            last_rise = $realtime;
            rises = rises + 1;
        end
    end

    // Record SD and the counts once RUN is high
    // Read 1 ns after each edge, when the model's registers have settled.
    always @(posedge clk) begin
        #1;
        if (run) begin
            if (write_sd) $fdisplay(sd_file, "%0d", sd);
            if (valid) begin
                if (length != window) begin
                    $display("model_error count with LENGTH %0d in window mode %0d", length, window);
                    $fatal(1);
                end
                $fdisplay(count_file, "%0d", count);
            end
            taken = taken + 1;
            if (taken == clocks) begin
                if (rises < 2) begin
                    $display("model_fm_periods 0 0");
                end else begin
                    $display("model_fm_periods %0d %.12g", rises - 1, (last_rise - first_rise) * 1.0e-9);
                    $display("model_frequency %.9g", (rises - 1) / ((last_rise - first_rise) * 1.0e-9));
                end
                if (write_sd) $fclose(sd_file);
                $fclose(count_file);
                $finish;
            end
        end
    end

endmodule
