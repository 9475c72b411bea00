// ----------------------------------------------------------------------------
// ts_phase.sv : sample-and-hold phase generator
// ----------------------------------------------------------------------------

module ts_phase (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST,
    output logic PH1E,
    output logic PH1,
    output logic PH2,
    output logic HOLD,
    output logic PHR
);

    // ------------------------------------------------------------------------
    // Clear and release
    // ------------------------------------------------------------------------

    logic       clear_n;
    logic [1:0] release_sync;
    logic       release_middle;
    logic       reset_rise_n;
    logic       reset_fall_n;

    assign clear_n = RST_N & ~TEST;

    // two-flop synchroniser
    always_ff @(posedge CLK or negedge clear_n)
        if (!clear_n) release_sync <= 2'b00;
        else          release_sync <= {release_sync[0], 1'b1};

    always_ff @(negedge CLK or negedge clear_n)
        if (!clear_n) release_middle <= 1'b0;
        else          release_middle <= release_sync[1];

    // The clear is asserted at once, with or without CLK. Its release reaches
    // each register group half a slot before that group's next active edge
    // (falling-edge registers after a rising edge, rising-edge registers
    // after a falling edge), so recovery and removal both keep 31 ns of
    // margin. Slot 0 starts at the second rising edge after the release.
    assign reset_fall_n = clear_n & release_sync[1];
    assign reset_rise_n = clear_n & release_middle;

    // ------------------------------------------------------------------------
    // Slot counter
    // ------------------------------------------------------------------------

    logic [3:0] slot;

    always_ff @(posedge CLK or negedge reset_rise_n)
        if (!reset_rise_n) slot <= 4'd0;
        else               slot <= slot + 4'd1;

    // ------------------------------------------------------------------------
    // Phase registers
    // ------------------------------------------------------------------------

    // Each register samples the slot it is in, so a rising-edge register
    // takes the value for the next slot and a falling-edge register the
    // value for the second half of this one.
    logic ph1e_q;
    logic hold_q;
    logic ph1_late_q;
    logic ph2_late_q;
    logic phr_q;

    // slot starts
    always_ff @(posedge CLK or negedge reset_rise_n)
        if (!reset_rise_n) begin
            ph1e_q <= 1'b0;
            hold_q <= 1'b0;
        end else begin
            ph1e_q <= (slot <= 4'd1);
            hold_q <= (slot >= 4'd4 && slot != 4'd15);
        end

    // slot middles
    always_ff @(negedge CLK or negedge reset_fall_n)
        if (!reset_fall_n) begin
            ph1_late_q <= 1'b0;
            ph2_late_q <= 1'b0;
            phr_q      <= 1'b0;
        end else begin
            ph1_late_q <= (slot >= 4'd1 && slot <= 4'd2);
            ph2_late_q <= (slot >= 4'd5);
            phr_q      <= (slot <= 4'd4);
        end

    // ------------------------------------------------------------------------
    // Phase outputs
    // ------------------------------------------------------------------------

    // PH1, PH2 and PHR each combine a rising-edge and a falling-edge register
    // whose edges lie half a slot apart. At every edge of the output only one
    // input moves while the other is steady at its controlling or passing
    // level, so the gate cannot glitch.
    logic ph1_unbuffered;
    logic ph2_unbuffered;
    logic phr_unbuffered;

    assign ph1_unbuffered = ph1e_q | ph1_late_q;
    assign ph2_unbuffered = hold_q | ph2_late_q;
    assign phr_unbuffered = phr_q & ~hold_q;

    // output drivers
    ts_phase_driver drive_ph1e (.A(ph1e_q),         .X(PH1E));
    ts_phase_driver drive_ph1  (.A(ph1_unbuffered), .X(PH1));
    ts_phase_driver drive_ph2  (.A(ph2_unbuffered), .X(PH2));
    ts_phase_driver drive_hold (.A(hold_q),         .X(HOLD));
    ts_phase_driver drive_phr  (.A(phr_unbuffered), .X(PHR));

endmodule

// Each phase drives about 100 fF of switch gates. Synthesis places a kit
// buffer, kept so that optimisation cannot remove it, and simulation of the
// RTL sees a plain wire.
module ts_phase_driver (
    input  logic A,
    output logic X
);

`ifdef SYNTHESIS
    (* keep *) sky130_fd_sc_hd__buf_4 buffer (.A(A), .X(X));
`else
    assign X = A;
`endif

endmodule
