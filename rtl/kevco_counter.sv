// KEVCO decimation counter, gated domain

module kevco_counter (
    input  logic        clk,
    input  logic        clear_n,
    input  logic        waking,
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

    localparam int WAKE_HOLD_CLOCKS = 64;
    localparam int OPEN_HOLD_CLOCKS = 16;
    localparam int LOOP_HOLD_CLOCKS = 64;
    localparam int LOOP_SETTLE_CLOCKS = 64;

    logic [1:0]  sync;
    logic [13:0] phase;
    logic [13:0] ones;
    logic [1:0]  setting;
    logic        settling;
    logic [13:0] last;
    logic [13:0] hold_last;
    logic [14:0] total;
    logic [1:0]  chosen;

    // Ones of the window so far with this clock's bit, one adder for the count and the sum
    assign total = {1'b0, ones} + {14'd0, sd};

    // Last phase of the loop's settling span, or of a window of 256, 1024, 4096 or 16384 clocks
    always_comb begin
        if (settling) last = 14'(LOOP_SETTLE_CLOCKS - 1);
        else begin
            case (setting)
                2'd0:    last = 14'd255;
                2'd1:    last = 14'd1023;
                2'd2:    last = 14'd4095;
                default: last = 14'd16383;
            endcase
        end
    end

    // Last phase of the hold, after the wake hold while the wake flag is set
    // The loop mode and a taken TSEL that turns kevco_temp on both get the long hold, so that
    // the op-amps or kevco_temp start and settle from off.
    assign hold_last = (waking ? 14'(WAKE_HOLD_CLOCKS) : 14'd0)
                     + (loop || ten ? 14'(LOOP_HOLD_CLOCKS - 1) : 14'(OPEN_HOLD_CLOCKS - 1));

    // Synchronize the release
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    // Decode the taken TSEL for kevco_temp and the input switches
    // chosen changes only while RUN is low and at least 16 clocks before RUN rises, so a decode
    // glitch can reach the switches and kevco_temp only while nothing is being converted.
    assign ten     = chosen[1] ^ chosen[0];
    assign ten_n   = !ten;
    assign sel_el  = !ten;
    assign sel_p_n = chosen != 2'd1;
    assign sel_c_n = chosen != 2'd2;
    assign source  = chosen;

    // Hold RUN low for 16 clocks after the synchronizer, or 64 in the loop mode or with
    // kevco_temp on, so that a ring that was running comes to rest and the loop's op-amps or
    // kevco_temp start, then count ones of sd over windows of the length that window selects.
    // In the loop mode the first 64 clocks after RUN rises are the loop's settling, which is
    // neither counted nor presented. The phase counter times the hold, the settling and the
    // windows. window is taken as each window starts, so a change never splits a window.
    // LOOP takes MODE only while RUN is low, and a change of MODE within the hold restarts it,
    // so the analog blocks get the whole hold of the mode that RUN starts in. TSEL is taken
    // and restarts the hold in the same way.
    // LOOP waits for the synchronizer's first stage. The gated clock can give a runt edge as PD
    // falls, and it must then reach only flip-flops whose input equals their output and the
    // first stages of the synchronizer and the release. The release holds this clear until
    // its second edge, so the runt edge finds every flip-flop here cleared.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            run      <= 1'b0;
            loop     <= 1'b0;
            chosen   <= 2'd0;
            phase    <= 14'd0;
            ones     <= 14'd0;
            setting  <= 2'd0;
            settling <= 1'b0;
            count    <= 15'd0;
            length   <= 2'd0;
            looped   <= 1'b0;
            valid    <= 1'b0;
        end else if (!run) begin
            if (sync[0]) begin
                loop   <= mode;
                chosen <= tsel;
            end
            if (sync[1]) begin
                if (loop != mode || chosen != tsel) begin
                    phase <= 14'd0;
                end else if (phase == hold_last) begin
                    run      <= 1'b1;
                    phase    <= 14'd0;
                    setting  <= window;
                    settling <= loop;
                end else begin
                    phase <= phase + 14'd1;
                end
            end
        end else if (phase == last) begin
            phase    <= 14'd0;
            setting  <= window;
            settling <= 1'b0;
            ones     <= 14'd0;
            valid    <= !settling;
            if (!settling) begin
                count  <= total;
                length <= setting;
                looped <= loop;
            end
        end else begin
            phase <= phase + 14'd1;
            ones  <= total[13:0];
            valid <= 1'b0;
        end
    end

endmodule
