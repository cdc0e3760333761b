// KEVCO sinc-cubed decimator

module kevco_sinc3 (
    input  logic        clk,
    input  logic        run,
    input  logic        sd,
    input  logic [1:0]  window,
    output logic [42:0] word,
    output logic [1:0]  length,
    output logic        valid
);

    logic [13:0] phase;
    logic [13:0] last;
    logic        closing;
    logic        comb_enable;
    logic        comb_clock;
    logic [1:0]  setting;
    logic [1:0]  filled;
    logic [42:0] first, second, third;
    logic [42:0] first_next, second_next, third_next;
    logic [42:0] closed;
    logic [42:0] delay1, delay2, delay3;
    logic [42:0] difference1, difference2, difference3;

    // Last phase of a window of 256, 1024, 4096 or 16384 clocks
    always_comb begin
        case (setting)
            2'd0:    last = 14'd255;
            2'd1:    last = 14'd1023;
            2'd2:    last = 14'd4095;
            default: last = 14'd16383;
        endcase
    end

    // Integrate with this clock's bit
    // Each accumulator adds the next value of the one before it, so the word closed on the last
    // bit of a window is the kernel's sum up to and including that bit, with no pipeline delay.
    // The arithmetic wraps at 43 bits, which is exact because no word exceeds 2^42.
    assign first_next  = first + {42'd0, sd};
    assign second_next = second + first_next;
    assign third_next  = third + second_next;

    // Difference once a window
    // The comb's input is held at 0 except on the last clock of a window, so that its subtractors
    // stay still between boundaries instead of following the third accumulator on every clock.
    assign closing = phase == last;
    assign closed = closing ? third_next : 43'd0;
    assign difference1 = closed - delay1;
    assign difference2 = difference1 - delay2;
    assign difference3 = difference2 - delay3;

    // Hold the filter cleared while RUN is low, then run it over windows from the first clock with
    // RUN high. window is taken while RUN is low, so on the edge on which the decimator's RUN rises,
    // and at the last clock of each window. In the open mode the decimator takes it on the same
    // edges. In the loop mode its windows start after its 64-clock settling span, so there the
    // filter's boundaries lie 64 clocks ahead of the counter's. A new length restarts the
    // filter after the word of the window that closes, because a third difference across windows of
    // unequal length is no sinc-cubed sum. VALID waits for three whole windows of one length.
    always_ff @(posedge clk) begin
        if (!run) begin
            phase   <= 14'd0;
            setting <= window;
            filled  <= 2'd0;
            first   <= 43'd0;
            second  <= 43'd0;
            third   <= 43'd0;
            valid   <= 1'b0;
        end else if (closing) begin
            phase   <= 14'd0;
            setting <= window;
            valid   <= filled == 2'd2;
            if (window != setting) begin
                filled <= 2'd0;
                first  <= 43'd0;
                second <= 43'd0;
                third  <= 43'd0;
            end else begin
                filled <= filled == 2'd2 ? 2'd2 : filled + 2'd1;
                first  <= first_next;
                second <= second_next;
                third  <= third_next;
            end
        end else begin
            phase  <= phase + 14'd1;
            first  <= first_next;
            second <= second_next;
            third  <= third_next;
            valid  <= 1'b0;
        end
    end

    // Clock the differences, WORD and LENGTH only where they take a value
    // Their 174 flip-flops change only while RUN is low and on the last clock of a window, so the
    // kit's clock gate stops their clock between. Clocked on every edge, they and their part of the
    // clock tree drew almost half of the block's power at 1 MHz.
    assign comb_enable = closing || !run;
    sg13g2_lgcp_1 comb_gate (.CLK(clk), .GATE(comb_enable), .GCLK(comb_clock));

    always_ff @(posedge comb_clock) begin
        if (!run) begin
            delay1 <= 43'd0;
            delay2 <= 43'd0;
            delay3 <= 43'd0;
            word   <= 43'd0;
            length <= 2'd0;
        end else begin
            word   <= difference3;
            length <= setting;
            if (window != setting) begin
                delay1 <= 43'd0;
                delay2 <= 43'd0;
                delay3 <= 43'd0;
            end else begin
                delay1 <= third_next;
                delay2 <= difference1;
                delay3 <= difference2;
            end
        end
    end

endmodule
