// ----------------------------------------------------------------------------
// ts_phase_tb.sv : phase edges and asynchronous clear
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module ts_phase_tb;

    localparam int     HALF_SLOT  = 31250;
    localparam int     QUARTER    = HALF_SLOT / 2;
    localparam int     CONVERSION = 32;
    localparam int     PHASES     = 5;
    localparam int     START      = 0;
    localparam int     MIDDLE     = 1;

    logic CLK;
    logic RST_N;
    logic TEST;
    logic PH1E, PH1, PH2, HOLD, PHR;
    logic [PHASES-1:0] phases;

    ts_phase dut (.CLK, .RST_N, .TEST, .PH1E, .PH1, .PH2, .HOLD, .PHR);

    assign phases = {PHR, HOLD, PH2, PH1, PH1E};

    // ------------------------------------------------------------------------
    // Phase table
    // ------------------------------------------------------------------------

    // Edges are counted in half slots from the start of slot 0, so slot k
    // starts at half 2k and its middle is half 2k + 1.
    function automatic int at(int slot, int half);
        return 2 * slot + half;
    endfunction

    function automatic int edge_half(int phase, bit rising);
        case (phase)
            0: return rising ? at(1, START) : at(3, START);    // PH1E
            1: return rising ? at(1, START) : at(3, MIDDLE);   // PH1
            2: return rising ? at(5, START) : at(0, MIDDLE);   // PH2
            3: return rising ? at(5, START) : at(0, START);    // HOLD
            4: return rising ? at(0, MIDDLE) : at(5, START);   // PHR
        endcase
        return 0;
    endfunction

    function automatic string phase_name(int phase);
        case (phase)
            0: return "PH1E";
            1: return "PH1";
            2: return "PH2";
            3: return "HOLD";
            4: return "PHR";
        endcase
        return "?";
    endfunction

    // A phase that wraps past slot 0 is low in the first conversion after
    // release, because no earlier conversion raised it.
    function automatic bit expected(int phase, longint half_count);
        int position;
        int rise;
        int fall;
        if (half_count < 0) return 1'b0;
        position = half_count % CONVERSION;
        rise     = edge_half(phase, 1'b1);
        fall     = edge_half(phase, 1'b0);
        if (rise < fall) return position >= rise && position < fall;
        return position >= rise || (position < fall && half_count >= CONVERSION);
    endfunction

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    bit                running;
    longint            slot_zero_time;
    longint            clear_time;
    int                rises_since_release = -1;
    int                failures;
    int                edges;
    int                samples;
    logic [PHASES-1:0] previous;

    task automatic fail(string message);
        failures++;
        if (failures <= 20) $display("FAIL %0t ps: %s", $time, message);
    endtask

    function automatic longint half_count();
        return ($time - slot_zero_time) / HALF_SLOT;
    endfunction

    // ------------------------------------------------------------------------
    // Edge monitor
    // ------------------------------------------------------------------------

    // Every change of a phase must fall on a CLK edge listed in the table,
    // or on the time step that asserted the clear. Power-up at time 0 counts
    // as a clear.
    always @(phases) begin
        for (int phase = 0; phase < PHASES; phase++)
            if (phases[phase] !== previous[phase]) check_edge(phase, phases[phase]);
        previous = phases;
    end

    task automatic check_edge(int phase, logic value);
        longint offset;
        longint count;
        if (!running) begin
            if (value !== 1'b0 || $time != clear_time)
                fail($sformatf("%s went to %b while cleared", phase_name(phase), value));
            return;
        end
        offset = $time - slot_zero_time;
        count  = offset / HALF_SLOT;
        if (offset % HALF_SLOT != 0)
            fail($sformatf("%s went to %b off a CLK edge", phase_name(phase), value));
        else if (value !== expected(phase, count) || expected(phase, count - 1) == expected(phase, count))
            fail($sformatf("%s went to %b at slot %0d %s, not in the table", phase_name(phase), value,
                           (count % CONVERSION) / 2, count % 2 ? "middle" : "start"));
        else
            edges++;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Slot 0 starts at the second rising edge after the clear is released.
    task automatic toggle();
        if (!CLK && rises_since_release >= 0) begin
            rises_since_release++;
            if (rises_since_release == 2) begin
                running             = 1'b1;
                slot_zero_time      = $time;
                rises_since_release = -1;
            end
        end
        CLK = !CLK;
    endtask

    task automatic sample();
        samples++;
        for (int phase = 0; phase < PHASES; phase++) begin
            logic wanted;
            wanted = running ? expected(phase, half_count()) : 1'b0;
            if (phases[phase] !== wanted)
                fail($sformatf("%s is %b, expected %b", phase_name(phase), phases[phase], wanted));
        end
    endtask

    task automatic drive(logic reset_n_value, logic test_value);
        bit was_clear;
        bit now_clear;
        was_clear = RST_N !== 1'b1 || TEST !== 1'b0;
        now_clear = reset_n_value !== 1'b1 || test_value !== 1'b0;
        if (now_clear) begin
            running             = 1'b0;
            rises_since_release = -1;
            if (!was_clear) clear_time = $time;
        end else if (was_clear) begin
            rises_since_release = 0;
        end
        RST_N = reset_n_value;
        TEST  = test_value;
    endtask

    task automatic step();
        toggle();
        #QUARTER sample();
        #QUARTER;
    endtask

    task automatic steps(int count);
        repeat (count) step();
    endtask

    // one half slot, with the pins changed a given time after its CLK edge
    task automatic step_and_drive(logic reset_n_value, logic test_value, int delay);
        toggle();
        if (delay < QUARTER) begin
            #delay drive(reset_n_value, test_value);
            #(QUARTER - delay) sample();
            #QUARTER;
        end else begin
            #QUARTER sample();
            #(delay - QUARTER) drive(reset_n_value, test_value);
            #(HALF_SLOT - delay);
        end
    endtask

    // run to the CLK edge that starts the given half slot of a later conversion
    task automatic run_to(int slot, int half);
        forever begin
            toggle();
            if (running && half_count() >= CONVERSION && half_count() % CONVERSION == at(slot, half))
                return;
            #QUARTER sample();
            #QUARTER;
        end
    endtask

    // Stop CLK inside the given half slot, assert the clear, and require
    // every phase low 1 ps later. The edge monitor already rejects a fall on
    // any later time step, so together they hold the clear to one time step.
    task automatic clear_stopped(int slot, int half, logic reset_n_value, logic test_value);
        run_to(slot, half);
        #QUARTER sample();
        #5000;
        if (phases === '0) fail($sformatf("no phase high before the clear at slot %0d", slot));
        drive(reset_n_value, test_value);
        #1;
        if (phases !== '0) fail($sformatf("phases %b still set 1 ps after the clear", phases));
        #200000 sample();
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        CLK = 1'b0;
        drive(1'b0, 1'b0);

        // start-up with CLK running in reset
        #100000 steps(7);
        step_and_drive(1'b1, 1'b0, QUARTER + 3000);
        steps(4 * CONVERSION + 5);

        // RST_N with CLK stopped high, release with CLK stopped
        clear_stopped(3, START, 1'b0, 1'b0);
        drive(1'b1, 1'b0);
        #50000 steps(2 * CONVERSION + 3);

        // TEST with CLK stopped low, CLK running in test mode
        clear_stopped(12, MIDDLE, 1'b1, 1'b1);
        if (!CLK) step();
        steps(10);
        step_and_drive(1'b1, 1'b0, HALF_SLOT - 1);
        steps(3 * CONVERSION + 1);

        // TEST with CLK stopped in slot 0, then RST_N over it
        clear_stopped(0, START, 1'b1, 1'b1);
        drive(1'b0, 1'b1);
        steps(4);
        drive(1'b0, 1'b0);
        steps(4);
        if (CLK) step();
        step_and_drive(1'b1, 1'b0, 1);
        steps(2 * CONVERSION + 7);

        // RST_N with CLK stopped in slot 3, PH1 and PHR high
        clear_stopped(3, START, 1'b0, 1'b0);
        steps(6);
        step_and_drive(1'b1, 1'b0, 9000);
        steps(2 * CONVERSION);

        // TEST with CLK running
        run_to(5, MIDDLE);
        #QUARTER sample();
        #7000 drive(1'b1, 1'b1);
        #(QUARTER - 7000);
        steps(3);
        step_and_drive(1'b1, 1'b0, 20000);
        steps(2 * CONVERSION + 2);

        if (edges == 0) fail("no phase edge was checked");
        $display("edges = %0d", edges);
        $display("samples = %0d", samples);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
