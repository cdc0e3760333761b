// KEVCO sinc-cubed decimator reset test

`timescale 1ns / 1ps

module kevco_sinc3_reset_test;

    localparam real CLOCK_NS = 1000.0;
    localparam int  OUTPUTS = 46;
    localparam int  CLOCKS = 1400;
    localparam int  WINDOW_CLOCKS = 256;
    localparam int  RELEASES = 2;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic sd = 1'bx;
    logic pd = 1'bx;
    logic [1:0]  window;
    logic        run, loop, looped, counted;
    logic [14:0] count;
    logic [1:0]  counted_length;
    logic [42:0] word;
    logic [1:0]  length;
    logic        valid;

    int   seed = 7;
    int   releases = 0;
    logic asserted = 1'b0;
    logic [OUTPUTS - 1:0] unknown = '0;
    int   edges = 0;
    int   run_edge[RELEASES] = '{0, 0};
    string valid_edges[RELEASES] = '{"", ""};
    int   length_wrong[RELEASES] = '{0, 0};
    int   words_zero[RELEASES] = '{0, 0};

    // The counter gives RUN and its windows, as in the system
    kevco_decimator decimator (
        .clk(clk), .rst_n(rst_n), .pd(pd), .sd(sd), .window(window), .mode(1'b0), .tsel(2'd0), .run(run), .loop(loop),
        .count(count), .length(counted_length), .looped(looped), .valid(counted)
    );

    kevco_sinc3 dut (
        .clk(clk), .run(run), .sd(sd), .window(window), .word(word), .length(length), .valid(valid)
    );

    function automatic string output_name(input int index);
        if (index == OUTPUTS - 1) return "sinc3.valid";
        if (index >= 43) return $sformatf("sinc3.length[%0d]", index - 43);
        return $sformatf("sinc3.word[%0d]", index);
    endfunction

    function automatic string listed(input string items);
        if (items == "") return " none";
        return items;
    endfunction

    // Record every output bit that is x or z
    task automatic check;
        logic [OUTPUTS - 1:0] levels;
        levels = {valid, length, word};
        for (int index = 0; index < OUTPUTS; index++) begin
            if (levels[index] !== 1'b0 && levels[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("reset_unknown %s is %b at %0d ns", output_name(index), levels[index], $time);
            end
        end
    endtask

    // Start the clock from an unknown level
    initial begin
        #700 clk = 1'b0;
        forever #(CLOCK_NS / 2.0) clk = ~clk;
    end

    // Power up with PD high, assert RST_N from an unknown level, release PD while RST_N is low,
    // and release RST_N two clocks later, after which the counter owes the wake hold
    // The filter is cleared synchronously while RUN is low, so its outputs are judged from the
    // first rising edge after RST_N falls.
    initial begin
        #100 pd = 1'b1;
        #2200 rst_n = 1'b0;
        @(posedge clk);
        asserted = 1'b1;
        #1 check();
        #99 pd = 1'b0;
        #2000 rst_n = 1'b1;
    end

    // Window register of the system, unknown until RST_N clears it
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) window <= 2'd0;
    end

    // Drive SD from a pseudo-random source once reset is released
    always @(negedge clk) if (rst_n === 1'b1) sd = $random(seed);

    // Check at both clock edges, 1 ns after each
    always @(clk) begin
        if (asserted) begin
            #1 check();
        end
    end

    // Follow RUN and the filter's VALID pulses after each release
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            edges = edges + 1;
            if (run_edge[releases] == 0 && run === 1'b1) run_edge[releases] = edges;
            if (valid === 1'b1) begin
                valid_edges[releases] = {valid_edges[releases], $sformatf(" %0d", edges)};
                if (length !== window) length_wrong[releases] = length_wrong[releases] + 1;
                if (word === 43'd0) words_zero[releases] = words_zero[releases] + 1;
            end
        end
    end

    // Judge one release
    // The filter's words must come at the ends of the counter's open-mode windows, which start on
    // the edge on which RUN rises, from the third window on, with LENGTH 0, and none may read zero at a
    // density near one half. The windows are timed from RUN as seen here, not from the counter's
    // VALID, so that a planted slip in the counter's windows leaves this test its figure.
    task automatic judge(input int number);
        string expected_edges;
        expected_edges = "";
        for (int pulse = 3; run_edge[number] + pulse * WINDOW_CLOCKS <= CLOCKS; pulse++) begin
            expected_edges = {expected_edges, $sformatf(" %0d", run_edge[number] + pulse * WINDOW_CLOCKS)};
        end
        $display("reset_test sinc3 release %0d clocks %0d run on edge %0d valid pulses on edges%s", number + 1, CLOCKS,
                 run_edge[number], listed(valid_edges[number]));
        if (run_edge[number] == 0 || valid_edges[number] != expected_edges || length_wrong[number] != 0
                || words_zero[number] != 0) begin
            $display("reset_unjudged sinc3 release %0d RUN rose on edge %0d, VALID rose on edges%s (expected%s), LENGTH differed from WINDOW %0d times and WORD read 0 %0d times, with %0d outputs unknown",
                     number + 1, run_edge[number], listed(valid_edges[number]), expected_edges, length_wrong[number],
                     words_zero[number], $countones(unknown));
        end
    endtask

    // Judge the first release, pulse RST_N within a window, judge the second, then give the figure
    initial begin
        wait (asserted);
        @(posedge rst_n);
        repeat (CLOCKS) @(posedge clk);
        #2;
        judge(0);

        #300 rst_n = 1'b0;
        releases = 1;
        edges = 0;
        #2999 rst_n = 1'b1;
        repeat (CLOCKS) @(posedge clk);
        #2;
        judge(1);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
