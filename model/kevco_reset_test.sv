// KEVCO counter reset test

`timescale 1ns / 1ps

module kevco_reset_test;

    localparam real CLOCK_NS = 1000.0;
    localparam int  CLOCKS = 600;
    localparam int  OUTPUTS = 11;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic sd = 1'bx;
    logic run, valid;
    logic [8:0] count;

    int   seed = 1;
    logic asserted = 1'b0;
    logic [OUTPUTS - 1:0] unknown = '0;
    int   windows = 0;
    int   run_edge = 0;
    int   edges = 0;

    kevco_decimator dut (
        .clk(clk), .rst_n(rst_n), .sd(sd), .run(run), .count(count), .valid(valid)
    );

    function automatic string output_name(input int index);
        if (index == OUTPUTS - 1) return "run";
        if (index == OUTPUTS - 2) return "valid";
        return $sformatf("count[%0d]", index);
    endfunction

    // Record every output bit that is x or z
    task automatic check;
        logic [OUTPUTS - 1:0] levels;
        levels = {run, valid, count};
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

    // Drive SD from a pseudo-random source once reset is released
    always @(negedge clk) if (rst_n === 1'b1) sd = $random(seed);

    // Check at both clock edges, 1 ns after each
    always @(clk) begin
        if (asserted) begin
            #1 check();
        end
    end

    // Count the operation that the test has covered
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1) edges = edges + 1;
        if (run === 1'b1 && run_edge == 0) run_edge = edges;
        if (valid === 1'b1) windows = windows + 1;
    end

    initial begin
        wait (asserted);
        @(posedge rst_n);
        repeat (CLOCKS) @(posedge clk);
        #2;
        $display("reset_test clocks %0d run on edge %0d windows %0d", CLOCKS, run_edge, windows);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
