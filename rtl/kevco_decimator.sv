// KEVCO decimation counter

module kevco_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        sd,
    input  logic [1:0]  window,
    input  logic        mode,
    input  logic [1:0]  tsel,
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

    logic        clear_n;
    logic        waking;
    logic        gated_run;
    logic        gated_loop;
    logic        gated_ten;
    logic        gated_ten_n;
    logic        gated_sel_el;
    logic        gated_sel_p_n;
    logic        gated_sel_c_n;
    logic [14:0] gated_count;
    logic [1:0]  gated_length;
    logic        gated_looped;
    logic [1:0]  gated_source;
    logic        gated_valid;

    // Counter on the gated supply
    kevco_counter counter (
        .clk    (clk),
        .clear_n(clear_n),
        .waking (waking),
        .sd     (sd),
        .window (window),
        .mode   (mode),
        .tsel   (tsel),
        .run    (gated_run),
        .loop   (gated_loop),
        .ten    (gated_ten),
        .ten_n  (gated_ten_n),
        .sel_el (gated_sel_el),
        .sel_p_n(gated_sel_p_n),
        .sel_c_n(gated_sel_c_n),
        .count  (gated_count),
        .length (gated_length),
        .looped (gated_looped),
        .source (gated_source),
        .valid  (gated_valid)
    );

    // Release, wake flag and output holds on the always-on supply
    kevco_always_on always_on (
        .clk          (clk),
        .rst_n        (rst_n),
        .pd           (pd),
        .gated_run    (gated_run),
        .gated_loop   (gated_loop),
        .gated_ten    (gated_ten),
        .gated_ten_n  (gated_ten_n),
        .gated_sel_el (gated_sel_el),
        .gated_sel_p_n(gated_sel_p_n),
        .gated_sel_c_n(gated_sel_c_n),
        .gated_count  (gated_count),
        .gated_length (gated_length),
        .gated_looped (gated_looped),
        .gated_source (gated_source),
        .gated_valid  (gated_valid),
        .clear_n      (clear_n),
        .waking       (waking),
        .run          (run),
        .loop         (loop),
        .ten          (ten),
        .ten_n        (ten_n),
        .sel_el       (sel_el),
        .sel_p_n      (sel_p_n),
        .sel_c_n      (sel_c_n),
        .count        (count),
        .length       (length),
        .looped       (looped),
        .source       (source),
        .valid        (valid)
    );

endmodule
