// Drives the channel model with a tone or a recorded input and reports the output.
`timescale 1ns / 1ps

module rovelle_channel_tb;

    localparam real PI = 3.14159265358979;
    localparam real MASTER_NS = 833.333;  // 1.2 MHz, as the channel bench
    localparam real RELEASE_NS = 5000.0;  // reset released at 5 us, as the channel bench

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       band;
    logic       range52;
    logic [4:0] trim;
    real        vin = 0.0;
    real        out_ia;
    real        out;
    logic       ph1, ph2, ph1e, ph2e;

    rovelle_channel channel (
        .clk(clk), .rst_n(rst_n), .pd(1'b0), .band(band), .range52(range52), .trim(trim), .vin(vin),
        .out_ia(out_ia), .out(out), .ph1(ph1), .ph2(ph2), .ph1e(ph1e), .ph2e(ph2e)
    );

    always #(MASTER_NS / 2.0) clk = ~clk;

    // SETTINGS
    integer band_value;
    integer range_value;
    integer trim_value;
    real    tone_hz;
    real    amplitude_v;
    real    offset_v;
    real    settle_s;
    integer periods;
    real    stop_s;
    string  input_path;
    string  output_path;
    logic   recording;
    logic   reading;

    // RECORDED INPUT
    // A record is its sample rate on the first line and one sample a line, in volts; it is read whole and
    // interpolated linearly at each master cycle.
    real    record_rate_hz;
    real    record [];
    integer record_length;
    integer output_file;
    integer output_every;
    integer output_count;

    task automatic read_record(input string path);
        integer file;
        real    value;
        integer count;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "testbench: cannot open record %s", path);
        if ($fscanf(file, "%f", record_rate_hz) != 1 || record_rate_hz <= 0.0)
            $fatal(1, "testbench: no sample rate at the start of %s", path);
        count = 0;
        record = new[1024];
        while ($fscanf(file, "%f", value) == 1) begin
            if (count == record.size()) record = new[2 * record.size()](record);
            record[count] = value;
            count++;
        end
        if (!$feof(file)) $fatal(1, "testbench: unreadable sample after %0d in %s", count, path);
        $fclose(file);
        if (count < 2) $fatal(1, "testbench: %s holds fewer than two samples", path);
        record_length = count;
    endtask

    function automatic real recorded(input real time_s);
        real    position;
        integer index;
        position = time_s * record_rate_hz;
        index = $rtoi($floor(position));
        if (index >= record_length - 1) return record[record_length - 1];
        return record[index] + (position - index) * (record[index + 1] - record[index]);
    endfunction

    // FOURIER SUMS AND DC READING
    real out_sin = 0.0, out_cos = 0.0, in_sin = 0.0, in_cos = 0.0;
    real dc_sum = 0.0;
    integer dc_count = 0;
    real window_start_s, window_end_s;

    always @(negedge clk) begin
        real now_s;
        real phase;
        now_s = $realtime * 1e-9;
        if (recording) vin = recorded(now_s);
        else if (reading) begin
            vin = offset_v;
            if (now_s >= window_start_s && now_s < window_end_s) begin
                dc_sum += out_ia;
                dc_count++;
            end
        end else begin
            phase = 2.0 * PI * tone_hz * now_s;
            vin = offset_v + amplitude_v * $sin(phase);
            if (now_s >= window_start_s && now_s < window_end_s) begin
                out_sin += out * $sin(phase);
                out_cos += out * $cos(phase);
                in_sin += (vin - offset_v) * $sin(phase);
                in_cos += (vin - offset_v) * $cos(phase);
            end
        end
    end

    // RECORDED OUTPUT
    // One line a biquad sample, or every output_every-th: time, OUT - VREF and OUT_IA - VREF. The line is written
    // at the next falling master edge, because OUT itself moves at the fall of ph2e.
    logic sample_due = 1'b0;

    always @(negedge ph2e) if (recording) sample_due <= 1'b1;

    always @(negedge clk) begin
        if (sample_due) begin
            if (output_count % output_every == 0)
                $fdisplay(output_file, "%.9e %.9e %.9e", $realtime * 1e-9, out, out_ia);
            output_count++;
            sample_due <= 1'b0;
        end
    end

    // RUN
    initial begin
        if (!$value$plusargs("band=%d", band_value)) $fatal(1, "testbench: no +band=0|1");
        if (!$value$plusargs("range52=%d", range_value)) $fatal(1, "testbench: no +range52=0|1");
        if (!$value$plusargs("trim=%d", trim_value)) trim_value = 16;
        if (band_value < 0 || band_value > 1 || range_value < 0 || range_value > 1 || trim_value < 0 || trim_value > 31)
            $fatal(1, "testbench: band, range52 or trim out of range");
        band = band_value[0];
        range52 = range_value[0];
        trim = trim_value[4:0];
        if (!$value$plusargs("offset_v=%f", offset_v)) offset_v = 0.0;
        recording = $value$plusargs("input=%s", input_path);
        reading = $value$plusargs("read_s=%f", stop_s);

        if (recording) begin
            if (!$value$plusargs("output=%s", output_path)) $fatal(1, "testbench: a record needs +output=FILE");
            if (!$value$plusargs("stop_s=%f", stop_s)) $fatal(1, "testbench: a record needs +stop_s=");
            if (!$value$plusargs("every=%d", output_every)) output_every = 1;
            read_record(input_path);
            output_file = $fopen(output_path, "w");
            if (output_file == 0) $fatal(1, "testbench: cannot write %s", output_path);
            output_count = 0;
            window_start_s = 0.0;
            window_end_s = 0.0;
        end else if (reading) begin
            // OUT_IA averaged over the second half of the run, as a production tester reads it
            if (stop_s <= 0.0) $fatal(1, "testbench: +read_s= must be positive");
            window_start_s = stop_s / 2.0;
            window_end_s = stop_s;
        end else begin
            if (!$value$plusargs("tone_hz=%f", tone_hz) || tone_hz <= 0.0) $fatal(1, "testbench: no +tone_hz=");
            if (!$value$plusargs("amplitude_v=%f", amplitude_v) || amplitude_v <= 0.0)
                $fatal(1, "testbench: no +amplitude_v=");
            if (!$value$plusargs("settle_s=%f", settle_s)) $fatal(1, "testbench: no +settle_s=");
            if (!$value$plusargs("periods=%d", periods) || periods < 1) $fatal(1, "testbench: no +periods=");
            window_start_s = settle_s;
            window_end_s = settle_s + periods / tone_hz;
            stop_s = window_end_s + 2.0 * MASTER_NS * 1e-9;
        end

        #(RELEASE_NS) rst_n = 1'b1;
        #(stop_s * 1e9 - RELEASE_NS);

        if (recording) $fclose(output_file);
        else if (reading) begin
            if (dc_count == 0) $fatal(1, "testbench: no reading in the window");
            $display("out_ia_v = %.9e", dc_sum / dc_count);
        end else begin
            if (in_sin == 0.0 && in_cos == 0.0) $fatal(1, "testbench: no tone in the window");
            $display("gain_db = %.6f", 20.0 * $log10($sqrt(out_sin ** 2 + out_cos ** 2) / $sqrt(in_sin ** 2 + in_cos ** 2)));
            $display("phase_deg = %.4f", 180.0 / PI * ($atan2(out_cos, out_sin) - $atan2(in_cos, in_sin)));
        end
        $finish;
    end

endmodule
