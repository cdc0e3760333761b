// KEVCO decimation counter

module kevco_decimator (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sd,
    output logic       run,
    output logic [8:0] count,
    output logic       valid
);

    localparam int HOLD_CLOCKS = 16;

    logic [1:0] sync;
    logic [7:0] phase;
    logic [8:0] ones;

    // Synchronize the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    // Hold RUN low for 16 clocks after the synchronizer, so that a ring that was running
    // comes to rest, then count ones of sd over windows of 256 clocks. The phase counter
    // times both.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run   <= 1'b0;
            phase <= 8'd0;
            ones  <= 9'd0;
            count <= 9'd0;
            valid <= 1'b0;
        end else if (!run) begin
            if (sync[1]) begin
                if (phase == 8'(HOLD_CLOCKS - 1)) begin
                    run   <= 1'b1;
                    phase <= 8'd0;
                end else begin
                    phase <= phase + 8'd1;
                end
            end
        end else begin
            phase <= phase + 8'd1;
            if (phase == 8'd255) begin
                count <= ones + {8'd0, sd};
                ones  <= 9'd0;
                valid <= 1'b1;
            end else begin
                ones  <= ones + {8'd0, sd};
                valid <= 1'b0;
            end
        end
    end

endmodule
