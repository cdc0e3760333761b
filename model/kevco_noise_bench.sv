// KEVCO control-noise bench

`timescale 1ns / 1ps

module kevco_noise_bench #(
    parameter real WHITE_DENSITY = 0.0,
    parameter real FLICKER_K = 0.0,
    parameter real STEP = 1.0e-6,
    parameter int  SECTIONS = 13,
    parameter int  LEFT_OUT = 0,
    parameter int  SEED = 1
);

    localparam real NS_PER_SECOND = 1.0e9;

    int    steps, file;
    real   current;
    string name;

    kevco_control_noise #(
        .WHITE_DENSITY(WHITE_DENSITY), .FLICKER_K(FLICKER_K), .STEP(STEP), .SECTIONS(SECTIONS), .LEFT_OUT(LEFT_OUT),
        .SEED(SEED)
    ) noise ();

    // List the sections, so that the share of those left out can be added back
    for (genvar k = 0; k < SECTIONS; k++) begin : listed
        initial $display("noise_section %0d %.12e %.12e %0d", k, noise.section[k].CORNER, noise.section[k].VARIANCE,
                         k < SECTIONS - LEFT_OUT);
    end

    // Write one sample a step
    // Each sample is drawn half a step after the sections step, so that no draw races them.
    initial begin
        if (!$value$plusargs("steps=%d", steps)) steps = 1 << 16;
        if (!$value$plusargs("out=%s", name)) name = "noise.txt";
        file = $fopen(name, "w");
        if (file == 0) begin
            $display("noise_error cannot open %s", name);
            $fatal(1);
        end
        $display("noise_run steps %0d step %g sections %0d left out %0d seed %0d", steps, STEP, SECTIONS, LEFT_OUT, SEED);
        #(0.5 * STEP * NS_PER_SECOND);
        repeat (steps) begin
            noise.draw(current);
            $fdisplay(file, "%.9e", current);
            #(STEP * NS_PER_SECOND);
        end
        $fclose(file);
        $display("noise_done %0d", steps);
        $finish;
    end

endmodule


// KEVCO control-noise start bench

module kevco_noise_start_bench #(
    parameter real FLICKER_K = 0.0,
    parameter real STEP = 1.0e-6,
    parameter int  SECTIONS = 13,
    parameter int  COPIES = 256
);

    localparam real NS_PER_SECOND = 1.0e9;

    // Draw once from each of COPIES sources with their own seeds, before any section steps
    for (genvar copy = 0; copy < COPIES; copy++) begin : source
        real current;

        kevco_control_noise #(.FLICKER_K(FLICKER_K), .STEP(STEP), .SECTIONS(SECTIONS), .SEED(1 + copy)) noise ();

        initial begin
            #(0.5 * STEP * NS_PER_SECOND);
            noise.draw(current);
            $display("noise_first %0d %.9e", copy, current);
        end
    end

    // List the sections of one source
    for (genvar k = 0; k < SECTIONS; k++) begin : listed
        initial $display("noise_section %0d %.12e %.12e 1", k, source[0].noise.section[k].CORNER,
                         source[0].noise.section[k].VARIANCE);
    end

    initial #(STEP * NS_PER_SECOND) $finish;

endmodule
