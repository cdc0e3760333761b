// KEVCO counter reset test

`timescale 1ns / 1ps

module kevco_reset_test;

    localparam real CLOCK_NS = 1000.0;
    localparam int  OUTPUTS = 21;
    localparam int  LEAST_PULSES = 2;

    // Edges run, and the edge on which RUN rises, after the loop mode's release and the open mode's
    localparam int  LOOP_CLOCKS = 3150;
    localparam int  LOOP_RUN_EDGE = 66;
    localparam int  LOOP_SETTLE_CLOCKS = 64;
    localparam int  CLOCKS = 2100;
    localparam int  RUN_EDGE = 18;
    localparam int  WAKE_RUN_EDGE = 82;
    localparam int  WAKE_CLOCKS = 2150;
    localparam int  POWER_DOWN_CLOCKS = 3;

    // Window register setting written during each hold, and the edge that takes it
    // The register resets to 0, so a counter that kept its own reset setting, or took WINDOW
    // at any edge but the one on which RUN rises, closes its windows at other edges.
    localparam logic [1:0] SETTING = 2'd1;
    localparam int  WRITE_EDGE = 6;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic pd = 1'bx;
    logic sd = 1'bx;
    logic run, loop, looped, valid;
    logic [14:0] count;
    logic [1:0]  length;
    logic [1:0]  window;
    logic        mode;
    logic        write = 1'b0;
    logic        write_mode = 1'b0;

    int   seed = 1;
    int   releases = 0;
    logic asserted = 1'b0;
    logic [OUTPUTS - 1:0] unknown = '0;
    int   edges = 0;
    logic valid_before = 1'b0;
    int   run_edge[3] = '{0, 0, 0};
    int   run_drops[3] = '{0, 0, 0};
    int   pulses[3] = '{0, 0, 0};
    int   length_edge[3] = '{0, 0, 0};
    int   loop_wrong[3] = '{0, 0, 0};
    int   looped_edge[3] = '{0, 0, 0};
    string valid_edges[3] = '{"", "", ""};
    string lengths[3] = '{"", "", ""};
    string loopeds[3] = '{"", "", ""};

    kevco_decimator dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .sd(sd), .window(window), .mode(mode), .run(run), .loop(loop), .count(count),
        .length(length), .looped(looped), .valid(valid)
    );

    function automatic string output_name(input int index);
        if (index == OUTPUTS - 1) return "run";
        if (index == OUTPUTS - 2) return "loop";
        if (index == OUTPUTS - 3) return "valid";
        if (index == OUTPUTS - 4) return "looped";
        if (index >= 15) return $sformatf("length[%0d]", index - 15);
        return $sformatf("count[%0d]", index);
    endfunction

    function automatic string listed(input string items);
        if (items == "") return " none";
        return items;
    endfunction

    // Record every output bit that is x or z
    task automatic check;
        logic [OUTPUTS - 1:0] levels;
        levels = {run, loop, valid, looped, length, count};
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

    // Assert RST_N from an unknown level for three clocks, with PD low from the same time
    initial begin
        #2300 rst_n = 1'b0;
        pd = 1'b0;
        asserted = 1'b1;
        #1 check();
        #2999 rst_n = 1'b1;
    end

    // Window register of the system, unknown until RST_N clears it
    // It is written on a clock edge, as a register synchronous to CLK is.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)     window <= 2'd0;
        else if (write) window <= SETTING;
    end

    // Mode register of the system, unknown until the first RST_N sets the loop mode, and kept through the second
    // The loop mode comes first, so that RUN rises into its settling span while the flag that
    // marks the span still has nothing but its reset to give it a level.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (releases == 0) mode <= 1'b1;
        end else if (write_mode) begin
            mode <= 1'b0;
        end
    end

    // Write WINDOW once in each hold, and MODE once the first release has been judged
    // MODE is written while RUN is high, so that only the second release takes it. The logic
    // bench judges LOOP on such a write, and a fault that it plants there must leave this test
    // its figure.
    always @(negedge clk) begin
        write = rst_n === 1'b1 && edges == WRITE_EDGE - 1;
        write_mode = rst_n === 1'b1 && releases == 0 && edges == LOOP_CLOCKS;
    end

    // Drive SD from a pseudo-random source once reset is released
    always @(negedge clk) if (rst_n === 1'b1) sd = $random(seed);

    // Check at both clock edges, 1 ns after each
    always @(clk) begin
        if (asserted) begin
            #1 check();
        end
    end

    // Follow RUN, LOOP, LOOPED, LENGTH and the edges of the VALID pulses after each release
    // LOOP takes MODE from the second edge after a release.
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && pd === 1'b0) begin
            edges = edges + 1;
            if (run_edge[releases] == 0 && run === 1'b1) run_edge[releases] = edges;
            else if (run_edge[releases] != 0 && run !== 1'b1) run_drops[releases] = run_drops[releases] + 1;
            if (edges > 1 && loop !== (releases == 0)) loop_wrong[releases] = loop_wrong[releases] + 1;
            if (looped_edge[releases] == 0 && looped !== 1'b0) looped_edge[releases] = edges;
            if (run_edge[releases] != 0 && valid === 1'b1 && valid_before !== 1'b1) begin
                pulses[releases] = pulses[releases] + 1;
                valid_edges[releases] = {valid_edges[releases], $sformatf(" %0d", edges)};
                lengths[releases] = {lengths[releases], $sformatf(" %0d", length)};
                loopeds[releases] = {loopeds[releases], $sformatf(" %0d", looped)};
            end
            if (length_edge[releases] == 0 && length !== 2'd0) length_edge[releases] = edges;
            valid_before = valid;
        end
    end

    // Judge one release against its run edge, window setting and mode
    // In the loop mode the windows follow the settling span, which presents nothing.
    task automatic judge(input int number, input string name, input int clocks, input int rise, input logic [1:0] setting,
                         input logic in_loop);
        string expected_edges, expected_lengths, expected_loopeds;
        int start, closed, expected_looped;
        expected_edges = "";
        expected_lengths = "";
        expected_loopeds = "";
        start = in_loop ? rise + LOOP_SETTLE_CLOCKS : rise;
        for (int pulse = 1; pulse <= LEAST_PULSES; pulse++) begin
            expected_edges = {expected_edges, $sformatf(" %0d", start + pulse * (256 << (2 * setting)))};
            expected_lengths = {expected_lengths, $sformatf(" %0d", setting)};
            expected_loopeds = {expected_loopeds, $sformatf(" %0d", in_loop)};
        end
        closed = start + (256 << (2 * setting));
        expected_looped = in_loop ? closed : 0;
        $display("reset_test %sclocks %0d run on edge %0d valid pulses %0d on edges%s", name, clocks, run_edge[number],
                 pulses[number], listed(valid_edges[number]));
        if (run_edge[number] != rise || run_drops[number] != 0 || valid_edges[number] != expected_edges
                || lengths[number] != expected_lengths || loopeds[number] != expected_loopeds
                || length_edge[number] != closed || loop_wrong[number] != 0 || looped_edge[number] != expected_looped) begin
            $display("reset_unjudged %sRUN rose on edge %0d (expected %0d) and fell %0d times after, VALID rose on edges%s (expected%s) with LENGTH%s (expected%s) and LOOPED%s (expected%s), LENGTH left 0 on edge %0d (expected %0d), LOOP was wrong on %0d edges and LOOPED rose on edge %0d (expected %0d), with %0d outputs unknown",
                     name, run_edge[number], rise, run_drops[number], listed(valid_edges[number]), expected_edges,
                     listed(lengths[number]), expected_lengths, listed(loopeds[number]), expected_loopeds,
                     length_edge[number], closed, loop_wrong[number], looped_edge[number], expected_looped, $countones(unknown));
        end
    endtask

    // Judge the loop mode's release, pulse RST_N with MODE low, judge the open mode's, pulse PD,
    // judge the release after the wake hold, then give the figure
    // A counter that never ran shows no unknown output under x-optimism, so a release that
    // went wrong is listed, and the bench then refuses a figure of zero. The windows must close
    // on the edges that the written setting gives, each with that setting on LENGTH, and LENGTH
    // must hold its reset value 0 until the first of them.
    initial begin
        wait (asserted);
        @(posedge rst_n);
        repeat (LOOP_CLOCKS) @(posedge clk);
        #2;
        judge(0, "loop mode ", LOOP_CLOCKS, LOOP_RUN_EDGE, SETTING, 1'b1);

        repeat (2) @(posedge clk);
        #300 rst_n = 1'b0;
        releases = 1;
        edges = 0;
        valid_before = 1'b0;
        #2999 rst_n = 1'b1;
        repeat (CLOCKS) @(posedge clk);
        #2;
        judge(1, "", CLOCKS, RUN_EDGE, SETTING, 1'b0);

        repeat (2) @(posedge clk);
        #300 pd = 1'b1;
        releases = 2;
        edges = 0;
        valid_before = 1'b0;
        #(POWER_DOWN_CLOCKS * CLOCK_NS - 1.0) pd = 1'b0;
        repeat (WAKE_CLOCKS) @(posedge clk);
        #2;
        judge(2, "power-down ", WAKE_CLOCKS, WAKE_RUN_EDGE, SETTING, 1'b0);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
