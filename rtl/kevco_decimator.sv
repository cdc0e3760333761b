// KEVCO decimation counter

module kevco_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        sd,
    input  logic [1:0]  window,
    output logic        run,
    output logic [14:0] count,
    output logic [1:0]  length,
    output logic        valid
);

    localparam int HOLD_CLOCKS = 16;

    logic [1:0]  sync;
    logic [13:0] phase;
    logic [13:0] ones;
    logic [1:0]  setting;
    logic [13:0] last;
    logic [14:0] total;

    // Ones of the window so far with this clock's bit, one adder for the count and the sum
    assign total = {1'b0, ones} + {14'd0, sd};

    // Last phase of a window of 256, 1024, 4096 or 16384 clocks
    always_comb begin
        case (setting)
            2'd0:    last = 14'd255;
            2'd1:    last = 14'd1023;
            2'd2:    last = 14'd4095;
            default: last = 14'd16383;
        endcase
    end

    // Synchronize the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    // Hold RUN low for 16 clocks after the synchronizer, so that a ring that was running
    // comes to rest, then count ones of sd over windows of the length that window selects.
    // The phase counter times both. window is taken on the edge on which RUN rises and at
    // each window boundary, so a change never splits a window.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run     <= 1'b0;
            phase   <= 14'd0;
            ones    <= 14'd0;
            setting <= 2'd0;
            count   <= 15'd0;
            length  <= 2'd0;
            valid   <= 1'b0;
        end else if (!run) begin
            if (sync[1]) begin
                if (phase == 14'(HOLD_CLOCKS - 1)) begin
                    run     <= 1'b1;
                    phase   <= 14'd0;
                    setting <= window;
                end else begin
                    phase <= phase + 14'd1;
                end
            end
        end else if (phase == last) begin
            phase   <= 14'd0;
            count   <= total;
            length  <= setting;
            setting <= window;
            ones    <= 14'd0;
            valid   <= 1'b1;
        end else begin
            phase <= phase + 14'd1;
            ones  <= total[13:0];
            valid <= 1'b0;
        end
    end

endmodule
