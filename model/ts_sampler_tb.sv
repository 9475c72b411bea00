// ----------------------------------------------------------------------------
// ts_sampler_tb.sv : held samples of a coherent sine from the model
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

module ts_sampler_tb;

    import ts_model_parameters::*;

    localparam real STEP_NS   = 0.625;    // 100 steps a slot
    localparam real HALF_CLK  = 31.25;
    localparam real PEAK      = 0.3565;   // -1 dBFS on each pin
    localparam real PERIOD_NS = 1000.0;
    localparam int  WARM_UP   = 3;      // as the transistor sfdr testbench

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------

    int     samples;
    int     carrier_bin;
    int     noise;
    int     seed;
    string  out_path;
    real    frequency;

    initial begin
        if (!$value$plusargs("samples=%d", samples)) samples = 64;
        if (!$value$plusargs("bin=%d", carrier_bin)) carrier_bin = 31;
        if (!$value$plusargs("noise=%d", noise))     noise = 0;
        if (!$value$plusargs("seed=%d", seed))       seed = 1;
        if (!$value$plusargs("out=%s", out_path))    out_path = "model.txt";
        frequency = carrier_bin / (samples * PERIOD_NS * 1e-9);
    end

    // ------------------------------------------------------------------------
    // Clock, reset and the phase generator
    // ------------------------------------------------------------------------

    logic CLK   = 1'b0;
    logic RST_N = 1'b0;
    logic tick  = 1'b0;
    logic PH1E, PH1, PH2, HOLD, PHR;

    always #(HALF_CLK) CLK = ~CLK;
    initial #150 RST_N = 1'b1;

    // The integration steps fall between clock edges, so a phase edge is
    // always seen by the next step and never races it.
    initial begin
        #(STEP_NS / 2);
        forever #(STEP_NS / 2) tick = ~tick;
    end

    ts_phase phase (.CLK, .RST_N, .TEST(1'b0), .PH1E, .PH1, .PH2, .HOLD, .PHR);

    // ------------------------------------------------------------------------
    // Source and sampler
    // ------------------------------------------------------------------------

    real vsrcp, vsrcn, voutp, voutn, vgsp, vgsn, top_common;
    real angle;

    always @(negedge tick) begin
        angle = 6.283185307179586 * frequency * ($realtime * 1e-9);
        vsrcp = VCM + PEAK * $sin(angle);
        vsrcn = VCM - PEAK * $sin(angle);
    end

    ts_sampler #(.STEP_NS(STEP_NS)) dut (
        .tick, .noise_on(noise != 0), .noise_seed(seed), .PH1E, .PH1, .PH2, .PHR,
        .vsrcp, .vsrcn, .voutp, .voutn, .vgsp, .vgsn, .top_common);

    // ------------------------------------------------------------------------
    // Record at the end of each hold
    // ------------------------------------------------------------------------

    int held = 0;
    int file;

    initial file = $fopen(out_path, "w");

    always @(negedge HOLD) begin
        if (held >= WARM_UP)
            $fwrite(file, "%.12e %.12e %.12e %.12e\n", voutp - voutn, vgsp, vgsn, top_common);
        held++;
        if (held == WARM_UP + samples) begin
            $fclose(file);
            $finish;
        end
    end

endmodule
