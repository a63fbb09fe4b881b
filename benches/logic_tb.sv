`timescale 1ns / 1ps

module logic_tb;

    localparam real MASTER_HZ     = 1.2e6;
    localparam real HALF_CYCLE_NS = 0.5e9 / MASTER_HZ;
    localparam real TWO_PI        = 6.283185307179586;
    localparam int  CYCLE_LIMIT   = 400000;   // watchdog, master cycles
    localparam int  PRINT_LIMIT   = 100;

    // PASSBAND AND TOLERANCES
    // Nominal gain of the 40 dB and 52 dB ranges, the biquad's passband gain being 1.
    localparam real PASSBAND_40_DB = 40.0;
    localparam real PASSBAND_52_DB = 52.0;
    // A corner 5% high or low moves the gain by less than 0.05 dB at fc/10 and fc/2, +0.40 or -0.47 dB at fc and
    // +0.79 or -0.88 dB at 2 fc. The passband tones take half of the 0.3 dB gain error that must fail, and fc and
    // 2 fc take what still fails a 5% corner with the gain at the edge of its own tolerance.
    localparam real TOLERANCE_PASSBAND_DB = 0.15;
    localparam real TOLERANCE_CORNER_DB   = 0.3;
    localparam real TOLERANCE_STOPBAND_DB = 0.6;

    // INPUTS
    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd = 1'b0;
    logic       band;
    logic       range52;
    logic [4:0] trim;
    real        vin = 0.0;

    always #(HALF_CYCLE_NS) clk = ~clk;

    // CLOCK LOGIC AND MODEL
    logic ph1, ph2, ph1e, ph2e;
    logic model_ph1, model_ph2, model_ph1e, model_ph2e;
    real  out_ia, out;

    // The phase buffer parks the logic's clock high in power-down.
    rovelle_clkgen clocks (.clk(clk || pd), .rst_n, .pd, .band, .ph1, .ph2, .ph1e, .ph2e);

    rovelle_channel channel (
        .clk, .rst_n, .pd, .band, .range52, .trim, .vin, .out_ia, .out,
        .ph1(model_ph1), .ph2(model_ph2), .ph1e(model_ph1e), .ph2e(model_ph2e)
    );

    // FAILURES
    int failures = 0;
    int cycle    = 0;   // rising edges of clk so far

    function automatic void fail(input string message);
        failures++;
        if (failures <= PRINT_LIMIT) $display("FAIL cycle %0d: %s", cycle, message);
        if (failures == PRINT_LIMIT) $display("FAIL later failures are counted and not printed");
    endfunction

    task automatic finish;
        $display("logic failures = %0d", failures);
        $finish;
    endtask

    always @(posedge clk) begin
        cycle++;
        if (cycle >= CYCLE_LIMIT) begin
            fail($sformatf("watchdog: the sequence did not end within %0d master cycles", CYCLE_LIMIT));
            finish;
        end
    end

    // PHASE MONITOR
    // The phases change just after a rising edge of clk, so they are sampled on its falling edges. A period runs
    // from one rising edge of ph1 to the next, and a period cut by reset is dropped.
    logic last_ph1 = 1'b0, last_ph2 = 1'b0, last_ph1e = 1'b0, last_ph2e = 1'b0;
    int   both_low = 0;   // cycles with ph1 and ph2 low, up to this one
    logic open     = 1'b0;
    int   length, width1, width1e, width2, width2e;
    int   periods     = 0;
    int   last_period = 0;

    function automatic void close_period;
        periods++;
        last_period = length;
        if (length != 80 && length != 12) begin
            fail($sformatf("period of %0d master cycles, neither 80 nor 12", length));
        end else begin
            if (width1 != length / 2 - 1)
                fail($sformatf("ph1 high for %0d cycles in a period of %0d, not %0d", width1, length, length / 2 - 1));
            if (width2 != length / 2 - 1)
                fail($sformatf("ph2 high for %0d cycles in a period of %0d, not %0d", width2, length, length / 2 - 1));
            if (width1e != length / 2 - 2)
                fail($sformatf("ph1e high for %0d cycles in a period of %0d, not %0d", width1e, length, length / 2 - 2));
            if (width2e != length / 2 - 2)
                fail($sformatf("ph2e high for %0d cycles in a period of %0d, not %0d", width2e, length, length / 2 - 2));
        end
    endfunction

    always @(negedge clk) begin
        // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the reduction is used.
        if (^{ph1, ph2, ph1e, ph2e, rst_n, pd} === 1'bx) begin
            fail($sformatf("unknown phase, reset or power-down: ph1 %b ph2 %b ph1e %b ph2e %b rst_n %b pd %b",
                           ph1, ph2, ph1e, ph2e, rst_n, pd));
        end else if (!rst_n || pd) begin
            if (ph1 || ph2 || ph1e || ph2e) fail("a phase is high during reset or power-down");
            {last_ph1, last_ph2, last_ph1e, last_ph2e} = 4'b0000;
            both_low = 0;
            open     = 1'b0;
        end else begin
            // edge order
            if (ph1 && ph2) fail("ph1 and ph2 both high");
            if (ph1e && !ph1) fail("ph1e high while ph1 is low");
            if (ph2e && !ph2) fail("ph2e high while ph2 is low");
            if (ph1 && !last_ph1 && !ph1e) fail("ph1e did not rise with ph1");
            if (ph2 && !last_ph2 && !ph2e) fail("ph2e did not rise with ph2");
            if (ph1e && !last_ph1e && last_ph1) fail("ph1e rose after ph1");
            if (ph2e && !last_ph2e && last_ph2) fail("ph2e rose after ph2");
            if (!ph1 && last_ph1 && last_ph1e) fail("ph1e fell with ph1, not a cycle or more before it");
            if (!ph2 && last_ph2 && last_ph2e) fail("ph2e fell with ph2, not a cycle or more before it");

            // non-overlap
            if (ph2 && !last_ph2 && both_low < 1)
                fail($sformatf("ph2 rose %0d master cycles after ph1 fell, not 1 or more", both_low));
            if (ph1 && !last_ph1 && both_low < 1)
                fail($sformatf("ph1 rose %0d master cycles after ph2 fell, not 1 or more", both_low));
            both_low = (ph1 || ph2) ? 0 : both_low + 1;

            // widths and period
            if (ph1 && !last_ph1) begin
                if (open) close_period();
                open = 1'b1;
                {length, width1, width1e, width2, width2e} = '0;
            end
            if (open) begin
                length++;
                width1  += ph1;
                width1e += ph1e;
                width2  += ph2;
                width2e += ph2e;
            end
            {last_ph1, last_ph2, last_ph1e, last_ph2e} = {ph1, ph2, ph1e, ph2e};
        end
    end

    // The model carries its own instance of the clock logic, which must follow this one cycle by cycle.
    always @(negedge clk)
        if ({model_ph1, model_ph2, model_ph1e, model_ph2e} !== {ph1, ph2, ph1e, ph2e})
            fail($sformatf("model phases %b differ from rovelle_clkgen %b",
                           {model_ph1, model_ph2, model_ph1e, model_ph2e}, {ph1, ph2, ph1e, ph2e}));

    // TONE SOURCE AND FOURIER SUMS
    // vin changes on falling edges because the model samples on rising edges. Every tone period is a whole number
    // of master cycles, and the sums run over exactly one tone period after settling.
    real amplitude   = 0.0;
    int  tone_cycles = 0;   // master cycles a tone period, 0 for no tone
    int  tone_index  = 0;
    int  settle_left = 0;
    int  sum_left    = 0;
    real in_cos, in_sin, out_cos, out_sin;

    always @(negedge clk) begin
        if (tone_cycles > 0) begin
            if (settle_left > 0) begin
                settle_left--;
            end else if (sum_left > 0) begin
                in_cos  += vin * $cos(TWO_PI * tone_index / tone_cycles);
                in_sin  += vin * $sin(TWO_PI * tone_index / tone_cycles);
                out_cos += out * $cos(TWO_PI * tone_index / tone_cycles);
                out_sin += out * $sin(TWO_PI * tone_index / tone_cycles);
                sum_left--;
            end
            tone_index = (tone_index + 1) % tone_cycles;
            vin = amplitude * $sin(TWO_PI * tone_index / tone_cycles);
        end else begin
            vin = 0.0;
        end
    end

    // SEQUENCE HELPERS
    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Waits for the period now running to end and checks its length.
    task automatic expect_period(input int expected, input string what);
        int start;
        int waited;
        start  = periods;
        waited = 0;
        while (periods == start && waited < 200) begin
            @(posedge clk);
            waited++;
        end
        if (periods == start)
            fail($sformatf("%s: no period ended within %0d master cycles", what, waited));
        else if (last_period != expected)
            fail($sformatf("%s: period of %0d master cycles, not %0d", what, last_period, expected));
    endtask

    task automatic change_band(input logic value, input int index, input string what);
        wait_cycles(index);
        band = value;
        expect_period(value ? 80 : 12, {what, ", the period of the request"});
        expect_period(value ? 12 : 80, {what, ", the next period"});
    endtask

    // Asserts rst_n a quarter cycle after a falling edge of clk, with no clock edge near, at the cycle index of
    // the period that has just started, then releases it and checks the first period after release.
    task automatic reset_in_phase(input int index, input logic new_band, input string what);
        int start;
        int waited;
        wait_cycles(index);
        #(HALF_CYCLE_NS / 2.0);
        if (!(ph1 || ph2)) fail($sformatf("%s: no phase high when rst_n was asserted", what));
        start = cycle;
        rst_n = 1'b0;
        #1;
        if ({ph1, ph2, ph1e, ph2e, model_ph1, model_ph2, model_ph1e, model_ph2e} !== 8'b0)
            fail($sformatf("%s: phases %b, model %b, 1 ns after rst_n fell", what,
                           {ph1, ph2, ph1e, ph2e}, {model_ph1, model_ph2, model_ph1e, model_ph2e}));
        if (cycle != start) fail($sformatf("%s: a clock edge came between rst_n and the check", what));
        band = new_band;
        wait_cycles(4);
        #(HALF_CYCLE_NS / 2.0);
        rst_n = 1'b1;

        waited = 0;
        while (!ph1 && waited < 4) begin
            @(negedge clk);
            waited++;
            if (ph2 || ph1e && !ph1 || ph2e)
                fail($sformatf("%s: a phase other than ph1 rose first after release", what));
        end
        if (!ph1) fail($sformatf("%s: ph1 did not rise within 4 master cycles of release", what));
        expect_period(new_band ? 12 : 80, {what, ", first period after release"});
    endtask

    // Asserts pd in the same way, checks that every phase has fallen 1 ns later, holds it for some cycles and
    // checks the first period after release. The release waits two master cycles in the logic's synchroniser.
    task automatic power_down_in_phase(input int index, input logic new_band, input int held, input string what);
        int start;
        int waited;
        wait_cycles(index);
        #(HALF_CYCLE_NS / 2.0);
        if (!(ph1 || ph2)) fail($sformatf("%s: no phase high when pd was asserted", what));
        start = cycle;
        pd = 1'b1;
        #1;
        if ({ph1, ph2, ph1e, ph2e, model_ph1, model_ph2, model_ph1e, model_ph2e} !== 8'b0)
            fail($sformatf("%s: phases %b, model %b, 1 ns after pd rose", what,
                           {ph1, ph2, ph1e, ph2e}, {model_ph1, model_ph2, model_ph1e, model_ph2e}));
        if (cycle != start) fail($sformatf("%s: a clock edge came between pd and the check", what));
        band = new_band;
        wait_cycles(held);
        #(HALF_CYCLE_NS / 2.0);
        pd = 1'b0;

        waited = 0;
        while (!ph1 && waited < 6) begin
            @(negedge clk);
            waited++;
            if (ph2 || ph1e && !ph1 || ph2e)
                fail($sformatf("%s: a phase other than ph1 rose first after release", what));
        end
        if (!ph1) fail($sformatf("%s: ph1 did not rise within 6 master cycles of release", what));
        expect_period(new_band ? 12 : 80, {what, ", first period after release"});
    endtask

    function automatic real ideal_db(input real ratio);   // two-pole Butterworth at f/fc
        return -10.0 * $log10(1.0 + ratio ** 4);
    endfunction

    // Gain from vin to out at a tone of ratio times fc, against the ideal curve on the passband gain.
    task automatic check_tone(input logic tone_band, input logic tone_range52, input real ratio,
                              input real tolerance_db);
        int  fc_cycles;
        real gain_db;
        real expected_db;
        fc_cycles = (tone_band ? 12 : 80) * 100;
        @(negedge clk);
        band        = tone_band;
        range52     = tone_range52;
        amplitude   = tone_range52 ? 0.25e-3 : 1.0e-3;
        tone_cycles = $rtoi(fc_cycles / ratio + 0.5);
        tone_index  = 0;
        in_cos      = 0.0;
        in_sin      = 0.0;
        out_cos     = 0.0;
        out_sin     = 0.0;
        settle_left = 3 * fc_cycles;
        sum_left    = tone_cycles;
        while (settle_left > 0 || sum_left > 0) @(posedge clk);
        tone_cycles = 0;

        gain_db     = 10.0 * $log10((out_cos ** 2 + out_sin ** 2) / (in_cos ** 2 + in_sin ** 2));
        expected_db = (tone_range52 ? PASSBAND_52_DB : PASSBAND_40_DB) + ideal_db(ratio);
        $display("tone %0.2f fc, band %0d, %0d dB range: gain %0.3f dB, ideal %0.3f dB", ratio, tone_band,
                 tone_range52 ? 52 : 40, gain_db, expected_db);
        if (!(gain_db >= expected_db - tolerance_db && gain_db <= expected_db + tolerance_db))
            fail($sformatf("gain at %0.2f fc, band %0d, %0d dB range is %0.3f dB, ideal %0.3f dB, tolerance %0.2f dB",
                           ratio, tone_band, tone_range52 ? 52 : 40, gain_db, expected_db, tolerance_db));
    endtask

    // SEQUENCE
    initial begin : stimulus
        string params;
        int    file;

        rst_n   = 1'b0;
        band    = 1'b0;
        range52 = 1'b0;
        trim    = 5'd16;

        if (!$value$plusargs("params=%s", params)) begin
            fail("no +params=FILE for the model");
        end else begin
            file = $fopen(params, "r");
            if (file == 0) fail($sformatf("parameter file %s cannot be read", params));
            else $fclose(file);
        end
        if (!$test$plusargs("noiseless")) fail("the tone checks need +noiseless");

        // first release
        wait_cycles(5);
        #(HALF_CYCLE_NS / 2.0);
        rst_n = 1'b1;
        expect_period(80, "first period after the first release");   // ends at the second rising edge of ph1
        repeat (3) expect_period(80, "band 0");

        // band changes in each phase, both ways
        change_band(1'b1, 20, "band 0 to 1 during ph1");
        repeat (3) expect_period(12, "band 1");
        change_band(1'b0, 8, "band 1 to 0 during ph2");
        change_band(1'b1, 60, "band 0 to 1 during ph2");
        change_band(1'b0, 2, "band 1 to 0 during ph1");
        wait_cycles(30);
        band = 1'b1;
        wait_cycles(20);
        band = 1'b0;
        expect_period(80, "band 0 to 1 and back within a period, the period of the request");
        expect_period(80, "band 0 to 1 and back within a period, the next period");

        // reset in the middle of a phase
        reset_in_phase(20, 1'b0, "reset during ph1, band 0");
        reset_in_phase(45, 1'b1, "reset during ph2, band 0 to 1");
        reset_in_phase(8, 1'b1, "reset during ph2, band 1");
        reset_in_phase(2, 1'b0, "reset during ph1, band 1 to 0");

        // power-down in the middle of a phase
        power_down_in_phase(20, 1'b0, 4, "power-down during ph1, band 0");
        power_down_in_phase(45, 1'b1, 200, "power-down during ph2, band 0 to 1");
        power_down_in_phase(8, 1'b1, 4, "power-down during ph2, band 1");
        power_down_in_phase(2, 1'b0, 30, "power-down during ph1, band 1 to 0");

        // passband and corner
        check_tone(1'b1, 1'b0, 0.1, TOLERANCE_PASSBAND_DB);
        check_tone(1'b1, 1'b0, 0.5, TOLERANCE_PASSBAND_DB);
        check_tone(1'b1, 1'b0, 1.0, TOLERANCE_CORNER_DB);
        check_tone(1'b1, 1'b0, 2.0, TOLERANCE_STOPBAND_DB);
        check_tone(1'b1, 1'b1, 0.1, TOLERANCE_PASSBAND_DB);
        check_tone(1'b0, 1'b0, 0.1, TOLERANCE_PASSBAND_DB);
        check_tone(1'b0, 1'b0, 0.5, TOLERANCE_PASSBAND_DB);
        check_tone(1'b0, 1'b0, 1.0, TOLERANCE_CORNER_DB);
        check_tone(1'b0, 1'b0, 2.0, TOLERANCE_STOPBAND_DB);
        finish;
    end

endmodule
