// KEVCO decimation counter for d_cosim

// The vlnggen build reorders ports, so the counter is seen through one
// input vector {sd, rst_n, clk} and one output vector {run, valid, count}.
module kevco_decimator_cosim (
    input  logic [2:0]  din,
    output logic [10:0] dout
);

    kevco_decimator counter (
        .clk  (din[0]),
        .rst_n(din[1]),
        .sd   (din[2]),
        .run  (dout[10]),
        .count(dout[8:0]),
        .valid(dout[9])
    );

endmodule
