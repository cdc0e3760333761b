// KEVCO decimation counter for d_cosim

// The vlnggen build reorders ports, so the counter is seen through one input vector
// {window, sd, rst_n, clk} and one output vector {run, valid, length, count}.
module kevco_decimator_cosim (
    input  logic [4:0]  din,
    output logic [18:0] dout
);

    kevco_decimator counter (
        .clk   (din[0]),
        .rst_n (din[1]),
        .sd    (din[2]),
        .window(din[4:3]),
        .run   (dout[18]),
        .valid (dout[17]),
        .length(dout[16:15]),
        .count (dout[14:0])
    );

endmodule
