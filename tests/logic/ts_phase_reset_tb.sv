// ----------------------------------------------------------------------------
// ts_phase_reset_tb.sv : unknown outputs after reset
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module ts_phase_reset_tb;

    localparam int HALF_SLOT  = 31250;
    localparam int QUARTER    = HALF_SLOT / 2;
    localparam int CONVERSION = 32;

    logic CLK;
    logic reset_n;
    logic test;
    logic [4:0] by_reset;
    logic [4:0] by_test;
    logic [9:0] outputs;

    // one instance cleared by RST_N, one by TEST
    ts_phase reset_dut (.CLK, .RST_N(reset_n), .TEST(1'b0),
                        .PH1E(by_reset[0]), .PH1(by_reset[1]), .PH2(by_reset[2]),
                        .HOLD(by_reset[3]), .PHR(by_reset[4]));
    ts_phase test_dut  (.CLK, .RST_N(1'b1), .TEST(test),
                        .PH1E(by_test[0]), .PH1(by_test[1]), .PH2(by_test[2]),
                        .HOLD(by_test[3]), .PHR(by_test[4]));

    assign outputs = {by_test, by_reset};

    int  unknown_outputs;
    int  samples;
    bit  reset_seen;

    function automatic int count_unknown(logic [9:0] value);
        int count = 0;
        foreach (value[bit_index])
            if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) count++;
        return count;
    endfunction

    task automatic sample();
        int count;
        samples++;
        count = count_unknown(outputs);
        unknown_outputs += count;
        if (count != 0 && unknown_outputs <= 20 * count)
            $display("UNKNOWN %0t ps: outputs %b", $time, outputs);
    endtask

    // Any output that turns unknown after reset counts, even between samples.
    // The check waits 1 ps because the clear itself passes through unknown
    // values within its own time step.
    always @(outputs)
        if (reset_seen)
            fork
                begin
                    #1;
                    if (count_unknown(outputs) != 0) begin
                        unknown_outputs++;
                        $display("UNKNOWN %0t ps: outputs turned %b", $time, outputs);
                    end
                end
            join_none

    task automatic step();
        CLK = !CLK;
        #QUARTER sample();
        #QUARTER;
    endtask

    initial begin
        // power-up with every input unknown
        CLK     = 1'bx;
        reset_n = 1'bx;
        test    = 1'bx;
        #40000;

        // clear while CLK is still unknown
        reset_n    = 1'b0;
        test       = 1'b1;
        reset_seen = 1'b1;
        #1 sample();
        #40000 sample();

        CLK = 1'b0;
        repeat (6) step();
        CLK = !CLK;
        #7000;
        reset_n = 1'b1;
        test    = 1'b0;
        #(HALF_SLOT - 7000);
        repeat (3 * CONVERSION + 4) step();

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
