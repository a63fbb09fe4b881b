// Non-overlapping two-phase clocks for the Rovelle biquad, from the 1.2 MHz master clock.
`timescale 1ns / 1ps

module rovelle_clkgen (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,     // 1: powered down, every phase low
    input  logic band,   // 0: divide by 80, 1: divide by 12
    output logic ph1,
    output logic ph2,
    output logic ph1e,
    output logic ph2e
);

    // PERIOD DECODE
    logic [6:0] count;
    logic       band_q;
    logic       armed;   // low for the first cycle after reset, while BAND is loaded
    logic [6:0] last;
    logic [6:0] half;

    assign last = band_q ? 7'd11 : 7'd79;
    assign half = band_q ? 7'd6 : 7'd40;

    // POWER-DOWN
    // PD drops the phases at once. Its release is taken through two flip-flops, because PD is not in step with
    // clk and the first count must start a whole master cycle after an edge.
    logic [1:0] awake;
    logic       run_n;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) awake <= 2'b00;
        else    awake <= {awake[0], 1'b1};
    end

    assign run_n = rst_n && awake[1];

    // COUNTER AND BAND
    // BAND is taken only at the end of a period, so a change never cuts a phase short.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            count  <= 7'd0;
            band_q <= 1'b0;
            armed  <= 1'b0;
        end else if (!armed) begin
            count  <= 7'd0;
            band_q <= band;
            armed  <= 1'b1;
        end else if (count == last) begin
            count  <= 7'd0;
            band_q <= band;
        end else begin
            count <= count + 7'd1;
        end
    end

    // PHASES
    // One master cycle of non-overlap follows each phase, and the early phases fall one cycle sooner.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            ph1  <= 1'b0;
            ph2  <= 1'b0;
            ph1e <= 1'b0;
            ph2e <= 1'b0;
        end else begin
            ph1  <= armed && count < half - 7'd1;
            ph1e <= armed && count < half - 7'd2;
            ph2  <= armed && count >= half && count < last;
            ph2e <= armed && count >= half && count < last - 7'd1;
        end
    end

endmodule
