// KEVCO counter testbench

`timescale 1ns / 1ps

module kevco_logic_bench;

    localparam real CLOCK_NS = 1000.0;
    localparam real F1 = 625.0e3;
    localparam real PI = 3.14159265358979323846;
    localparam real LOWEST = 0.1;
    localparam real HIGHEST = 0.4;
    localparam int  SHORTEST = 256;
    localparam int  WAKE_HOLD_CLOCKS = 64;
    localparam int  OPEN_HOLD_CLOCKS = 16;
    localparam int  LOOP_HOLD_CLOCKS = 64;
    localparam int  LOOP_SETTLE_CLOCKS = 64;
    localparam int  SYNC_EDGES = 2;
    localparam int  RELEASE_EDGES = 2;
    localparam int  RUN_EDGE = SYNC_EDGES + OPEN_HOLD_CLOCKS;
    localparam int  LOOP_RUN_EDGE = SYNC_EDGES + LOOP_HOLD_CLOCKS;
    localparam int  RATE_TOLERANCE = 2;
    localparam int  WAIT_CLOCKS = 20000;

    // Levels of kevco_temp's VP and VC, held apart from each other and from the electrode's
    // held inputs so that the FM rate shows which input the selects pass
    localparam real VP_LEVEL = 0.15;
    localparam real VC_LEVEL = 0.35;

    // Keep reset events 2 ns clear of a rising edge. An event on the edge itself races the
    // counter's flip-flops (a recovery violation in silicon), and the checker reads 1 ns after it.
    localparam real EDGE_MARGIN = 2.0;

    // Input drives
    localparam int HELD = 0;
    localparam int PER_WINDOW = 1;
    localparam int PER_CLOCK = 2;
    localparam int SINE = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'bx;
    logic gated_clk;
    real  vin = 0.25;
    logic fm, sd, run, loop, looped, valid;
    logic ten, ten_n, sel_el, sel_p_n, sel_c_n;
    logic mode = 1'b0;
    logic [1:0]  tsel = 2'd0;
    logic [14:0] count;
    logic [1:0]  window = 2'd0;
    logic [1:0]  length;
    logic [1:0]  source;
    logic [27:0] dout;
    logic model_run, model_valid;
    logic [14:0] model_count;
    logic [1:0]  model_length;
    real  phase;

    string test_case = "start";
    int    seed = 0;
    int    failures = 0;
    int    windows = 0;
    int    drive = HELD;
    logic  rate_check = 1'b0;
    real   sine_hz = 500.0;

    logic armed = 1'b0;
    logic ran = 1'b0;
    logic ring_ran = 1'b0;
    logic mode_seen = 1'b0;
    logic expected_loop = 1'b0;
    logic [1:0] tsel_seen = 2'd0;
    logic [1:0] expected_tsel = 2'd0;
    logic wake_due = 1'b0;
    logic expected_wake = 1'b0;
    logic settling = 1'b0;
    int   hold_start = SYNC_EDGES;
    int   low_edges = 0;
    int   low_before = 0;
    int   lifted = 0;
    logic fm_last = 1'b0;
    logic counting = 1'b0;
    int   released = 0;
    int   slot = 0;
    int   ones = 0;
    int   edges = 0;
    logic [14:0] count_last = 15'd0;
    logic [1:0]  length_last = 2'd0;
    logic        looped_last = 1'b0;
    logic [1:0]  window_seen = 2'd0;
    logic [1:0]  open_setting = 2'd0;
    int   open_clocks = SHORTEST;
    int   count_most = 0;
    int   pulses = 0;
    int   spans = 0;
    string settings = "";
    string sources = "";
    logic wrapper_failed = 1'b0;
    logic twin = 1'b0;
    logic twin_failed = 1'b0;
    logic loop_failed = 1'b0;
    logic select_failed = 1'b0;
    logic source_failed = 1'b0;

    kevco_channel_model #(
        .F0(0.0), .F1(F1), .F2(0.0), .F3(0.0), .DUTY(0.5), .REST_PHASE(0.6),
        .WHITE_DENSITY(2.0e-12), .FLICKER_K(0.0), .TRANSCONDUCTANCE(5.0e-6), .SEED(1),
        .CLOCK_PERIOD(CLOCK_NS * 1.0e-9)
    ) dut (
        .clk(clk), .rst_n(rst_n), .pd(pd), .vin(vin), .vp(VP_LEVEL), .vc(VC_LEVEL), .window(window), .mode(1'b0),
        .tsel(tsel), .fm(fm), .sd(sd), .run(model_run), .count(model_count), .length(model_length), .valid(model_valid),
        .phase(phase)
    );

    // Gate the counter's clock as the channel's AND gate does
    // PD falling while CLK is high gives a late rising edge, which the checks below take as an edge.
    assign gated_clk = clk & !pd;

    // The counter under test, on the model's SD and the bench's MODE and TSEL
    // The model's own counter is held in the open mode, so its ring starts on the edge on
    // which RUN of the open mode would rise, also in the loop mode's cases. It takes the
    // bench's TSEL, so its selects pass VP or VC to its ring as the channel's would.
    kevco_decimator counter (
        .clk(gated_clk), .rst_n(rst_n), .pd(pd), .sd(sd), .window(window), .mode(mode), .tsel(tsel), .run(run),
        .loop(loop), .ten(ten), .ten_n(ten_n), .sel_el(sel_el), .sel_p_n(sel_p_n), .sel_c_n(sel_c_n), .count(count),
        .length(length), .looped(looped), .source(source), .valid(valid)
    );

    // The d_cosim wrapper beside it, on the same inputs
    kevco_decimator_cosim wrapped (
        .din({tsel, pd, mode, window, sd, rst_n, gated_clk}), .dout(dout)
    );

    function automatic int window_clocks(input logic [1:0] setting);
        return SHORTEST << (2 * setting);
    endfunction

    // Give {ten, ten_n, sel_el, sel_p_n, sel_c_n} for a taken TSEL
    function automatic logic [4:0] decoded(input logic [1:0] setting);
        case (setting)
            2'd1:    return 5'b10001;
            2'd2:    return 5'b10010;
            default: return 5'b01111;
        endcase
    endfunction

    // Tell whether a TSEL setting turns kevco_temp on
    function automatic logic warming(input logic [1:0] setting);
        return setting == 2'd1 || setting == 2'd2;
    endfunction

    // Give the input that a taken TSEL passes to the ring
    function automatic real converted(input logic [1:0] setting);
        case (setting)
            2'd1:    return VP_LEVEL;
            2'd2:    return VC_LEVEL;
            default: return vin;
        endcase
    endfunction

    // Give the clocks from a release to the first window for the bench's MODE and TSEL
    function automatic int start_clocks();
        if (mode) return LOOP_RUN_EDGE + LOOP_SETTLE_CLOCKS;
        return warming(tsel) ? LOOP_RUN_EDGE : RUN_EDGE;
    endfunction

    function automatic real between(input real low, input real high);
        return low + (high - low) * real'($random(seed) & 32'h7fffffff) / 2147483648.0;
    endfunction

    function automatic int pick(input int low, input int high);
        return low + int'($floor(between(0.0, 1.0) * (high - low + 1)));
    endfunction

    function automatic real offset();
        return between(EDGE_MARGIN, CLOCK_NS - EDGE_MARGIN);
    endfunction

    task automatic fail(input string what);
        failures = failures + 1;
        $display("logic_fail %s %s", test_case, what);
    endtask

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Compare the wrapper's outputs bit for bit with the counter's
    // The wrapper gives the four selects that reset high inverted, for the subcircuit's inverting bridges.
    // Only the first difference of a case is listed, since a swapped bit differs on most clocks.
    task automatic check_wrapper;
        if (dout !== {ten, !ten_n, !sel_el, !sel_p_n, !sel_c_n, source, run, loop, valid, looped, length, count}
                && !wrapper_failed) begin
            wrapper_failed = 1'b1;
            fail($sformatf("cosim_dout %b against ten, the inverted ten_n, sel_el, sel_p_n and sel_c_n, source, run, loop, valid, looped, length and count %b",
                           dout, {ten, !ten_n, !sel_el, !sel_p_n, !sel_c_n, source, run, loop, valid, looped, length, count}));
        end
    endtask

    // Compare kevco_temp's enable, the input selects and SOURCE with the taken TSEL
    // SOURCE gives the taken TSEL from the edge that takes it, before the first count of a
    // release. Only the first difference of a case is listed.
    task automatic check_selects;
        if ({ten, ten_n, sel_el, sel_p_n, sel_c_n} !== decoded(expected_tsel) && !select_failed) begin
            select_failed = 1'b1;
            fail($sformatf("selects ten, ten_n, sel_el, sel_p_n and sel_c_n %b against %b of tsel %0d as last taken",
                           {ten, ten_n, sel_el, sel_p_n, sel_c_n}, decoded(expected_tsel), expected_tsel));
        end
        if (source !== expected_tsel && !source_failed) begin
            source_failed = 1'b1;
            fail($sformatf("source %0d against tsel %0d as last taken", source, expected_tsel));
        end
    endtask

    // Compare the counter with the model's own from each reset until LOOP first rises
    // Up to then MODE has not reached the counter, which must behave as the open mode's.
    task automatic check_model_counter;
        if (loop === 1'b1) twin = 1'b0;
        if (twin && {model_run, model_valid, model_length, model_count} !== {run, valid, length, count}
                && !twin_failed) begin
            twin_failed = 1'b1;
            fail($sformatf("model_counter run, valid, length and count %b against the model's %b",
                           {run, valid, length, count}, {model_run, model_valid, model_length, model_count}));
        end
    endtask

    // Start the loop's settling span, or a window with the setting that WINDOW had on its first edge
    task automatic open_window;
        slot = 0;
        ones = 0;
        edges = 0;
        open_setting = window_seen;
        open_clocks = settling ? LOOP_SETTLE_CLOCKS : window_clocks(window_seen);
    endtask

    // Close the loop's settling span, which gives no VALID and leaves COUNT, LENGTH and LOOPED as they were
    task automatic close_settling;
        spans = spans + 1;
        if (valid !== 1'b0)
            fail($sformatf("valid_settling %b at the end of the loop's settling span of %0d clocks", valid, open_clocks));
        settling = 1'b0;
    endtask

    // Close a window against the bench's own counts
    task automatic close_window;
        real expected;
        windows = windows + 1;
        settings = {settings, $sformatf(" %0d", open_setting)};
        sources = {sources, $sformatf(" %0d", source)};
        if (valid !== 1'b1)
            fail($sformatf("valid_missing at the end of window %0d of %0d clocks", windows, open_clocks));
        if (valid === 1'b1) pulses = pulses + 1;
        if (length !== open_setting)
            fail($sformatf("length %b against setting %0d of window %0d", length, open_setting, windows));
        if (looped !== expected_loop)
            fail($sformatf("looped %b against loop %b of window %0d", looped, expected_loop, windows));
        if (source !== expected_tsel)
            fail($sformatf("source %0d against tsel %0d of window %0d", source, expected_tsel, windows));
        if (count !== ones)
            fail($sformatf("count %0d against %0d ones of sd in window %0d", count, ones, windows));
        if (count !== edges)
            fail($sformatf("count %0d against %0d FM edges in window %0d", count, edges, windows));
        if (count > count_most) count_most = count;
        if (rate_check) begin
            expected = 2.0 * F1 * converted(expected_tsel) * open_clocks * CLOCK_NS * 1.0e-9;
            if (real'(count) > expected + RATE_TOLERANCE || real'(count) < expected - RATE_TOLERANCE)
                fail($sformatf("count %0d against %.1f from the FM frequency at %.3f V", count, expected,
                               converted(expected_tsel)));
        end
    endtask

    // Check the outputs after a clock edge
    task automatic check_clock;
        logic moved;
        logic closing;
        int   hold;
        moved = ring_ran && (fm !== fm_last);
        fm_last = fm;
        closing = 1'b0;

        // Reduce the outputs with XOR, because Icarus 13 reports every concatenation unknown to $isunknown.
        if ((^{run, loop, valid, looped, count, length, source, ten, ten_n, sel_el, sel_p_n, sel_c_n, sd, fm, dout,
               model_run, model_valid, model_count, model_length}) === 1'bx)
            fail($sformatf("unknown run %b loop %b valid %b looped %b count %b length %b source %b selects %b sd %b fm %b dout %b",
                           run, loop, valid, looped, count, length, source, {ten, ten_n, sel_el, sel_p_n, sel_c_n}, sd,
                           fm, dout));
        check_wrapper();
        check_model_counter();
        if ((!rst_n || pd) && (run !== 1'b0 || valid !== 1'b0 || loop !== 1'b0))
            fail($sformatf("run %b valid %b loop %b while rst_n is low or pd high", run, valid, loop));

        // Take MODE and TSEL into the expected LOOP and source on the edges on which RUN was low
        // Both follow from the second edge after the counter's clear lifts, which the release of
        // PD holds until its second edge after PD falls. A change after the synchronizer restarts
        // the hold.
        if (rst_n && !pd && !ran) begin
            released = released + 1;
            if (released == 1) begin
                expected_wake = wake_due;
                lifted = low_before < RELEASE_EDGES ? RELEASE_EDGES - low_before : 0;
                hold_start = SYNC_EDGES + lifted;
            end
            if (released > SYNC_EDGES + lifted && (mode_seen !== expected_loop || tsel_seen !== expected_tsel))
                hold_start = released;
            if (released > 1 + lifted) begin
                expected_loop = mode_seen;
                expected_tsel = tsel_seen;
            end
        end
        if (loop !== expected_loop && !loop_failed) begin
            loop_failed = 1'b1;
            fail($sformatf("loop %b against mode %b as last taken while run was low", loop, expected_loop));
        end
        check_selects();

        // Time the rise of RUN from the release of RST_N, or from the last change of MODE or TSEL in the hold
        // The loop mode and a TSEL that turns kevco_temp on both get the long hold.
        if (rst_n && !pd && !ran) begin
            hold = (expected_loop || warming(expected_tsel) ? LOOP_HOLD_CLOCKS : OPEN_HOLD_CLOCKS)
                 + (expected_wake ? WAKE_HOLD_CLOCKS : 0);
            if (run) begin
                if (released < hold)
                    fail($sformatf("run_early rose %0d clocks after release, %0d at least", released, hold));
                if (released != hold_start + hold)
                    fail($sformatf("run_edge rose on edge %0d after release, %0d expected", released, hold_start + hold));
            end else if (released == hold_start + hold) begin
                fail($sformatf("run_late still low %0d edges after release", released));
            end
        end
        if (ran && !run && rst_n && !pd)
            fail("run_fell with rst_n high and pd low");

        // Follow the settling span and the windows from the edge on which RUN rises
        if (run && !ran) begin
            counting = 1'b1;
            settling = expected_loop;
            open_window();
        end else if (counting && run) begin
            slot = slot + 1;
            if (slot == open_clocks && settling) begin
                close_settling();
                open_window();
            end else if (slot == open_clocks) begin
                closing = 1'b1;
                close_window();
                open_window();
            end else if (valid) begin
                fail($sformatf("valid_extra in slot %0d of window %0d of %0d clocks", slot, windows + 1, open_clocks));
            end
        end else begin
            counting = 1'b0;
            if (valid)
                fail("valid_extra while run is low");
        end
        if (!closing && count !== count_last)
            fail($sformatf("count_moved from %0d to %0d outside the close of a window", count_last, count));
        if (!closing && length !== length_last)
            fail($sformatf("length_moved from %0d to %0d outside the close of a window", length_last, length));
        if (!closing && looped !== looped_last)
            fail($sformatf("looped_moved from %b to %b outside the close of a window", looped_last, looped));
        count_last = count;
        length_last = length;
        looped_last = looped;

        // Add this clock's sample to the open window
        if (counting) begin
            ones = ones + sd;
            edges = edges + moved;
        end
    endtask

    // Sample RUN, WINDOW, MODE and TSEL at the counter's edge, where the model and the counter both see their old values
    // The wake flag clears on the edge that finds RUN high, and the edges since PD fell time the release.
    always @(posedge gated_clk) begin
        ran = run;
        if (ran) wake_due = 1'b0;
        low_before = low_edges;
        low_edges = low_edges + 1;
        ring_ran = model_run;
        window_seen = window;
        mode_seen = mode;
        tsel_seen = tsel;
        #1;
        if (armed) check_clock();
    end

    // Follow the wake flag, which PD sets whatever RST_N does
    always @(posedge pd) begin
        wake_due = 1'b1;
        low_edges = 0;
    end

    // Check that RST_N and PD clear the outputs at once
    always @(negedge rst_n or posedge pd) begin
        armed = 1'b1;
        released = 0;
        hold_start = SYNC_EDGES;
        expected_loop = 1'b0;
        expected_tsel = 2'd0;
        twin = 1'b1;
        #0.1;
        if (run !== 1'b0 || valid !== 1'b0 || count !== 15'd0 || length !== 2'd0 || loop !== 1'b0 || looped !== 1'b0
                || source !== 2'd0)
            fail($sformatf("reset_clear left run %b valid %b count %0d length %b loop %b looped %b source %0d", run, valid,
                           count, length, loop, looped, source));
        if ({ten, ten_n, sel_el, sel_p_n, sel_c_n} !== decoded(2'd0))
            fail($sformatf("reset_clear left ten, ten_n, sel_el, sel_p_n and sel_c_n %b", {ten, ten_n, sel_el, sel_p_n,
                                                                                          sel_c_n}));
        check_wrapper();
        check_model_counter();
        count_last = 15'd0;
        length_last = 2'd0;
        looped_last = 1'b0;
    end

    // Move the input between clock edges
    always @(negedge clk) begin
        case (drive)
            PER_WINDOW: if (valid) vin = between(LOWEST, HIGHEST);
            PER_CLOCK:  vin = between(LOWEST, HIGHEST);
            SINE:       vin = 0.25 + 0.15 * $sin(2.0 * PI * sine_hz * $realtime * 1.0e-9);
            default:    ;
        endcase
    end

    // Pulse RST_N low, falling and rising at the given times after a rising edge
    task automatic reset(input int clocks, input real fall_ns, input real rise_ns);
        real low;
        low = clocks * CLOCK_NS + rise_ns - fall_ns;
        if (low < 50.0) low = low + CLOCK_NS;
        @(posedge clk);
        #(fall_ns);
        rst_n = 1'b0;
        #(low);
        rst_n = 1'b1;
    endtask

    // Pulse PD high, rising and falling at the given times after a rising edge
    task automatic power_down(input int clocks, input real rise_ns, input real fall_ns);
        real high;
        high = clocks * CLOCK_NS + fall_ns - rise_ns;
        if (high < 50.0) high = high + CLOCK_NS;
        @(posedge clk);
        #(rise_ns);
        pd = 1'b1;
        #(high);
        pd = 1'b0;
    endtask

    // Wait out the hold of MODE and TSEL, the loop's settling span and the given number of windows of WINDOW's length after a release
    task automatic run_windows(input int number);
        repeat (start_clocks() + number * window_clocks(window)) @(posedge clk);
        #EDGE_MARGIN;
    endtask

    // Wait out the release of PD and the wake hold, and then as run_windows does
    task automatic wake_windows(input int number);
        repeat (RELEASE_EDGES + WAKE_HOLD_CLOCKS) @(posedge clk);
        run_windows(number);
    endtask

    // Write WINDOW on the next rising edge, as a register synchronous to CLK
    task automatic write_window(input logic [1:0] setting);
        @(posedge clk);
        window <= setting;
    endtask

    // Write MODE on the next rising edge, as a register synchronous to CLK
    task automatic write_mode(input logic setting);
        @(posedge clk);
        mode <= setting;
    endtask

    // Write TSEL on the next rising edge, as a register synchronous to CLK
    task automatic write_tsel(input logic [1:0] setting);
        @(posedge clk);
        tsel <= setting;
    endtask

    // Wait for the check after the edge of the given slot of the open window
    task automatic wait_slot(input int number);
        int waited;
        waited = 0;
        do begin
            @(posedge clk);
            #EDGE_MARGIN;
            waited = waited + 1;
        end while (!(counting && slot == number) && waited < WAIT_CLOCKS);
        if (waited >= WAIT_CLOCKS) fail($sformatf("setup slot %0d not reached", number));
    endtask

    // Wait for the check after the close of the given window of the case
    task automatic wait_windows(input int number);
        int waited;
        waited = 0;
        while (windows < number && waited < 2 * WAIT_CLOCKS) begin
            @(posedge clk);
            #EDGE_MARGIN;
            waited = waited + 1;
        end
        if (windows < number) fail($sformatf("setup window %0d not closed", number));
    endtask

    // Wait for the check after the given edge from the release of RST_N
    task automatic wait_released(input int number);
        int waited;
        waited = 0;
        do begin
            @(posedge clk);
            #EDGE_MARGIN;
            waited = waited + 1;
        end while (!(rst_n && !run && released == number) && waited < WAIT_CLOCKS);
        if (waited >= WAIT_CLOCKS) fail($sformatf("setup edge %0d after the release not reached", number));
    endtask

    // Compare the settings of the case's closed windows with the ones expected
    task automatic expect_settings(input string expected);
        if (settings != expected)
            fail($sformatf("settings of the windows were%s, expected%s", settings, expected));
    endtask

    // Compare the SOURCE of the case's closed windows with the one expected of each
    task automatic expect_sources(input string expected);
        if (sources != expected)
            fail($sformatf("sources of the windows were%s, expected%s", sources, expected));
    endtask

    // Compare the case's VALID pulses at the close of a window with the number expected
    task automatic expect_pulses(input int expected);
        if (pulses != expected)
            fail($sformatf("valid pulses %0d at the close of %0d windows, %0d expected", pulses, windows, expected));
    endtask

    // Compare the case's settling spans with the number of loop-mode releases
    task automatic expect_spans(input int expected);
        if (spans != expected)
            fail($sformatf("settling spans %0d, %0d expected", spans, expected));
    endtask

    task automatic begin_case(input string name, input int number);
        test_case = name;
        seed = number;
        windows = 0;
        drive = HELD;
        rate_check = 1'b0;
        count_most = 0;
        pulses = 0;
        spans = 0;
        settings = "";
        sources = "";
        wrapper_failed = 1'b0;
        twin_failed = 1'b0;
        loop_failed = 1'b0;
        select_failed = 1'b0;
        source_failed = 1'b0;
    endtask

    task automatic end_case(input int expected);
        if (windows < expected)
            fail($sformatf("windows %0d checked, %0d expected", windows, expected));
        $display("logic_case %s windows %0d settings%s sources%s valid pulses %0d settling spans %0d largest count %0d",
                 test_case, windows, settings, sources, pulses, spans, count_most);
        $fflush();
    endtask

    // Run the cases
    initial begin
        real levels[3];
        real held_inputs[4];
        real fall;
        int number;
        string expected;

        levels[0] = 0.1;
        levels[1] = 0.25;
        levels[2] = 0.4;

        // Power-up with PD rising from an unknown level and RST_N never pulsed, which owes the wake hold
        #1 pd = 1'b1;
        begin_case("power_up", 34);
        vin = between(LOWEST, HIGHEST);
        drive = PER_WINDOW;
        repeat (3) @(posedge clk);
        #(offset());
        pd = 1'b0;
        wake_windows(2);
        end_case(2);
        expect_pulses(2);

        // Random inputs held for a window
        begin_case("random_held", 1);
        vin = between(LOWEST, HIGHEST);
        drive = PER_WINDOW;
        reset(2, offset(), offset());
        run_windows(6);
        end_case(6);

        // Random inputs changing every clock
        begin_case("random_clock", 2);
        drive = PER_CLOCK;
        reset(2, offset(), offset());
        run_windows(6);
        end_case(6);

        // Directed inputs at both ends and the middle
        for (int level = 0; level < 3; level++) begin
            begin_case($sformatf("input_%0dmV", int'(levels[level] * 1000.0)), 3 + level);
            vin = levels[level];
            rate_check = 1'b1;
            reset(2, offset(), offset());
            run_windows(3);
            end_case(3);
        end

        // Slow sine over the input span
        begin_case("sine", 6);
        drive = SINE;
        reset(2, offset(), offset());
        run_windows(8);
        end_case(8);

        // Short reset while FM is high, released before the ring has come to rest
        // The slowest inputs give the longest rest, so FM is still high as RST_N rises.
        begin_case("fm_high_release", 7);
        vin = LOWEST;
        reset(2, offset(), offset());
        run_windows(1);
        for (int pulse = 0; pulse < 8; pulse++) begin
            vin = between(LOWEST, 0.2);
            repeat (pick(20, 200)) @(posedge clk);
            #1;
            for (int tries = 0; tries < 64 && fm !== 1'b1; tries++) begin
                @(posedge clk);
                #1;
            end
            #(between(1.0, 400.0));
            if (run !== 1'b1) fail("setup run low before the pulse");
            if (fm !== 1'b1) fail("setup FM low as rst_n falls");
            rst_n = 1'b0;
            #(between(100.0, 500.0));
            if (fm !== 1'b1) fail("setup FM low as rst_n rises");
            rst_n = 1'b1;
            run_windows(2);
        end
        end_case(17);

        // Reset released at random phases of the clock, often within a window
        begin_case("release_phases", 8);
        for (int release_number = 0; release_number < 30; release_number++) begin
            vin = between(LOWEST, HIGHEST);
            reset(pick(0, 3), offset(), offset());
            run_windows(1);
            repeat (pick(0, SHORTEST - 1)) @(posedge clk);
        end
        end_case(30);

        // One-clock reset pulses while running
        begin_case("one_clock_reset", 9);
        vin = between(LOWEST, HIGHEST);
        reset(2, offset(), offset());
        run_windows(1);
        for (int pulse = 0; pulse < 10; pulse++) begin
            repeat (pick(1, SHORTEST - 1)) @(posedge clk);
            fall = offset();
            reset(1, fall, fall);
            run_windows(2);
        end
        end_case(21);

        // Every window length, with a held input checked against the FM frequency
        // WINDOW = 1 and 3 run at the highest input, for counts above 511 and up to 8192, so
        // that the high bits of COUNT pass the wrapper too. The longer windows run twice only.
        held_inputs[0] = 0.33;
        held_inputs[1] = HIGHEST;
        held_inputs[2] = 0.37;
        held_inputs[3] = HIGHEST;
        for (int setting = 0; setting < 4; setting++) begin
            begin_case($sformatf("window_%0d", window_clocks(setting)), 10 + setting);
            write_window(setting);
            vin = held_inputs[setting];
            rate_check = 1'b1;
            number = setting < 2 ? 3 : 2;
            expected = "";
            repeat (number) expected = {expected, $sformatf(" %0d", setting)};
            reset(2, offset(), offset());
            run_windows(number);
            end_case(number);
            expect_settings(expected);
            if (setting == 1 && count_most <= 511)
                fail($sformatf("setup count %0d at most, above 511 expected", count_most));
        end

        // WINDOW changed in mid-window, which takes effect from the next window only
        begin_case("window_change_mid", 14);
        drive = PER_WINDOW;
        vin = between(LOWEST, HIGHEST);
        write_window(0);
        reset(2, offset(), offset());
        wait_slot(100);
        write_window(1);
        wait_windows(1);
        wait_slot(600);
        write_window(0);
        wait_windows(2);
        wait_slot(10);
        write_window(2);
        wait_windows(3);
        wait_slot(3000);
        write_window(1);
        wait_windows(4);
        wait_slot(1);
        write_window(0);
        wait_windows(6);
        end_case(6);
        expect_settings(" 0 1 0 2 1 0");

        // WINDOW changed on the edges around a boundary and around the rise of RUN
        // A setting written on the edge before a boundary or before the RUN edge is taken on
        // that boundary or RUN edge, and one written on the boundary or RUN edge itself only on
        // the next boundary.
        begin_case("window_change_edges", 15);
        drive = PER_WINDOW;
        vin = between(LOWEST, HIGHEST);
        write_window(0);
        reset(2, offset(), offset());
        wait_released(RUN_EDGE - 2);
        write_window(1);
        wait_slot(window_clocks(1) - 2);
        write_window(0);
        wait_windows(1);
        wait_slot(window_clocks(0) - 1);
        write_window(1);
        wait_windows(3);
        wait_slot(window_clocks(1) - 1);
        write_window(0);
        wait_windows(6);
        reset(2, offset(), offset());
        wait_released(RUN_EDGE - 1);
        write_window(1);
        wait_windows(8);
        end_case(8);
        expect_settings(" 1 0 0 1 1 0 0 1");

        // Loop mode released at random phases of the clock, each run through its settling span to its first window
        begin_case("loop_hold", 16);
        write_window(0);
        write_mode(1'b1);
        for (int release_number = 0; release_number < 10; release_number++) begin
            vin = between(LOWEST, HIGHEST);
            reset(pick(0, 3), offset(), offset());
            run_windows(1);
            repeat (pick(0, SHORTEST - 1)) @(posedge clk);
        end
        end_case(10);
        expect_pulses(10);
        expect_spans(10);

        // Loop mode's settling span, which presents nothing, then counted windows
        begin_case("loop_first_window", 17);
        vin = HIGHEST;
        rate_check = 1'b1;
        reset(2, offset(), offset());
        run_windows(3);
        end_case(3);
        expect_pulses(3);
        expect_spans(1);

        // One-clock reset pulses in the loop mode, each of which clears LOOP
        begin_case("loop_one_clock_reset", 18);
        vin = between(LOWEST, HIGHEST);
        reset(2, offset(), offset());
        run_windows(1);
        for (int pulse = 0; pulse < 4; pulse++) begin
            repeat (pick(1, SHORTEST - 1)) @(posedge clk);
            fall = offset();
            reset(1, fall, fall);
            run_windows(2);
        end
        end_case(9);
        expect_pulses(9);
        expect_spans(5);

        // MODE changed while RUN is high, which reaches LOOP only after an RST_N pulse
        begin_case("mode_change_running", 19);
        drive = PER_WINDOW;
        vin = between(LOWEST, HIGHEST);
        write_mode(1'b0);
        reset(2, offset(), offset());
        wait_slot(100);
        write_mode(1'b1);
        wait_windows(2);
        reset(2, offset(), offset());
        wait_windows(4);
        wait_slot(50);
        write_mode(1'b0);
        wait_windows(6);
        reset(2, offset(), offset());
        wait_windows(8);
        end_case(8);
        expect_pulses(8);
        expect_spans(1);

        // MODE changed within the hold, on the last edge before RUN would rise, and on that edge
        // A change in the hold restarts the hold in the new mode. One written on the edge on
        // which RUN rises is not taken.
        begin_case("mode_change_hold", 20);
        vin = between(LOWEST, HIGHEST);
        write_mode(1'b0);
        reset(2, offset(), offset());
        wait_released(RUN_EDGE - 2);
        write_mode(1'b1);
        wait_windows(1);
        reset(2, offset(), offset());
        wait_released(40);
        write_mode(1'b0);
        wait_windows(2);
        reset(2, offset(), offset());
        wait_released(RUN_EDGE - 1);
        write_mode(1'b1);
        wait_windows(3);
        end_case(3);
        expect_pulses(3);
        expect_spans(1);

        // Every window length in the loop mode, with a held input checked against the FM frequency
        for (int setting = 0; setting < 4; setting++) begin
            begin_case($sformatf("loop_window_%0d", window_clocks(setting)), 21 + setting);
            write_window(setting);
            write_mode(1'b1);
            vin = held_inputs[setting];
            rate_check = 1'b1;
            number = setting < 2 ? 3 : 2;
            expected = "";
            repeat (number) expected = {expected, $sformatf(" %0d", setting)};
            reset(2, offset(), offset());
            run_windows(number);
            end_case(number);
            expect_settings(expected);
            expect_pulses(number);
            expect_spans(1);
        end

        // WINDOW changed in the loop's settling span, which the first window takes, and in a window,
        // which takes effect from the next window only
        begin_case("loop_window_change", 25);
        drive = PER_WINDOW;
        vin = between(LOWEST, HIGHEST);
        write_window(0);
        write_mode(1'b1);
        reset(2, offset(), offset());
        wait_slot(30);
        if (!settling) fail("setup slot 30 outside the settling span");
        write_window(1);
        wait_windows(1);
        wait_slot(5);
        write_window(0);
        wait_windows(3);
        end_case(3);
        expect_settings(" 1 1 0");
        expect_pulses(3);
        expect_spans(1);

        // PD pulses of one clock and of many inside open-mode windows, each followed by the wake
        // hold, the hold and two whole windows
        begin_case("power_down_window", 26);
        drive = PER_WINDOW;
        write_window(0);
        write_mode(1'b0);
        vin = between(LOWEST, HIGHEST);
        reset(2, offset(), offset());
        run_windows(1);
        for (int pulse = 0; pulse < 8; pulse++) begin
            wait_slot(pick(1, SHORTEST - 1));
            power_down(pulse < 4 ? 1 : pick(2, 300), offset(), offset());
            wake_windows(2);
        end
        end_case(17);
        expect_pulses(17);

        // PD within the open mode's hold, within the wake hold, and RST_N pulsed within PD
        begin_case("power_down_holds", 27);
        vin = between(LOWEST, HIGHEST);
        for (int pulse = 0; pulse < 4; pulse++) begin
            reset(2, offset(), offset());
            wait_released(pick(SYNC_EDGES + 1, RUN_EDGE - 1));
            power_down(pick(1, 20), offset(), offset());
            wait_released(pick(SYNC_EDGES + 1, SYNC_EDGES + WAKE_HOLD_CLOCKS - 1));
            if (!expected_wake) fail("setup wake hold not owed after PD");
            power_down(1, offset(), offset());
            wake_windows(1);
        end
        @(posedge clk);
        #(offset());
        pd = 1'b1;
        repeat (3) @(posedge clk);
        reset(2, offset(), offset());
        repeat (3) @(posedge clk);
        #(offset());
        pd = 1'b0;
        wake_windows(1);
        end_case(5);
        expect_pulses(5);

        // PD within the loop mode's hold and within its settling span, for one clock and for many
        begin_case("power_down_loop", 28);
        write_mode(1'b1);
        vin = between(LOWEST, HIGHEST);
        reset(2, offset(), offset());
        run_windows(1);
        for (int pulse = 0; pulse < 6; pulse++) begin
            power_down(pulse < 2 ? 1 : pick(2, 100), offset(), offset());
            if (pulse % 2 == 0) begin
                wait_released(pick(SYNC_EDGES + 1, SYNC_EDGES + WAKE_HOLD_CLOCKS + LOOP_HOLD_CLOCKS - 1));
            end else begin
                wait_slot(pick(1, LOOP_SETTLE_CLOCKS - 1));
                if (!settling) fail("setup PD outside the settling span");
            end
            power_down(pulse < 2 ? 1 : pick(2, 100), offset(), offset());
            wake_windows(1);
        end
        end_case(7);
        expect_pulses(7);
        expect_spans(7);
        write_mode(1'b0);

        // Every TSEL in the open mode, released at random phases of the clock
        // TSEL 1 and 2 turn kevco_temp on and get the long hold, and the count follows VP or VC.
        begin_case("tsel_open_hold", 29);
        vin = 0.25;
        rate_check = 1'b1;
        for (int setting = 0; setting < 8; setting++) begin
            write_tsel(2'((setting + 1) % 4));
            reset(pick(0, 3), offset(), offset());
            run_windows(2);
        end
        end_case(16);
        expect_sources(" 1 1 2 2 3 3 0 0 1 1 2 2 3 3 0 0");

        // TSEL changed while RUN is high, which reaches the selects and SOURCE only after an RST_N pulse
        begin_case("tsel_change_running", 30);
        drive = PER_WINDOW;
        vin = between(LOWEST, HIGHEST);
        write_tsel(2'd0);
        reset(2, offset(), offset());
        wait_slot(100);
        write_tsel(2'd1);
        wait_windows(2);
        reset(2, offset(), offset());
        wait_windows(4);
        wait_slot(50);
        write_tsel(2'd3);
        wait_windows(6);
        reset(2, offset(), offset());
        wait_slot(200);
        write_tsel(2'd2);
        wait_windows(8);
        reset(2, offset(), offset());
        wait_windows(10);
        end_case(10);
        expect_sources(" 0 0 1 1 1 1 3 3 2 2");

        // TSEL changed within the hold, on the last edge before RUN would rise, and on that edge
        // A change in the hold restarts it, in the long hold where the new TSEL turns kevco_temp
        // on. One written on the edge on which RUN rises is not taken.
        begin_case("tsel_change_hold", 31);
        vin = between(LOWEST, HIGHEST);
        write_tsel(2'd0);
        reset(2, offset(), offset());
        wait_released(RUN_EDGE - 2);
        write_tsel(2'd2);
        wait_windows(1);
        reset(2, offset(), offset());
        wait_released(40);
        write_tsel(2'd1);
        wait_windows(2);
        reset(2, offset(), offset());
        wait_released(LOOP_RUN_EDGE - 1);
        write_tsel(2'd3);
        wait_windows(3);
        reset(2, offset(), offset());
        wait_released(10);
        write_tsel(2'd0);
        wait_windows(4);
        end_case(4);
        expect_sources(" 2 1 1 0");

        // PD pulses and one-clock RST_N pulses with kevco_temp on, each of which turns it off and on again
        // TSEL is written while RUN is high before each pulse, so that each release takes the other of VP and VC.
        begin_case("tsel_pulses", 32);
        vin = 0.25;
        rate_check = 1'b1;
        write_tsel(2'd1);
        reset(2, offset(), offset());
        run_windows(1);
        for (int pulse = 0; pulse < 8; pulse++) begin
            wait_slot(pick(1, SHORTEST - 1));
            write_tsel(pulse % 2 == 0 ? 2'd2 : 2'd1);
            if (pulse % 4 == 0) begin
                fall = offset();
                reset(1, fall, fall);
                run_windows(1);
            end else if (pulse % 4 == 1) begin
                power_down(1, offset(), offset());
                wake_windows(1);
            end else if (pulse % 4 == 2) begin
                power_down(pick(2, 300), offset(), offset());
                wake_windows(1);
            end else begin
                power_down(pick(1, 20), offset(), offset());
                wait_released(pick(SYNC_EDGES + 1, SYNC_EDGES + WAKE_HOLD_CLOCKS + LOOP_HOLD_CLOCKS - 1));
                power_down(1, offset(), offset());
                wake_windows(1);
            end
        end
        end_case(9);
        expect_sources(" 1 2 1 2 1 2 1 2 1");
        expect_pulses(9);

        // TSEL in the loop mode, whose hold is long already
        begin_case("tsel_loop", 33);
        vin = HIGHEST;
        write_mode(1'b1);
        for (int setting = 1; setting < 5; setting++) begin
            write_tsel(2'(setting % 4));
            reset(pick(0, 3), offset(), offset());
            run_windows(1);
        end
        end_case(4);
        expect_sources(" 1 2 3 0");
        expect_spans(4);
        write_mode(1'b0);
        write_tsel(2'd0);

        // RST_N falling within PD and rising after PD falls, within the release of PD or after it,
        // in both modes, which owes the wake hold
        begin_case("power_down_reset_low", 35);
        vin = between(LOWEST, HIGHEST);
        for (int pulse = 0; pulse < 6; pulse++) begin
            write_mode(pulse % 2 == 1);
            @(posedge clk);
            #(offset());
            pd = 1'b1;
            repeat (pick(1, 20)) @(posedge clk);
            #(offset());
            rst_n = 1'b0;
            repeat (pick(1, 20)) @(posedge clk);
            #(offset());
            pd = 1'b0;
            repeat (pick(1, 4)) @(posedge clk);
            #(offset());
            if (!wake_due) fail("setup wake hold not owed after PD");
            rst_n = 1'b1;
            wait_windows(pulse + 1);
        end
        end_case(6);
        expect_pulses(6);
        expect_spans(3);

        // RST_N pulsed within about 60 us after PD falls, within the release of PD, the
        // synchronizer or the wake hold, in both modes, which still owes the wake hold
        begin_case("power_down_reset_after", 36);
        vin = between(LOWEST, HIGHEST);
        for (int pulse = 0; pulse < 8; pulse++) begin
            write_mode(pulse % 2 == 1);
            power_down(pick(1, 20), offset(), offset());
            repeat (pulse < 4 ? pulse : pick(4, 60)) @(posedge clk);
            reset(pick(1, 3), offset(), offset());
            if (!wake_due) fail("setup wake hold not owed after PD");
            wait_windows(pulse + 1);
        end
        end_case(8);
        expect_pulses(8);
        expect_spans(4);
        write_mode(1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
