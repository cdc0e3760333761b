// KEVCO counter activity in the loop mode

`timescale 1ns / 1ps

module kevco_power_activity;

    localparam real CLOCK_NS = 1000.0;
    localparam real CLOCK_TO_Q_NS = 200.0;
    localparam int  CLOCKS = 1280;

    // SD of the loop balanced at 0.4 V and 1.2 V, VIN / (0.75 VDD)
    localparam real DENSITY = 0.4 / (0.75 * 1.2);

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic sd = 1'b0;
    logic mode = 1'b1;
    logic [1:0] window = 2'd0;
    logic run, loop, looped, valid;
    logic [14:0] count;
    logic [1:0] length;
    real level = 0.0;

    kevco_decimator dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // Drive SD from a first-order accumulator at the density
    // Below a density of one half its ones are isolated, as the loop's are while the ring
    // makes at most one edge a clock, so SD toggles 2 DENSITY times a clock.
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

    // Record five windows from the edge on which RUN rises
    initial begin
        $dumpfile("activity.vcd");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        wait (run);
        $dumpvars(0, dut);
        repeat (CLOCKS) @(posedge clk);
        $display("activity: %0d clocks of the loop mode recorded at SD density %0.4f", CLOCKS, DENSITY);
        $finish;
    end

endmodule
