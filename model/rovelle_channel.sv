// Real-number model of the Rovelle channel, with its parameters taken from block simulations.
`timescale 1ns / 1ps

module rovelle_channel (
    input  logic       clk,       // 1.2 MHz master clock
    input  logic       rst_n,
    input  logic       pd,        // 1: powered down
    input  logic       band,      // 0: 150 Hz, 1: 1 kHz
    input  logic       range52,   // 0: 40 dB, 1: 52 dB
    input  logic [4:0] trim,
    input  real        vin,       // electrode difference, V
    output real        out_ia,    // OUT_IA - VREF, V
    output real        out,       // OUT - VREF, V
    output logic       ph1,
    output logic       ph2,
    output logic       ph1e,
    output logic       ph2e
);

    // PARAMETERS
    real gain_core;        // core ratio R2 / R1_eff, V/V
    real loop_gain_52;     // balancing-loop gain in the 52 dB range, V/V
    real divider_40;       // string taps, OUT_IA / FB
    real divider_52;
    real offset_v;         // input-referred, at mid-scale
    real trim_step_v;      // input-referred, a larger code pulls OUT_IA down
    real square_per_v;     // OUT_IA = u + square u^2 + cube u^3
    real cube_per_v2;
    real swing_high_v;     // OUT_IA - VREF where the amplifier rails
    real swing_low_v;
    real noise_white_v;    // input-referred white density, V/rtHz
    real noise_corner_hz;  // 1/f corner of the input-referred density
    real a_input;          // charge ratios of the switched capacitors to their integrating capacitors
    real a_feedback;
    real a_couple;
    real a_damp;
    real master_hz;

    localparam int NAMES = 17;
    localparam real PI = 3.14159265358979;

    // CLOCK LOGIC
    // The phase buffer's first gate parks the logic's clock high in power-down.
    rovelle_clkgen clocks (
        .clk(clk || pd), .rst_n(rst_n), .pd(pd), .band(band),
        .ph1(ph1), .ph2(ph2), .ph1e(ph1e), .ph2e(ph2e)
    );

    // PARAMETER FILE
    // Lines are "name value" with '#' comments. A missing, repeated or unknown name stops the run.
    task automatic read_parameters(input string path);
        int                file;
        int                index;
        logic [NAMES-1:0]  seen;
        string             line;
        logic [8*32-1:0]   name;
        real               value;
        seen = '0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "model: unreadable line in %s: %s", path, line);
            case (name)
                "gain_core":       begin gain_core = value; index = 0; end
                "loop_gain_52":    begin loop_gain_52 = value; index = 1; end
                "divider_40":      begin divider_40 = value; index = 2; end
                "divider_52":      begin divider_52 = value; index = 3; end
                "offset_v":        begin offset_v = value; index = 4; end
                "trim_step_v":     begin trim_step_v = value; index = 5; end
                "square_per_v":    begin square_per_v = value; index = 6; end
                "cube_per_v2":     begin cube_per_v2 = value; index = 7; end
                "swing_high_v":    begin swing_high_v = value; index = 8; end
                "swing_low_v":     begin swing_low_v = value; index = 9; end
                "noise_white_v":   begin noise_white_v = value; index = 10; end
                "noise_corner_hz": begin noise_corner_hz = value; index = 11; end
                "a_input":         begin a_input = value; index = 12; end
                "a_feedback":      begin a_feedback = value; index = 13; end
                "a_couple":        begin a_couple = value; index = 14; end
                "a_damp":          begin a_damp = value; index = 15; end
                "master_hz":       begin master_hz = value; index = 16; end
                default: $fatal(1, "model: unknown parameter %0s in %s", name, path);
            endcase
            if (seen[index]) $fatal(1, "model: %0s given twice in %s", name, path);
            seen[index] = 1'b1;
        end
        $fclose(file);
        if (!(&seen)) $fatal(1, "model: parameters missing from %s (given: %b)", path, seen);
    endtask

    // AMPLIFIER
    // Closed-loop gain of the current-balancing stage. The loop gain in the 40 dB range is larger by the
    // ratio of the taps, because four times more of OUT_IA is fed back.
    function automatic real closed_loop_gain(input logic high_range);
        real divider;
        real loop_gain;
        divider = high_range ? divider_52 : divider_40;
        loop_gain = loop_gain_52 * divider_52 / divider;
        return gain_core * divider / (1.0 + 1.0 / loop_gain);
    endfunction

    function automatic real amplifier(input real v, input real noise, input logic high_range, input logic [4:0] code);
        real u;
        real y;
        u = closed_loop_gain(high_range) * (v + noise + offset_v - (real'(code) - 15.5) * trim_step_v);
        y = u + square_per_v * u * u + cube_per_v2 * u * u * u;
        if (y > swing_high_v) y = swing_high_v;
        if (y < swing_low_v) y = swing_low_v;
        return y;
    endfunction

    // NOISE
    // White noise plus a bank of one-pole filters, three poles a decade, whose sum has the 1/f density
    // noise_white_v^2 x noise_corner_hz / f from 0.01 Hz up. Samples are drawn at the biquad's rate, so the
    // white part is band-limited to half that rate and not folded.
    localparam int POLES = 22;
    localparam real POLE_RATIO = 2.15443469;  // 10^(1/3)
    real    pole_state [POLES];
    integer seed;
    logic   noiseless;
    real    noise_now;

    function automatic real gaussian();
        logic [31:0] first;
        logic [31:0] second;
        real u1;
        real u2;
        first = $random(seed);
        second = $random(seed);
        u1 = (real'(first) + 0.5) / 4294967296.0;
        u2 = (real'(second) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    function automatic real noise_sample(input real rate_hz);
        real total;
        real level;
        real pole_hz;
        real decay;
        if (noiseless) return 0.0;
        total = noise_white_v * $sqrt(rate_hz / 2.0) * gaussian();
        // Each pole p contributes level/p / (1 + (f/p)^2) one-sided, and the bank sums to
        // level x pi / (2 ln r) / f, so level = 2 ln r / pi x white^2 x corner.
        level = 2.0 * $ln(POLE_RATIO) / PI * noise_white_v * noise_white_v * noise_corner_hz;
        pole_hz = 0.01;
        for (int k = 0; k < POLES; k++) begin
            if (pole_hz < rate_hz / 4.0) begin
                decay = $exp(-2.0 * PI * pole_hz / rate_hz);
                pole_state[k] = decay * pole_state[k]
                              + (1.0 - decay) * $sqrt(level / pole_hz * rate_hz / 2.0) * gaussian();
                total += pole_state[k];
            end
            pole_hz *= POLE_RATIO;
        end
        return total;
    endfunction

    // BIQUAD
    // Fleischer-Laker low-pass. ph1 samples OUT_IA and int1, ph2 moves both charges at once, and the
    // feedback and damping capacitors see the final OUT of the same ph2, so those two paths have no delay.
    real int1;
    real sampled_input;
    real sampled_int1;

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
        read_parameters(path);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        noiseless = $test$plusargs("noiseless");
        for (int k = 0; k < POLES; k++) pole_state[k] = 0.0;
        noise_now = 0.0;
        int1 = 0.0;
        out = 0.0;
        sampled_input = 0.0;
        sampled_int1 = 0.0;
    end

    // The amplifier is read at every master edge for probes, and at the fall of ph1e by the biquad. Powered
    // down, both outputs read 0; the wake-up time is not modelled.
    always @(posedge clk) out_ia <= pd ? 0.0 : amplifier(vin, noise_now, range52, trim);

    // Reset and power-down drop the phases too, and those falls must not move the integrators.
    always @(negedge ph1e) if (rst_n && !pd) begin
        noise_now = noise_sample(master_hz / (band ? 12.0 : 80.0));
        sampled_input = amplifier(vin, noise_now, range52, trim);
        sampled_int1 = int1;
    end

    always @(negedge ph2e) if (rst_n && !pd) begin
        out = (out + a_couple * sampled_int1) / (1.0 + a_damp);
        int1 = int1 + a_input * sampled_input - a_feedback * out;
    end

    always @(negedge rst_n or posedge pd) begin
        int1 = 0.0;
        out = 0.0;
    end

endmodule
