// KEVCO counter reset test

`timescale 1ns / 1ps

module kevco_reset_test;

    localparam real CLOCK_NS = 1000.0;
    localparam int  CLOCKS = 2100;
    localparam int  OUTPUTS = 19;
    localparam int  RUN_EDGE = 18;
    localparam int  LEAST_PULSES = 2;

    // Window register setting written during the hold, and the edge that takes it
    // The register resets to 0, so a counter that kept its own reset setting, or took WINDOW
    // at any edge but the one on which RUN rises, closes its windows at other edges.
    localparam logic [1:0] SETTING = 2'd1;
    localparam int  WRITE_EDGE = 6;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic sd = 1'bx;
    logic run, valid;
    logic [14:0] count;
    logic [1:0]  length;
    logic [1:0]  window;
    logic        write = 1'b0;

    int   seed = 1;
    logic asserted = 1'b0;
    logic [OUTPUTS - 1:0] unknown = '0;
    int   edges = 0;
    int   run_edge = 0;
    int   run_drops = 0;
    int   pulses = 0;
    int   early_lengths = 0;
    logic valid_before = 1'b0;
    string valid_edges = "";
    string lengths = "";

    kevco_decimator dut (
        .clk(clk), .rst_n(rst_n), .sd(sd), .window(window), .run(run), .count(count), .length(length),
        .valid(valid)
    );

    function automatic string output_name(input int index);
        if (index == OUTPUTS - 1) return "run";
        if (index == OUTPUTS - 2) return "valid";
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
        levels = {run, valid, length, count};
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

    // Assert RST_N from an unknown level for three clocks
    initial begin
        #2300 rst_n = 1'b0;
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

    // Write the register once during the hold, between clock edges
    always @(negedge clk) write = rst_n === 1'b1 && edges == WRITE_EDGE - 1;

    // Drive SD from a pseudo-random source once reset is released
    always @(negedge clk) if (rst_n === 1'b1) sd = $random(seed);

    // Check at both clock edges, 1 ns after each
    always @(clk) begin
        if (asserted) begin
            #1 check();
        end
    end

    // Follow RUN, and the edges and LENGTH of the VALID pulses after the release
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) begin
            edges = edges + 1;
            if (run_edge == 0 && run === 1'b1) run_edge = edges;
            else if (run_edge != 0 && run !== 1'b1) run_drops = run_drops + 1;
            if (run_edge != 0 && valid === 1'b1 && valid_before !== 1'b1) begin
                pulses = pulses + 1;
                valid_edges = {valid_edges, $sformatf(" %0d", edges)};
                lengths = {lengths, $sformatf(" %0d", length)};
            end
            if (pulses == 0 && length !== 2'd0) early_lengths = early_lengths + 1;
            valid_before = valid;
        end
    end

    // Judge the release, then give the figure
    // A counter that never ran shows no unknown output under x-optimism, so a release that
    // went wrong is listed, and the bench then refuses a figure of zero. The windows must close
    // on the edges that the written setting gives, each with that setting on LENGTH, and LENGTH
    // must hold its reset value 0 until the first of them.
    initial begin
        string expected_edges, expected_lengths;
        expected_edges = "";
        expected_lengths = "";
        for (int pulse = 1; pulse <= LEAST_PULSES; pulse++) begin
            expected_edges = {expected_edges, $sformatf(" %0d", RUN_EDGE + pulse * (256 << (2 * SETTING)))};
            expected_lengths = {expected_lengths, $sformatf(" %0d", SETTING)};
        end
        wait (asserted);
        @(posedge rst_n);
        repeat (CLOCKS) @(posedge clk);
        #2;
        $display("reset_test clocks %0d run on edge %0d valid pulses %0d on edges%s", CLOCKS, run_edge, pulses,
                 listed(valid_edges));
        if (run_edge != RUN_EDGE || run_drops != 0 || valid_edges != expected_edges || lengths != expected_lengths
                || early_lengths != 0) begin
            $display("reset_unjudged RUN rose on edge %0d (expected %0d) and fell %0d times after, VALID rose on edges%s (expected%s) with LENGTH%s (expected%s) and LENGTH was not 0 on %0d edges before, with %0d outputs unknown",
                     run_edge, RUN_EDGE, run_drops, listed(valid_edges), expected_edges, listed(lengths), expected_lengths,
                     early_lengths, $countones(unknown));
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
