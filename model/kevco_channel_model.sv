// KEVCO real-number channel model

`timescale 1ns / 1ps

module kevco_channel_model #(
    // Oscillator frequency f(v) = F0 + F1 v + F2 v^2 + F3 v^3, in Hz with v in volts
    parameter real F0 = 0.0,
    parameter real F1 = 625.0e3,
    parameter real F2 = 0.0,
    parameter real F3 = 0.0,
    // Share of a period for which FM is high, and the phase at which a held ring rests
    parameter real DUTY = 0.5,
    parameter real REST_PHASE = 0.6,
    // Control-current noise, an estimate from .noise: S(f) = WHITE_DENSITY^2 + FLICKER_K / f,
    // with WHITE_DENSITY in A/rtHz and FLICKER_K in A^2, and the V-I transconductance that
    // refers it to the input
    parameter real WHITE_DENSITY = 0.0,
    parameter real FLICKER_K = 0.0,
    parameter real TRANSCONDUCTANCE = 5.0e-6,
    parameter int  SEED = 1,
    parameter real CLOCK_PERIOD = 1.0e-6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  real         vin,
    input  logic [1:0]  window,
    output logic        fm,
    output logic        sd,
    output logic        run,
    output logic [14:0] count,
    output logic [1:0]  length,
    output logic        valid,
    output real         phase
);

    // A held ring comes to rest with FM low four stage delays after RUN falls.
    localparam real REST_PERIODS = 0.4;
    localparam real NS_PER_SECOND = 1.0e9;

    real current_noise;
    real v;
    real frequency;
    real rest_left;
    real ahead;
    real period_start;
    int  scheduled_edges;
    logic [32:0] fm_edge;
    logic sample;
    logic previous;

    initial begin
        phase = REST_PHASE;
        ahead = REST_PHASE;
        frequency = 0.0;
        period_start = 0.0;
        rest_left = 0.0;
        scheduled_edges = 0;
        fm = 1'b0;
    end

    function automatic real oscillator(input real x);
        return F0 + x * (F1 + x * (F2 + x * F3));
    endfunction

    // FM is high from phase n to n + DUTY
    function automatic logic square(input real cycles);
        return (cycles - $floor(cycles)) < DUTY;
    endfunction

    // Place an FM edge at the time within the period at which the phase reaches crossing
    // An edge carries a serial number, so that two edges of the same level in a row still
    // wake the process that drives FM.
    task automatic place_edge(input real crossing, input logic level);
        scheduled_edges = scheduled_edges + 1;
        fm_edge <= #((crossing - phase) / frequency * NS_PER_SECOND) {level, 32'(scheduled_edges)};
    endtask

    // Start one clock period of the ring
    // The frequency is held over the period, so the phase is linear in time and FM changes
    // where the phase crosses n or n + DUTY within (phase, ahead].
    task automatic advance;
        noise.draw(current_noise);
        v = vin + current_noise / TRANSCONDUCTANCE;
        frequency = oscillator(v);
        period_start = $realtime;
        ahead = phase + frequency * CLOCK_PERIOD;
        rest_left = REST_PERIODS / frequency;
        for (real rise = $floor(phase) + 1.0; rise <= ahead; rise++) place_edge(rise, 1'b1);
        for (real fall = $floor(phase - DUTY) + 1.0 + DUTY; fall <= ahead; fall++) place_edge(fall, 1'b0);
    endtask

    // Drive FM from the scheduled edges while the ring runs
    // Edges still pending when RUN falls are dropped, which holds FM as the held ring does.
    always @(fm_edge) begin
        if (run) fm = fm_edge[32];
    end

    // Sample the ring and start the next period
    // The sample is taken from the phase at the clock edge, not from FM, so that an FM edge
    // on the clock edge itself leaves no race.
    always @(posedge clk) begin
        if (run) begin
            phase = ahead;
            sample <= square(phase);
            previous <= sample;
            advance();
        end else begin
            if (rest_left > 0.0) begin
                rest_left = rest_left - CLOCK_PERIOD;
            end else begin
                phase = REST_PHASE;
                ahead = REST_PHASE;
                fm = 1'b0;
            end
            sample <= 1'b0;
            previous <= 1'b0;
        end
    end

    // Release the ring on the clock edge on which RUN rises
    // RUN rises in the counter's nonblocking update, after the block above has seen it low.
    always @(posedge run) advance();

    // Hold the ring and clear the phase quantizer as RUN falls, as its reset does
    always @(negedge run) begin
        phase = phase + frequency * ($realtime - period_start) / NS_PER_SECOND;
        ahead = phase;
        sample <= 1'b0;
        previous <= 1'b0;
    end

    assign sd = sample ^ previous;

    kevco_control_noise #(
        .WHITE_DENSITY(WHITE_DENSITY),
        .FLICKER_K    (FLICKER_K),
        .STEP         (CLOCK_PERIOD),
        .SEED         (SEED)
    ) noise ();

    // Counter held in the open mode, the only mode that the model has
    kevco_decimator counter (
        .clk   (clk),
        .rst_n (rst_n),
        .sd    (sd),
        .window(window),
        .mode  (1'b0),
        .run   (run),
        .loop  (),
        .count (count),
        .length(length),
        .looped(),
        .valid (valid)
    );

endmodule


// Control-current noise source

module kevco_control_noise #(
    // S(f) = WHITE_DENSITY^2 + FLICKER_K / f, drawn once a STEP in seconds
    parameter real WHITE_DENSITY = 0.0,
    parameter real FLICKER_K = 0.0,
    parameter real STEP = 1.0e-6,
    // Flicker sections with corners half a decade apart from LOWEST up, and how many of
    // the highest are left out, which only a bench at a coarse step does
    parameter real LOWEST = 0.01,
    parameter int  SECTIONS = 13,
    parameter int  LEFT_OUT = 0,
    parameter int  SEED = 1
);

    localparam real PI = 3.14159265358979323846;
    localparam real RATIO = 3.16227766016837933200;
    localparam real GAUSS_SCALE = 1.0e6;
    localparam real NS_PER_SECOND = 1.0e9;

    // A section steps at least twenty times in its corner's period, which holds the stepped
    // section within 0.04 dB of a first-order low-pass up to ten times its corner and keeps
    // the model to a fraction of a draw a clock for the slow sections.
    localparam real CORNER_STEPS = 0.05;

    int  seed = SEED;
    real white_rms = WHITE_DENSITY * $sqrt(0.5 / STEP);
    real flicker = 0.0;

    function automatic real normal();
        return real'($dist_normal(seed, 0, int'(GAUSS_SCALE))) / GAUSS_SCALE;
    endfunction

    // Give the white sample of this step with the flicker sections' sum as it stands
    // The sections step in their own processes at multiples of STEP from time zero, so a
    // draw must fall between those instants to avoid racing them. The model draws at its
    // clock's rising edges, half a period off them.
    task automatic draw(output real current);
        current = flicker;
        if (WHITE_DENSITY > 0.0) current = current + white_rms * normal();
    endtask

    // Run each flicker section as x = a x + sqrt(1 - a^2) sigma w, a = exp(-2 pi f T)
    // Sections with corners in ratio r and variances K ln r sum to K / f between the outer
    // corners. Each end section also stands in for those that would lie beyond it, which
    // adds 1 / (r - 1) to its weight.
    for (genvar k = 0; k < SECTIONS; k++) begin : section
        localparam real CORNER = LOWEST * RATIO ** k;
        localparam real WEIGHT = (k == 0 || k == SECTIONS - 1) ? RATIO / (RATIO - 1.0) : 1.0;
        localparam real VARIANCE = FLICKER_K * $ln(RATIO) * WEIGHT;
        localparam real STEPS = $floor(CORNER_STEPS / (CORNER * STEP)) > 1.0 ? $floor(CORNER_STEPS / (CORNER * STEP)) : 1.0;
        localparam real INTERVAL = STEPS * STEP;
        localparam real POLE = $exp(-2.0 * PI * CORNER * INTERVAL);
        localparam real DRIVE = $sqrt((1.0 - POLE * POLE) * VARIANCE);

        // Start from a draw of the section's stationary distribution
        if (FLICKER_K > 0.0 && k < SECTIONS - LEFT_OUT) begin : running
            real state;

            initial begin
                state = $sqrt(VARIANCE) * normal();
                flicker = flicker + state;
            end

            always #(INTERVAL * NS_PER_SECOND) begin
                real next;
                next = POLE * state + DRIVE * normal();
                flicker = flicker + (next - state);
                state = next;
            end
        end
    end

endmodule
