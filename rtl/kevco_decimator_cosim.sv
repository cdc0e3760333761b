// KEVCO decimation counter for d_cosim

// The vlnggen build reorders ports, so the counter is seen through one input vector
// {pd, mode, window, sd, rst_n, clk} and one output vector {run, loop, valid, looped, length, count}.
module kevco_decimator_cosim (
    input  logic [6:0]  din,
    output logic [20:0] dout
);

    kevco_decimator counter (
        .clk   (din[0]),
        .rst_n (din[1]),
        .pd    (din[6]),
        .sd    (din[2]),
        .window(din[4:3]),
        .mode  (din[5]),
        .run   (dout[20]),
        .loop  (dout[19]),
        .valid (dout[18]),
        .looped(dout[17]),
        .length(dout[16:15]),
        .count (dout[14:0])
    );

endmodule
