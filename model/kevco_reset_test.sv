// KEVCO counter reset test

`timescale 1ns / 1ps

module kevco_reset_test;

    localparam real CLOCK_NS = 1000.0;
    localparam int  OUTPUTS = 28;
    localparam int  LEAST_PULSES = 2;
    localparam int  RELEASES = 7;
    localparam int  RELEASE_EDGES = 2;

    // Edges run, and the edge on which RUN rises, after the loop mode's release and the open mode's
    // The loop mode's release is the power-up's, PD falling with RST_N never pulsed, so it
    // gets the release of PD and the wake hold.
    localparam int  LOOP_CLOCKS = 3150;
    localparam int  LOOP_RUN_EDGE = 132;
    localparam int  LOOP_SETTLE_CLOCKS = 64;
    localparam int  CLOCKS = 2100;
    localparam int  RUN_EDGE = 18;
    localparam int  WAKE_RUN_EDGE = 84;
    localparam int  WAKE_CLOCKS = 2150;
    localparam int  POWER_DOWN_CLOCKS = 3;

    // Edge after the release of RST_N on which RUN rises where RST_N was low as PD fell, or
    // pulsed soon after PD fell, and the clocks from PD's fall to that pulse
    localparam int  RESET_WAKE_RUN_EDGE = 82;
    localparam int  RESET_AFTER_CLOCKS = 20;

    // Edges run, and the edge on which RUN rises, with kevco_temp on
    // TSEL 1 is taken on the release and TSEL 2 written within the hold, which restarts the
    // long hold on the edge after the write. A PD pulse then takes TSEL 2 again after the wake hold.
    localparam int  TEMP_CLOCKS = 2200;
    localparam int  TEMP_WRITE_EDGE = 40;
    localparam int  TEMP_RUN_EDGE = 105;
    localparam int  TEMP_WAKE_CLOCKS = 2250;
    localparam int  TEMP_WAKE_RUN_EDGE = 132;

    // Edge on which TSEL is written while RUN is high in the first three releases and the fifth
    // The write must reach neither SOURCE nor the selects before the next release.
    localparam int  RUNNING_WRITE_EDGE = 1500;

    // Window register setting written during each hold, and the edge that takes it
    // The register resets to 0, so a counter that kept its own reset setting, or took WINDOW
    // at any edge but the one on which RUN rises, closes its windows at other edges.
    localparam logic [1:0] SETTING = 2'd1;
    localparam int  WRITE_EDGE = 6;

    // Sequences that start a release
    localparam int  RESET = 0;
    localparam int  POWER_DOWN = 1;
    localparam int  RESET_WITHIN = 2;
    localparam int  RESET_AFTER = 3;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic pd = 1'bx;
    logic sd = 1'bx;
    logic system_n = 1'bx;
    logic run, loop, looped, valid;
    logic [14:0] count;
    logic [1:0]  length;
    logic [1:0]  window;
    logic        mode;
    logic [1:0]  tsel;
    logic [1:0]  source;
    logic        ten, ten_n, sel_el, sel_p_n, sel_c_n;
    logic        write = 1'b0;
    logic        write_mode = 1'b0;
    logic        write_tsel = 1'b0;
    logic [1:0]  tsel_setting = 2'd0;
    logic [1:0]  tsel_seen;
    logic        ran;
    logic [1:0]  taken = 2'd0;
    int          lifted = RELEASE_EDGES;

    int   seed = 1;
    int   releases = 0;
    logic asserted = 1'b0;
    logic [OUTPUTS - 1:0] unknown = '0;
    int   edges = 0;
    logic valid_before = 1'b0;
    int   run_edge[RELEASES] = '{0, 0, 0, 0, 0, 0, 0};
    int   run_drops[RELEASES] = '{0, 0, 0, 0, 0, 0, 0};
    int   pulses[RELEASES] = '{0, 0, 0, 0, 0, 0, 0};
    int   length_edge[RELEASES] = '{0, 0, 0, 0, 0, 0, 0};
    int   loop_wrong[RELEASES] = '{0, 0, 0, 0, 0, 0, 0};
    int   looped_edge[RELEASES] = '{0, 0, 0, 0, 0, 0, 0};
    int   select_wrong[RELEASES] = '{0, 0, 0, 0, 0, 0, 0};
    int   source_wrong[RELEASES] = '{0, 0, 0, 0, 0, 0, 0};
    string valid_edges[RELEASES] = '{"", "", "", "", "", "", ""};
    string lengths[RELEASES] = '{"", "", "", "", "", "", ""};
    string loopeds[RELEASES] = '{"", "", "", "", "", "", ""};
    string sources[RELEASES] = '{"", "", "", "", "", "", ""};

    kevco_decimator dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .sd(sd), .window(window), .mode(mode), .tsel(tsel), .run(run), .loop(loop),
        .ten(ten), .ten_n(ten_n), .sel_el(sel_el), .sel_p_n(sel_p_n), .sel_c_n(sel_c_n), .count(count), .length(length),
        .looped(looped), .source(source), .valid(valid)
    );

    function automatic string output_name(input int index);
        case (index)
            27: return "ten";
            26: return "ten_n";
            25: return "sel_el";
            24: return "sel_p_n";
            23: return "sel_c_n";
            22: return "source[1]";
            21: return "source[0]";
            20: return "run";
            19: return "loop";
            18: return "valid";
            17: return "looped";
            16: return "length[1]";
            15: return "length[0]";
            default: return $sformatf("count[%0d]", index);
        endcase
    endfunction

    // Give {ten, ten_n, sel_el, sel_p_n, sel_c_n} for a taken TSEL
    function automatic logic [4:0] decoded(input logic [1:0] setting);
        case (setting)
            2'd1:    return 5'b10001;
            2'd2:    return 5'b10010;
            default: return 5'b01111;
        endcase
    endfunction

    function automatic string listed(input string items);
        if (items == "") return " none";
        return items;
    endfunction

    // Record every output bit that is x or z
    task automatic check;
        logic [OUTPUTS - 1:0] levels;
        levels = {ten, ten_n, sel_el, sel_p_n, sel_c_n, source, run, loop, valid, looped, length, count};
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

    // Power up with PD high, then take RST_N high from an unknown level, never pulsed
    // Every output must be known from PD's rise, though the counter's flip-flops are not.
    initial begin
        #100 pd = 1'b1;
        asserted = 1'b1;
        #1 check();
        #2199 rst_n = 1'b1;
    end

    // Clear the system's registers for three clocks, then release PD
    initial begin
        #2300 system_n = 1'b0;
        #2999 system_n = 1'b1;
        pd = 1'b0;
    end

    // Window register of the system, unknown until its clear or RST_N clears it
    // It is written on a clock edge, as a register synchronous to CLK is.
    always @(posedge clk or negedge rst_n or negedge system_n) begin
        if (!rst_n || !system_n) window <= 2'd0;
        else if (write)          window <= SETTING;
    end

    // Mode register of the system, unknown until its clear sets the loop mode, and kept through RST_N
    // The loop mode comes first, so that RUN rises into its settling span while the flag that
    // marks the span still has nothing but its reset to give it a level.
    always @(posedge clk or negedge system_n) begin
        if (!system_n)       mode <= 1'b1;
        else if (write_mode) mode <= 1'b0;
    end

    // TSEL register of the system, unknown until its clear sets it to 3, and kept through RST_N
    always @(posedge clk or negedge system_n) begin
        if (!system_n)       tsel <= 2'd3;
        else if (write_tsel) tsel <= tsel_setting;
    end

    // Write WINDOW once in each hold, and MODE once the first release has been judged
    // MODE is written while RUN is high, so that only the second release takes it. The logic
    // bench judges LOOP on such a write, and a fault that it plants there must leave this test
    // its figure.
    // TSEL is written to 0, 3 and 1 while RUN is high in the first three releases, so that each
    // is taken by the next, to 2 within the hold of the fourth, and to 0 while RUN is high in the fifth.
    always @(negedge clk) begin
        write = rst_n === 1'b1 && edges == WRITE_EDGE - 1;
        write_mode = rst_n === 1'b1 && releases == 0 && edges == LOOP_CLOCKS;
        write_tsel = rst_n === 1'b1 && (releases < 3 || releases == 4 ? edges == RUNNING_WRITE_EDGE - 1
                                                                      : releases == 3 && edges == TEMP_WRITE_EDGE - 1);
        case (releases)
            0:       tsel_setting = 2'd0;
            1:       tsel_setting = 2'd3;
            2:       tsel_setting = 2'd1;
            3:       tsel_setting = 2'd2;
            default: tsel_setting = 2'd0;
        endcase
    end

    // Drive SD from a pseudo-random source once reset is released
    always @(negedge clk) if (rst_n === 1'b1) sd = $random(seed);

    // Check at both clock edges, 1 ns after each
    always @(clk) begin
        if (asserted) begin
            #1 check();
        end
    end

    // Follow RUN, LOOP, LOOPED, LENGTH, SOURCE, the selects and the edges of the VALID pulses after each release
    // LOOP takes MODE, and the selects and SOURCE take TSEL, from the second edge after a release
    // while RUN is low, and two edges later where the release of PD holds the counter's clear.
    // SOURCE shows the taken TSEL before the first count, too.
    always @(posedge clk) begin
        tsel_seen = tsel;
        ran = run;
        #1;
        if (rst_n === 1'b1 && pd === 1'b0) begin
            edges = edges + 1;
            if (edges > 1 + lifted && ran === 1'b0) taken = tsel_seen;
            if ({ten, ten_n, sel_el, sel_p_n, sel_c_n} !== decoded(taken)) select_wrong[releases] = select_wrong[releases] + 1;
            if (source !== taken) source_wrong[releases] = source_wrong[releases] + 1;
            if (run_edge[releases] == 0 && run === 1'b1) run_edge[releases] = edges;
            else if (run_edge[releases] != 0 && run !== 1'b1) run_drops[releases] = run_drops[releases] + 1;
            if (edges > 1 + lifted && loop !== (releases == 0)) loop_wrong[releases] = loop_wrong[releases] + 1;
            if (looped_edge[releases] == 0 && looped !== 1'b0) looped_edge[releases] = edges;
            if (run_edge[releases] != 0 && valid === 1'b1 && valid_before !== 1'b1) begin
                pulses[releases] = pulses[releases] + 1;
                valid_edges[releases] = {valid_edges[releases], $sformatf(" %0d", edges)};
                lengths[releases] = {lengths[releases], $sformatf(" %0d", length)};
                loopeds[releases] = {loopeds[releases], $sformatf(" %0d", looped)};
                sources[releases] = {sources[releases], $sformatf(" %0d", source)};
            end
            if (length_edge[releases] == 0 && length !== 2'd0) length_edge[releases] = edges;
            valid_before = valid;
        end
    end

    // Judge one release against its run edge, window setting, mode and TSEL
    // In the loop mode the windows follow the settling span, which presents nothing.
    task automatic judge(input int number, input string name, input int clocks, input int rise, input logic [1:0] setting,
                         input logic in_loop, input logic [1:0] source_setting);
        string expected_edges, expected_lengths, expected_loopeds, expected_sources;
        int start, closed, expected_looped;
        expected_edges = "";
        expected_lengths = "";
        expected_loopeds = "";
        expected_sources = "";
        start = in_loop ? rise + LOOP_SETTLE_CLOCKS : rise;
        for (int pulse = 1; pulse <= LEAST_PULSES; pulse++) begin
            expected_edges = {expected_edges, $sformatf(" %0d", start + pulse * (256 << (2 * setting)))};
            expected_lengths = {expected_lengths, $sformatf(" %0d", setting)};
            expected_loopeds = {expected_loopeds, $sformatf(" %0d", in_loop)};
            expected_sources = {expected_sources, $sformatf(" %0d", source_setting)};
        end
        closed = start + (256 << (2 * setting));
        expected_looped = in_loop ? closed : 0;
        $display("reset_test %sclocks %0d run on edge %0d valid pulses %0d on edges%s with source%s", name, clocks,
                 run_edge[number], pulses[number], listed(valid_edges[number]), listed(sources[number]));
        if (run_edge[number] != rise || run_drops[number] != 0 || valid_edges[number] != expected_edges
                || lengths[number] != expected_lengths || loopeds[number] != expected_loopeds
                || length_edge[number] != closed || loop_wrong[number] != 0 || looped_edge[number] != expected_looped
                || sources[number] != expected_sources || select_wrong[number] != 0 || source_wrong[number] != 0) begin
            $display("reset_unjudged %sRUN rose on edge %0d (expected %0d) and fell %0d times after, VALID rose on edges%s (expected%s) with LENGTH%s (expected%s), LOOPED%s (expected%s) and SOURCE%s (expected%s), LENGTH left 0 on edge %0d (expected %0d), LOOP was wrong on %0d edges, the selects on %0d, SOURCE on %0d, and LOOPED rose on edge %0d (expected %0d), with %0d outputs unknown",
                     name, run_edge[number], rise, run_drops[number], listed(valid_edges[number]), expected_edges,
                     listed(lengths[number]), expected_lengths, listed(loopeds[number]), expected_loopeds,
                     listed(sources[number]), expected_sources, length_edge[number], closed, loop_wrong[number],
                     select_wrong[number], source_wrong[number], looped_edge[number], expected_looped, $countones(unknown));
        end
    endtask

    // Start the judged span of the next release
    // Two clocks after the last judge, pulse RST_N or PD, pulse RST_N within PD and release it
    // after PD falls, or pulse RST_N soon after a PD pulse, then judge the release in the open mode.
    task automatic release_and_judge(input int order, input int number, input string name, input int clocks,
                                     input int rise, input logic [1:0] source_setting);
        repeat (2) @(posedge clk);
        case (order)
            POWER_DOWN: begin
                #300 pd = 1'b1;
                next_release(RELEASE_EDGES);
                #(POWER_DOWN_CLOCKS * CLOCK_NS - 1.0) pd = 1'b0;
            end
            RESET_WITHIN: begin
                #300 pd = 1'b1;
                next_release(0);
                #1000 rst_n = 1'b0;
                #(POWER_DOWN_CLOCKS * CLOCK_NS) pd = 1'b0;
                #(POWER_DOWN_CLOCKS * CLOCK_NS) rst_n = 1'b1;
            end
            RESET_AFTER: begin
                #300 pd = 1'b1;
                next_release(RELEASE_EDGES);
                #(POWER_DOWN_CLOCKS * CLOCK_NS - 1.0) pd = 1'b0;
                #(RESET_AFTER_CLOCKS * CLOCK_NS) rst_n = 1'b0;
                restart_edges(0);
                #2999 rst_n = 1'b1;
            end
            default: begin
                #300 rst_n = 1'b0;
                next_release(0);
                #2999 rst_n = 1'b1;
            end
        endcase
        repeat (clocks) @(posedge clk);
        #2;
        judge(number, name, clocks, rise, SETTING, 1'b0, source_setting);
    endtask

    // Count the edges of the next release, with the edges that the release of PD adds before the counter's own
    task automatic next_release(input int release_edges);
        releases = releases + 1;
        restart_edges(release_edges);
    endtask

    task automatic restart_edges(input int release_edges);
        edges = 0;
        lifted = release_edges;
        taken = 2'd0;
        valid_before = 1'b0;
    endtask

    // Judge the loop mode's release at power-up, pulse RST_N with MODE low, judge the open mode's,
    // pulse PD, judge the release after the wake hold, pulse RST_N and PD again with kevco_temp on
    // and judge those two releases, then judge the wake hold where RST_N was low as PD fell and
    // where RST_N was pulsed soon after PD fell, and give the figure
    // A counter that never ran shows no unknown output under x-optimism, so a release that
    // went wrong is listed, and the bench then refuses a figure of zero. The windows must close
    // on the edges that the written setting gives, each with that setting on LENGTH, and LENGTH
    // must hold its reset value 0 until the first of them.
    initial begin
        wait (asserted);
        @(negedge pd);
        repeat (LOOP_CLOCKS) @(posedge clk);
        #2;
        judge(0, "loop mode ", LOOP_CLOCKS, LOOP_RUN_EDGE, SETTING, 1'b1, 2'd3);

        release_and_judge(RESET, 1, "", CLOCKS, RUN_EDGE, 2'd0);
        release_and_judge(POWER_DOWN, 2, "power-down ", WAKE_CLOCKS, WAKE_RUN_EDGE, 2'd3);
        release_and_judge(RESET, 3, "temperature ", TEMP_CLOCKS, TEMP_RUN_EDGE, 2'd2);
        release_and_judge(POWER_DOWN, 4, "temperature power-down ", TEMP_WAKE_CLOCKS, TEMP_WAKE_RUN_EDGE, 2'd2);
        release_and_judge(RESET_WITHIN, 5, "reset within power-down ", WAKE_CLOCKS, RESET_WAKE_RUN_EDGE, 2'd0);
        release_and_judge(RESET_AFTER, 6, "reset after power-down ", WAKE_CLOCKS, RESET_WAKE_RUN_EDGE, 2'd0);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
