// KEVCO counter activity at 0.4 V

`timescale 1ns / 1ps

module kevco_power_activity #(parameter bit MODE = 1'b1);

    localparam real CLOCK_NS = 1000.0;
    localparam real CLOCK_TO_Q_NS = 200.0;
    localparam int  CLOCKS = 1280;

    // SD density at 0.4 V and 1.2 V
    // The loop balances at VIN / (0.75 VDD). In the open mode SD reads one for each FM edge
    // within a clock, and the ring runs at about 249.3 kHz at tt (the snr bench's fit), so
    // the density is 2 f / f_clk, 0.4986.
    localparam real RING_KHZ = 249.3;
    localparam real DENSITY = MODE ? 0.4 / (0.75 * 1.2) : 2.0 * RING_KHZ * CLOCK_NS * 1e-6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'bx;
    logic sd = 1'b0;
    logic mode = MODE;
    logic [1:0] window = 2'd0;
    logic [1:0] tsel = 2'd0;
    logic run, loop, looped, valid;
    logic ten, ten_n, sel_el, sel_p_n, sel_c_n;
    logic [14:0] count;
    logic [1:0] length;
    logic [1:0] source;
    real level = 0.0;

    kevco_decimator dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // Drive SD from a first-order accumulator at the density
    // In the open mode this is the ring's phase quantized at each clock edge, counted in half
    // periods. Below a density of one half its ones are isolated, as the loop's are while the
    // ring makes at most one edge a clock, so SD toggles 2 DENSITY times a clock: 0.889 in the
    // loop mode and 0.997 in the open mode.
    always @(posedge clk) begin
        if (run) begin
            level = level + DENSITY;
            sd <= #(CLOCK_TO_Q_NS) level >= 1.0;
            if (level >= 1.0)
                level = level - 1.0;
        end else begin
            sd <= #(CLOCK_TO_Q_NS) 1'b0;
        end
    end

    // Power up with PD high, release PD and RST_N, and record five windows from the first counted clock
    // The flag and the release of PD take a level only from PD. In the loop mode the counter's
    // windows start after its 64-clock settling span.
    initial begin
        if (MODE)
            $dumpfile("activity.vcd");
        else
            $dumpfile("activity_open.vcd");
        pd = 1'b1;
        repeat (3) @(negedge clk);
        pd = 1'b0;
        rst_n = 1'b1;
        wait (run);
        if (MODE)
            repeat (64) @(posedge clk);
        $dumpvars(0, dut);
        repeat (CLOCKS) @(posedge clk);
        $display("activity: %0d clocks of the %s mode recorded at SD density %0.4f", CLOCKS, MODE ? "loop" : "open",
                 DENSITY);
        $finish;
    end

endmodule
