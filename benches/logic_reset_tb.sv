`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real HALF_CYCLE_NS = 0.5e9 / 1.2e6;
    localparam int  PRINT_LIMIT   = 20;

    // INPUTS
    // rst_n and every input are driven from time 0. With +band_x, band is left unknown until ten master cycles
    // after the first release.
    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd;
    logic       band;
    logic       range52;
    logic [4:0] trim;
    real        vin;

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

    // UNKNOWN COUNT
    // Outputs are read on every falling edge of clk from each release of rst_n on, and every unknown or floating
    // phase and every NaN output of the model counts once a cycle.
    int   unknowns = 0;
    int   cycle    = 0;
    logic counting = 1'b0;
    logic [7:0] phases;

    always @(posedge clk) cycle++;

    always @(negedge clk) begin
        if (counting) begin
            phases = {ph1, ph2, ph1e, ph2e, model_ph1, model_ph2, model_ph1e, model_ph2e};
            for (int i = 0; i < 8; i++)
                if (phases[i] !== 1'b0 && phases[i] !== 1'b1) unknowns++;
            if (out_ia != out_ia) unknowns++;
            if (out != out) unknowns++;
            if ((^phases === 1'bx || out_ia != out_ia || out != out) && unknowns <= PRINT_LIMIT)
                $display("unknown at cycle %0d: ph1 ph2 ph1e ph2e %b, model %b, out_ia %g, out %g", cycle,
                         phases[7:4], phases[3:0], out_ia, out);
        end
    end

    // SEQUENCE
    initial begin
        rst_n   = 1'b0;
        pd      = 1'b0;
        band    = $test$plusargs("band_x") ? 1'bx : 1'b0;
        range52 = 1'b0;
        trim    = 5'd16;
        vin     = 0.0;

        // first release, then a band change
        repeat (5) @(negedge clk);
        #(HALF_CYCLE_NS / 2.0);
        rst_n    = 1'b1;
        counting = 1'b1;
        repeat (10) @(negedge clk);
        band = 1'b0;
        repeat (250) @(negedge clk);
        band = 1'b1;
        repeat (100) @(negedge clk);

        // reset in the middle of ph1, released in band 1
        while (!ph1) @(negedge clk);
        repeat (2) @(negedge clk);
        #(HALF_CYCLE_NS / 2.0);
        counting = 1'b0;
        rst_n    = 1'b0;
        repeat (3) @(negedge clk);
        #(HALF_CYCLE_NS / 2.0);
        rst_n    = 1'b1;
        counting = 1'b1;
        repeat (100) @(negedge clk);

        // power-down in the middle of ph2, released in band 0
        while (!ph2) @(negedge clk);
        repeat (2) @(negedge clk);
        #(HALF_CYCLE_NS / 2.0);
        counting = 1'b0;
        pd       = 1'b1;
        band     = 1'b0;
        repeat (3) @(negedge clk);
        #(HALF_CYCLE_NS / 2.0);
        pd       = 1'b0;
        counting = 1'b1;
        repeat (200) @(negedge clk);

        $display("reset unknowns = %0d", unknowns);
        $finish;
    end

endmodule
