// KEVCO sinc-cubed decimator testbench

`timescale 1ns / 1ps

module kevco_sinc3_bench;

    localparam int LONGEST = 16384;
    localparam int SPAN = 3 * LONGEST;
    localparam int SHOWN_FAILURES = 10;
    localparam int WATCHDOG_CLOCKS = 400000;

    // SD sources
    localparam int RANDOM = 0;
    localparam int MODULATOR = 1;

    // Input of the second-order modulator, as a fraction of 2^16
    // 0.4444 is the loop mode's density at 0.4 V and 1.2 V, the counter's activity bench's too.
    // Its ones stand alone, so SD toggles on about 89% of the clocks, the loop mode's most.
    localparam int LOOP_INPUT = 29127;

    real  period_ns = 1000.0;
    logic clk = 1'b0;
    logic run = 1'b0;
    logic sd = 1'b0;
    logic [1:0]  window = 2'd0;
    logic [42:0] word;
    logic [1:0]  length;
    logic        valid;

    string test_name = "windows";
    int    source = RANDOM;
    int    density = 0;
    logic [31:0] state = 32'h1234_5678;
    longint integrator1 = 0;
    longint integrator2 = 0;

    // Reference filter state
    longint kernel [4][SPAN];
    bit     history [SPAN];
    logic   judged = 1'b0;
    int     taken = 0;
    int     phase = 0;
    logic [1:0] setting = 2'd0;
    int     whole = 0;
    logic [42:0] expected_word = '0;
    logic [1:0]  expected_length = 2'd0;
    logic        expected_valid = 1'b0;

    int   failures = 0;
    int   words = 0;
    int   model_words = 0;
    int   expected_words = 0;
    int   clocks = 0;
    int   ones = 0;
    int   toggles = 0;
    logic sd_before = 1'b0;
    logic run_level = 1'b0;
    logic [1:0] window_level = 2'd0;

    kevco_sinc3 dut (
        .clk(clk), .run(run), .sd(sd), .window(window), .word(word), .length(length), .valid(valid)
    );

    function automatic int clocks_of(input logic [1:0] code);
        return 256 << (2 * code);
    endfunction

    // Triangular number of m + 1, zero below m = 0
    function automatic longint triangle(input longint m);
        if (m < 0) return 0;
        return (m + 1) * (m + 2) / 2;
    endfunction

    // Fill the sinc-cubed kernels
    // Each tap counts the ways to split k among three boxes of length n, by inclusion and exclusion.
    task automatic fill_kernels;
        longint n, sum;
        for (int code = 0; code < 4; code++) begin
            n = clocks_of(code[1:0]);
            sum = 0;
            for (int k = 0; k < SPAN; k++) begin
                kernel[code][k] = triangle(k) - 3 * triangle(k - n) + 3 * triangle(k - 2 * n) - triangle(k - 3 * n);
                sum += kernel[code][k];
            end
            if (sum != n * n * n || kernel[code][3 * n - 3] != 1) begin
                $display("sinc3_fail kernel of %0d clocks sums to %0d", n, sum);
                failures++;
            end
        end
    endtask

    // Convolve the bits since the restart with the kernel
    function automatic longint convolved(input logic [1:0] code);
        longint total = 0;
        int taps = 3 * clocks_of(code) - 2;
        for (int k = 0; k < taps && k < taken; k++) begin
            if (history[(taken - 1 - k) % SPAN]) total += kernel[code][k];
        end
        return total;
    endfunction

    // Next bit of SD
    function automatic logic next_bit;
        logic bit_out;
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        if (source == MODULATOR) begin
            bit_out = integrator2 >= 0;
            integrator1 += LOOP_INPUT - (bit_out ? 65536 : 0);
            integrator2 += integrator1 - (bit_out ? 65536 : 0);
            return bit_out;
        end
        return (state % 1000) < density;
    endfunction

    // Follow the filter as specified, one clock at a time
    always @(posedge clk) begin
        if (run !== 1'b1) begin
            judged = 1'b1;
            taken = 0;
            phase = 0;
            whole = 0;
            setting = window;
            expected_word = '0;
            expected_length = 2'd0;
            expected_valid = 1'b0;
        end else if (judged) begin
            history[taken % SPAN] = sd;
            taken++;
            if (phase == clocks_of(setting) - 1) begin
                expected_word = 43'(convolved(setting));
                expected_length = setting;
                expected_valid = whole >= 2;
                if (expected_valid) model_words++;
                if (window != setting) begin
                    taken = 0;
                    whole = 0;
                end else begin
                    whole++;
                end
                setting = window;
                phase = 0;
            end else begin
                phase++;
                expected_valid = 1'b0;
            end
        end
    end

    // Compare every output on every clock once a low RUN has cleared the filter
    always @(negedge clk) begin
        if (judged) begin
            if (valid === 1'b1) words++;
            if (word !== expected_word || length !== expected_length || valid !== expected_valid) begin
                if (failures < SHOWN_FAILURES) begin
                    $display("sinc3_fail %s at %0t ns word %0d length %0d valid %b against %0d, %0d and %b",
                             test_name, $time, word, length, valid, expected_word, expected_length, expected_valid);
                end
                failures++;
            end
        end
    end

    // Clock from the period that the run gives
    initial begin
        void'($value$plusargs("period_ns=%f", period_ns));
        forever #(period_ns / 2.0) clk = ~clk;
    end

    // Drive RUN, WINDOW and SD for a number of clocks, at the falling edges
    task automatic drive(input int count);
        repeat (count) begin
            @(negedge clk);
            run = run_level;
            window = window_level;
            sd = run_level ? next_bit() : 1'b0;
            clocks++;
            if (run_level) begin
                ones += sd;
                toggles += sd != sd_before;
            end
            sd_before = sd;
        end
    endtask

    // Hold RUN low, with WINDOW set for the next start
    task automatic hold(input int count, input logic [1:0] code);
        run_level = 1'b0;
        window_level = code;
        drive(count);
    endtask

    // Raise RUN, or keep it high, for a number of clocks
    task automatic keep_running(input int count);
        run_level = 1'b1;
        drive(count);
    endtask

    // Run a number of whole windows from a boundary or a start
    // WINDOW moves to next in the last window, at a clock drawn from the state, so that the
    // change waits for the boundary.
    task automatic windows_of(input logic [1:0] code, input int count, input logic [1:0] next);
        int at = state % clocks_of(code);
        keep_running(clocks_of(code) * (count - 1) + at);
        window_level = next;
        keep_running(clocks_of(code) - at);
    endtask

    // Count the words of a group of whole windows of one length, with VALID from the third
    task automatic expect_group(input int count);
        if (count > 2) expected_words += count - 2;
    endtask

    // Lengths up and back down, and writes that leave the length as it was
    task automatic test_windows;
        source = RANDOM;
        density = 300;
        hold(4, 2'd0);
        windows_of(2'd0, 5, 2'd1);
        expect_group(5);
        windows_of(2'd1, 4, 2'd2);
        expect_group(4);
        windows_of(2'd2, 3, 2'd3);
        expect_group(3);
        windows_of(2'd3, 4, 2'd2);
        expect_group(4);
        windows_of(2'd2, 3, 2'd1);
        expect_group(3);
        windows_of(2'd1, 3, 2'd0);
        expect_group(3);

        // Write another length and back within the third window
        windows_of(2'd0, 2, 2'd0);
        window_level = 2'd3;
        keep_running(100);
        window_level = 2'd0;
        keep_running(156);
        windows_of(2'd0, 3, 2'd0);
        windows_of(2'd0, 1, 2'd2);
        expect_group(7);
        windows_of(2'd2, 2, 2'd2);
        hold(3, 2'd0);
    endtask

    // RUN falling and rising within windows
    task automatic test_run;
        source = RANDOM;
        density = 400;
        hold(2, 2'd0);
        keep_running(3 * 256 + 100);
        expect_group(3);
        hold(1, 2'd0);
        keep_running(2 * 256 + 255);
        hold(5, 2'd1);
        keep_running(1024 + 17);
        hold(20, 2'd1);
        keep_running(4 * 1024 + 1);
        expect_group(4);
        hold(1, 2'd3);
        keep_running(3);

        // Write WINDOW on the clock on which RUN rises, which the filter takes only at the boundary
        hold(2, 2'd0);
        window_level = 2'd2;
        drive(3);
        window_level = 2'd1;
        keep_running(1);
        window_level = 2'd2;
        keep_running(3 * 4096 - 1);
        expect_group(3);
        hold(2, 2'd0);
    endtask

    // All zeros and all ones, the latter to the full scale of 2^42 at 16384 clocks
    task automatic test_extremes;
        source = RANDOM;
        density = 1000;
        hold(2, 2'd3);
        windows_of(2'd3, 4, 2'd3);
        expect_group(4);
        hold(2, 2'd0);
        windows_of(2'd0, 4, 2'd0);
        expect_group(4);
        density = 0;
        hold(2, 2'd3);
        windows_of(2'd3, 3, 2'd0);
        expect_group(3);
        windows_of(2'd0, 3, 2'd0);
        expect_group(3);
        hold(2, 2'd0);
    endtask

    // Random SD at densities from 0.1 to 0.5
    task automatic test_densities;
        source = RANDOM;
        for (int step = 1; step <= 5; step++) begin
            density = 100 * step;
            hold(2, 2'd0);
            windows_of(2'd0, 4, 2'd1);
            expect_group(4);
            windows_of(2'd1, 4, 2'd2);
            expect_group(4);
            windows_of(2'd2, 3, 2'd0);
            expect_group(3);
        end
        hold(2, 2'd0);
    endtask

    // The loop mode's SD from a second-order modulator, over 16384-clock windows
    task automatic test_workload;
        source = MODULATOR;
        hold(4, 2'd3);
        windows_of(2'd3, 4, 2'd3);
        expect_group(4);
        hold(2, 2'd3);
    endtask

    // Run the named test
    initial begin
        void'($value$plusargs("test=%s", test_name));
        fill_kernels();
        case (test_name)
            "windows":   test_windows();
            "run":       test_run();
            "extremes":  test_extremes();
            "densities": test_densities();
            "workload":  test_workload();
            default: begin
                $display("sinc3_fail unknown test %s", test_name);
                failures++;
            end
        endcase

        $display("sinc3_case %s clocks %0d ones %0d toggles %0d words %0d of %0d expected", test_name, clocks, ones,
                 toggles, words, expected_words);
        $display("FIGURE cycles %0d", clocks);
        if (failures == 0 && words == expected_words && model_words == expected_words && expected_words > 0) begin
            $display("BENCH PASS");
        end else begin
            $display("sinc3_fail %s with %0d mismatches, %0d words and %0d from the reference, %0d expected", test_name,
                     failures, words, model_words, expected_words);
            $display("BENCH FAIL");
        end
        $finish;
    end

    // Stop a run that never ends
    initial begin
        #(WATCHDOG_CLOCKS * 1000.0);
        $display("sinc3_fail %s reached the watchdog at %0t ns", test_name, $time);
        $display("BENCH FAIL");
        $finish;
    end

endmodule
