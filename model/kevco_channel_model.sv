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
    // Control-current noise, an estimate from .noise: white density in A/rtHz with the same
    // power in the signal band, and the V-I transconductance that refers it to the input
    parameter real NOISE_DENSITY = 0.0,
    parameter real TRANSCONDUCTANCE = 5.0e-6,
    parameter int  SEED = 1,
    parameter real CLOCK_PERIOD = 1.0e-6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    output logic       fm,
    output logic       sd,
    output logic       run,
    output logic [8:0] count,
    output logic       valid,
    output real        phase
);

    // A held ring comes to rest with FM low four stage delays after RUN falls.
    localparam real REST_PERIODS = 0.4;
    localparam real GAUSS_SCALE = 1.0e6;

    int  seed = SEED;
    real noise_rms;
    real current_noise;
    real v;
    real frequency;
    real rest_left;
    logic sample;
    logic previous;

    initial begin
        noise_rms = NOISE_DENSITY * $sqrt(0.5 / CLOCK_PERIOD);
        phase = REST_PHASE;
        rest_left = 0.0;
        fm = 1'b0;
    end

    function automatic real oscillator(input real x);
        return F0 + x * (F1 + x * (F2 + x * F3));
    endfunction

    function automatic logic square(input real cycles);
        return (cycles - $floor(cycles)) < DUTY;
    endfunction

    // Advance the ring one clock period and sample it
    // FM is sampled where the ring stands at the clock edge, so one block both advances
    // the phase and samples it, which leaves no race between the two.
    always @(posedge clk) begin
        current_noise = noise_rms * real'($dist_normal(seed, 0, int'(GAUSS_SCALE))) / GAUSS_SCALE;
        v = vin + current_noise / TRANSCONDUCTANCE;
        frequency = oscillator(v);
        if (run) begin
            phase = phase + frequency * CLOCK_PERIOD;
            fm = square(phase);
            rest_left = REST_PERIODS / frequency;
            sample <= fm;
            previous <= sample;
        end else begin
            if (rest_left > 0.0) begin
                rest_left = rest_left - CLOCK_PERIOD;
            end else begin
                phase = REST_PHASE;
                fm = 1'b0;
            end
            sample <= 1'b0;
            previous <= 1'b0;
        end
    end

    // Clear the phase quantizer as RUN falls, as its reset does
    always @(negedge run) begin
        sample <= 1'b0;
        previous <= 1'b0;
    end

    assign sd = sample ^ previous;

    kevco_decimator counter (
        .clk  (clk),
        .rst_n(rst_n),
        .sd   (sd),
        .run  (run),
        .count(count),
        .valid(valid)
    );

endmodule
