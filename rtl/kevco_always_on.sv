// KEVCO decimation counter, always-on cells

module kevco_always_on (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        gated_run,
    input  logic        gated_loop,
    input  logic        gated_ten,
    input  logic        gated_ten_n,
    input  logic        gated_sel_el,
    input  logic        gated_sel_p_n,
    input  logic        gated_sel_c_n,
    input  logic [14:0] gated_count,
    input  logic [1:0]  gated_length,
    input  logic        gated_looped,
    input  logic [1:0]  gated_source,
    input  logic        gated_valid,
    output logic        clear_n,
    output logic        waking,
    output logic        run,
    output logic        loop,
    output logic        ten,
    output logic        ten_n,
    output logic        sel_el,
    output logic        sel_p_n,
    output logic        sel_c_n,
    output logic [14:0] count,
    output logic [1:0]  length,
    output logic        looped,
    output logic [1:0]  source,
    output logic        valid
);

    logic [1:0] off;
    logic       powered;

    // Release PD to the counter's supply
    // PD sets both stages to off, and the counter's supply counts as up two clocks after PD
    // falls. A runt edge of the gated clock as PD falls reaches only the first stage.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) off <= 2'b11;
        else    off <= {off[0], 1'b0};
    end

    assign powered = !off[1];

    // Wake flag
    // PD sets it and only the held RUN clears it, so RST_N before, during or after a power-down
    // keeps the wake hold. The set level is 1, so that a simulator that starts every flip-flop
    // at 0 with PD low, as d_cosim does at the channel decks' operating point, owes no wake hold.
    always_ff @(posedge clk or posedge pd) begin
        if (pd)       waking <= 1'b1;
        else if (run) waking <= 1'b0;
    end

    // Clear the counter on RST_N or until its supply is up
    assign clear_n = rst_n & powered;

    // Hold the counter's outputs at their cleared levels until its supply is up
    // A powered-down counter's outputs float, so each hold is one gate whose other input,
    // powered or its complement, decides the output alone.
    assign run     = gated_run & powered;
    assign loop    = gated_loop & powered;
    assign ten     = gated_ten & powered;
    assign ten_n   = gated_ten_n | !powered;
    assign sel_el  = gated_sel_el | !powered;
    assign sel_p_n = gated_sel_p_n | !powered;
    assign sel_c_n = gated_sel_c_n | !powered;
    assign count   = gated_count & {15{powered}};
    assign length  = gated_length & {2{powered}};
    assign looped  = gated_looped & powered;
    assign source  = gated_source & {2{powered}};
    assign valid   = gated_valid & powered;

endmodule
