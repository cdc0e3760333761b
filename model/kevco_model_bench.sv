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
    parameter int  SEED = 1,
    parameter real COPY0 = 0.0,
    parameter real COPY1 = 1.25e-6 / 1.2,
    parameter real COPY2 = 0.0,
    parameter real COPY3 = 0.0,
    parameter real DAC0 = 1.125e-6,
    parameter real DAC1 = 0.0,
    parameter real DAC2 = 0.0,
    parameter real DAC3 = 0.0,
    parameter real RISE_CHARGE = 0.0,
    parameter real FALL_CHARGE = 0.0,
    parameter real C1 = 10.0e-12,
    parameter real RS = 720.0e3,
    parameter real CS = 1.0e-12,
    parameter real SUM_LEVEL = 0.72,
    parameter GM_TABLE = "",
    parameter RING_TABLE = "",
    parameter real SUM_WHITE_DENSITY = 0.0,
    parameter real SUM_FLICKER_K = 0.0
);

    localparam real CLOCK_NS = 1000.0;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real  vin = 0.25;
    logic mode = 1'b0;
    logic fm, sd, run, loop, looped, valid;
    logic [14:0] count;
    logic [1:0]  window = 2'd0;
    logic [1:0]  length;
    real  phase, lf, lfs, lf_mean;

    int   clocks, settle, taken, sd_file, count_file, trace_file;
    int   rises = 0;
    int   lf_clocks = 0;
    real  lf_sum = 0.0;
    logic write_sd;
    real  fin, middle, amplitude, first_rise, last_rise;
    real  last_edge [0:1];
    real  shortest = 0.0;
    real  shortest_from_run = 0.0;
    int   edges [0:1] = '{0, 0};
    int   settled_edges [0:1] = '{0, 0};
    string sd_name, count_name, trace_name;

    kevco_channel_model #(
        .F0(F0), .F1(F1), .F2(F2), .F3(F3), .DUTY(DUTY), .REST_PHASE(REST_PHASE),
        .WHITE_DENSITY(WHITE_DENSITY), .FLICKER_K(FLICKER_K), .TRANSCONDUCTANCE(TRANSCONDUCTANCE), .SEED(SEED),
        .CLOCK_PERIOD(CLOCK_NS * 1.0e-9),
        .COPY0(COPY0), .COPY1(COPY1), .COPY2(COPY2), .COPY3(COPY3), .DAC0(DAC0), .DAC1(DAC1), .DAC2(DAC2), .DAC3(DAC3),
        .RISE_CHARGE(RISE_CHARGE), .FALL_CHARGE(FALL_CHARGE), .C1(C1), .RS(RS), .CS(CS), .SUM_LEVEL(SUM_LEVEL),
        .GM_TABLE(GM_TABLE), .RING_TABLE(RING_TABLE), .SUM_WHITE_DENSITY(SUM_WHITE_DENSITY), .SUM_FLICKER_K(SUM_FLICKER_K)
    ) dut (
        .clk(clk), .rst_n(rst_n), .pd(1'b0), .vin(vin), .vp(0.0), .vc(0.0), .window(window), .mode(mode), .tsel(2'd0),
        .fm(fm), .sd(sd), .run(run), .loop(loop), .count(count), .length(length), .looped(looped), .valid(valid),
        .phase(phase), .lf(lf), .lfs(lfs), .lf_mean(lf_mean)
    );

    // Start the counter's always-on flip-flops at 0, powered and owing no wake hold
    // PD stays low from power-up here, where Icarus would leave them unknown for good. d_cosim
    // starts them at 0 in the channel decks, whose timing the model follows.
    initial begin
        force dut.counter.always_on.off = 2'b00;
        force dut.counter.always_on.waking = 1'b0;
        #(CLOCK_NS / 4.0);
        release dut.counter.always_on.off;
        release dut.counter.always_on.waking;
    end

    // Read the run's settings
    initial begin
        if (!$value$plusargs("clocks=%d", clocks)) clocks = 1 << 18;
        if (!$value$plusargs("fin=%f", fin)) fin = 0.0;
        if (!$value$plusargs("middle=%f", middle)) middle = 0.25;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("sd=%s", sd_name)) sd_name = "sd.txt";
        if (!$value$plusargs("counts=%s", count_name)) count_name = "counts.txt";
        if (!$value$plusargs("window=%d", window)) window = 2'd0;
        if (!$value$plusargs("mode=%d", mode)) mode = 1'b0;
        if (!$value$plusargs("settle=%d", settle)) settle = 0;
        write_sd = !$test$plusargs("no_sd");
        trace_file = 0;
        if ($value$plusargs("trace=%s", trace_name)) begin
            trace_file = $fopen(trace_name, "w");
            if (trace_file == 0) begin
                $display("model_error cannot open %s", trace_name);
                $fatal(1);
            end
        end
        sd_file = write_sd ? $fopen(sd_name, "w") : 1;
        count_file = $fopen(count_name, "w");
        if (sd_file == 0 || count_file == 0) begin
            $display("model_error cannot open %s or %s", sd_name, count_name);
            $fatal(1);
        end
        $display("model_run clocks %0d fin %g middle %g amplitude %g window %0d seed %0d", clocks, fin, middle, amplitude, window, SEED);
        if (mode) $display("model_loop settle %0d clocks", settle);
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

    // Trace FM's rising edges while RUN is high
    always @(posedge fm) begin
        if (run && trace_file != 0) $fdisplay(trace_file, "fm %.6f", $realtime);
    end

    // Time FM's rising edges while RUN is high, from the end of the settling clocks
    always @(posedge fm) begin
        if (run && taken >= settle) begin
            if (rises == 0) first_rise = $realtime;
            last_rise = $realtime;
            rises = rises + 1;
        end
    end

    // Find the shortest period between FM edges of one direction, from RUN and after settling
    always @(fm) begin
        if (run) begin
            if (edges[fm] > 0 && (shortest_from_run == 0.0 || $realtime - last_edge[fm] < shortest_from_run))
                shortest_from_run = $realtime - last_edge[fm];
            if (settled_edges[fm] > 0 && (shortest == 0.0 || $realtime - last_edge[fm] < shortest))
                shortest = $realtime - last_edge[fm];
            last_edge[fm] = $realtime;
            edges[fm] = edges[fm] + 1;
            if (taken >= settle) settled_edges[fm] = settled_edges[fm] + 1;
        end
    end

    // Record SD and the counts once RUN is high
    // Read 1 ns after each edge, when the model's registers have settled.
    always @(posedge clk) begin
        #1;
        if (run) begin
            if (write_sd) $fdisplay(sd_file, "%0d", sd);

            // Trace each clock from RUN with its edge, SD, and LF's mean over the period that it
            // starts and LF at that period's end, which the model has already reached
            if (trace_file != 0)
                $fdisplay(trace_file, "clock %0d %.6f %0d %.9g %.9g", taken, $realtime - 1.0, sd, lf_mean, lf);
            if (taken >= settle) begin
                lf_sum = lf_sum + lf_mean;
                lf_clocks = lf_clocks + 1;
            end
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
                if (mode) begin
                    if (!loop || !looped) begin
                        $display("model_error the loop mode ran with LOOP %b and LOOPED %b", loop, looped);
                        $fatal(1);
                    end
                    $display("model_lf_mean %.9g %0d", lf_sum / lf_clocks, lf_clocks);
                    if (shortest > 0.0) $display("model_fastest_ring %.9g %.9g", 1.0e9 / shortest, 1.0e9 / shortest_from_run);
                end
                if (write_sd) $fclose(sd_file);
                if (trace_file != 0) $fclose(trace_file);
                $fclose(count_file);
                $finish;
            end
        end
    end

endmodule
