// ----------------------------------------------------------------------------
// ts_sampler.sv : real-number model of the sample-and-hold
// ----------------------------------------------------------------------------

`timescale 1ns/1fs

// The parameters come from ts_model_parameters, which the model testbench
// fits from this corner's block simulations before each run. Levels are
// offsets from VDD/2; each half is expanded in its own pin's offset.

// ============================================================================
// Polynomials and seeded noise
// ============================================================================

// Unit normal draws, Box-Muller on an xorshift stream that each block owns.
// The state lives in an object, because $dist_normal and a function that
// updates its state through an inout argument both gave the same draw at
// every call inside a clocked block in the installed Verilator 5.046.
package ts_sampler_common;

    // Coefficients from the constant term up, padded with zeros to TERMS.
    // A fixed size keeps the call free of an allocation at every step.
    localparam int TERMS = 6;

    function automatic real polynomial(input real coefficients[TERMS], input real at);
        real sum;
        sum = 0.0;
        for (int i = TERMS - 1; i >= 0; i--)
            sum = sum * at + coefficients[i];
        return sum;
    endfunction

    class normal_source;
        int unsigned state;

        function new(int unsigned seed);
            state = seed * 32'd2654435761 + 32'd1;
        endfunction

        function real uniform();
            state = state ^ (state << 13);
            state = state ^ (state >> 17);
            state = state ^ (state << 5);
            return ($itor(state) + 1.0) / 4294967297.0;
        endfunction

        function real draw();
            real radius;
            radius = $sqrt(-2.0 * $ln(uniform()));
            return radius * $cos(6.283185307179586 * uniform());
        endfunction
    endclass

endpackage

// ============================================================================
// Input switch, gate charge balance and sampling capacitor, one half
// ============================================================================

module ts_sampler_half #(
    parameter int  SIDE    = 0,
    parameter real STEP_NS = 0.625
) (
    input  logic tick,
    input  logic noise_on,
    input  int unsigned noise_seed,
    input  logic track,      // PH1: input switch on
    input  logic reset,      // PH1E: top plate at VCM, the sample is taken at its fall
    input  logic kick,       // PH2: Ccomp precharged to the pin
    input  logic flip,       // PH2: bottom plate on the output
    input  real  source,     // source voltage, behind 1 kohm
    input  real  output_level,
    output real  sampled,    // bottom plate less top plate, as the hold sees it
    output real  vgs_sampled
);

    import ts_model_parameters::*;
    import ts_sampler_common::polynomial;

    localparam real STEP = STEP_NS * 1e-9;

    real level;              // pin offset from VDD/2
    real level_last;
    real level_on;
    real bottom_before;
    real precharge;
    real comp;
    real kicked;
    real lift;
    real ceiling;
    real follow;
    real bottom;
    real tau;
    real conductance;
    real capacitance;
    real vgs;
    real drive;
    real lag;
    real jump;
    logic track_last;
    logic reset_last;
    logic kick_last;
    ts_sampler_common::normal_source noise;

    initial begin
        noise         = new(noise_seed);
        level_last    = 0.0;
        level_on      = 0.0;
        bottom_before = 0.0;
        precharge     = VCM;
        comp          = 0.0;
        kicked        = 0.0;
        bottom        = 0.0;
        sampled       = 0.0;
        vgs           = 0.0;
        vgs_sampled   = 0.0;
        track_last    = 1'b0;
        reset_last    = 1'b0;
        kick_last     = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Boosted gate: charge of Cboot, Ccomp and the fixed parasitic
    // ------------------------------------------------------------------------

    // The gate's overlap to the bottom plate also keeps a memory of the
    // bottom plate's level before turn-on (the previous held output).
    function automatic real gate_drive(input real at_turn_on, input real pre, input real pin,
                                       input real bottom_start);
        real boot_share;
        boot_share = 1.0 - SHARE_COMP[SIDE] - SHARE_PAR[SIDE];
        return boot_share * polynomial(BOOT[SIDE], at_turn_on) + SHARE_COMP[SIDE] * pre - SHARE_PAR[SIDE] * pin
               + MEMORY[SIDE] * (bottom_start - at_turn_on);
    endfunction

    // Vgs with a static input: Ccomp precharged to the level less its
    // switch's charge, and the bottom plate already at the level
    function automatic real static_gate_drive(input real at);
        real pre;
        pre = VCM + at + polynomial(PRECHARGE[SIDE], at);
        return gate_drive(at, pre, VCM + at, at);
    endfunction

    // ------------------------------------------------------------------------
    // Tracking: (1 kohm + switch) into the pin and bottom-plate capacitance
    // ------------------------------------------------------------------------

    function automatic real switch_conductance(input real at, input real gate);
        real sum;
        real power;
        sum   = 0.0;
        power = 1.0;
        for (int i = 0; i <= G_LEVEL_ORDER; i++) begin
            real inner;
            inner = 0.0;
            for (int j = G_DRIVE_ORDER; j >= 0; j--)
                inner = inner * gate + CONDUCTANCE[SIDE][i * (G_DRIVE_ORDER + 1) + j];
            sum   = sum + power * inner;
            power = power * at;
        end
        return sum;
    endfunction

    // ------------------------------------------------------------------------
    // One step
    // ------------------------------------------------------------------------

    always @(posedge tick) begin
        level = source - VCM;

        // The precharge switch's gate is kicked above the pin at the start
        // of KICK and discharged towards it by the clamp diodes, whose
        // subthreshold current falls by e for every DECAY_SLOPE of drop.
        // Nothing lifts it with a rising pin, so Ccomp follows a rising pin
        // only up to the kicked gate less a threshold.
        if (kick && !kick_last)
            kicked = level + polynomial(KICK_RISE[SIDE], level);
        if (kick) begin
            lift    = DECAY_REFERENCE[SIDE] - DECAY_SLOPE[SIDE]
                      * $ln($exp((DECAY_REFERENCE[SIDE] - (kicked - level)) / DECAY_SLOPE[SIDE])
                            + STEP / DECAY_TIME[SIDE]);
            kicked  = level + lift;
            ceiling = kicked - VTH_PRECHARGE[SIDE];
            follow  = (level < ceiling) ? level : ceiling;
            comp    = follow + (comp - follow) * $exp(-STEP / TAU_PRECHARGE[SIDE]);
        end

        // the switch's charge at the end of KICK
        if (kick_last && !kick)
            precharge = VCM + comp + polynomial(PRECHARGE[SIDE], comp);

        if (track && !track_last) begin
            level_on      = level;
            bottom_before = bottom;
        end

        if (track) begin
            vgs         = gate_drive(level_on, precharge, VCM + level, bottom_before);
            drive       = vgs - VGS_REFERENCE;
            conductance = switch_conductance(level, drive);
            capacitance = polynomial(CAPACITANCE[SIDE], level);
            tau         = (SOURCE_OHM + 1.0 / conductance) * capacitance;

            // exact for a pin that moves linearly within the step
            lag    = tau * (level - level_last) / STEP;
            bottom = level - lag + (bottom - level_last + lag) * $exp(-STEP / tau);
        end else if (flip) begin
            bottom = output_level - VCM;
        end

        // The top plate opens: the charge it keeps is the bottom plate's
        // level less the reset switches' charge, seen through Cs. That
        // charge moves with the level and with Vgs away from its static
        // value.
        if (reset_last && !reset) begin
            jump        = polynomial(INJECTION[SIDE], level) + JUMP_VGS[SIDE] * (vgs - static_gate_drive(level));
            vgs_sampled = vgs;
            sampled     = bottom - jump * C_TOP / C_S;
            if (noise_on)
                sampled = sampled + NOISE_SAMPLED * noise.draw();
        end

        level_last = level;
        track_last = track;
        reset_last = reset;
        kick_last  = kick;
    end

endmodule

// ============================================================================
// Flip-around hold: amplifier in capacitive feedback
// ============================================================================

module ts_sampler_hold #(
    parameter real STEP_NS = 0.625
) (
    input  logic tick,
    input  logic noise_on,
    input  int unsigned noise_seed,
    input  logic hold,       // PH2
    input  logic short_out,  // PHR: outputs shorted
    input  real  sampled_p,
    input  real  sampled_n,
    output real  voutp,
    output real  voutn
);

    import ts_model_parameters::*;
    import ts_sampler_common::polynomial;

    localparam real STEP      = STEP_NS * 1e-9;
    localparam real TWO_PI    = 6.283185307179586;
    // PHR joins the outputs through a few hundred ohms
    localparam real SHORT_TAU = 2e-9;

    real target;
    real differential;
    real error;
    real rate;
    real common;
    logic hold_last;
    ts_sampler_common::normal_source noise;

    initial begin
        noise        = new(noise_seed);
        target       = 0.0;
        differential = 0.0;
        hold_last    = 1'b0;
    end

    always @(posedge tick) begin
        if (hold && !hold_last) begin
            target = sampled_p - sampled_n;
            if (noise_on)
                target = target + NOISE_AMPLIFIER * noise.draw();
        end

        if (short_out) begin
            differential = differential * $exp(-STEP / SHORT_TAU);
        end else if (hold) begin
            // The loop settles where beta (target - out) is the differential
            // input that the amplifier needs for that output (NEED).
            error = BETA * (target - differential) - polynomial(NEED, differential);
            rate  = TWO_PI * UNITY_HZ * error;
            if (rate > SLEW)  rate = SLEW;
            if (rate < -SLEW) rate = -SLEW;
            differential = differential + rate * STEP;
            if (differential > SWING)  differential = SWING;
            if (differential < -SWING) differential = -SWING;
        end

        // The output common mode moves with the swing, and the halves'
        // asymmetry turns that movement into a differential error.
        common = polynomial(COMMON, differential);
        voutp  = common + (differential + CM_TO_DM * (common - polynomial(COMMON, 0.0))) / 2;
        voutn  = common - (differential + CM_TO_DM * (common - polynomial(COMMON, 0.0))) / 2;

        hold_last = hold;
    end

endmodule

// ============================================================================
// Sampler
// ============================================================================

module ts_sampler #(
    parameter real STEP_NS = 0.625
) (
    input  logic tick,
    input  logic noise_on,
    input  int unsigned noise_seed,
    input  logic PH1E,
    input  logic PH1,
    input  logic PH2,
    input  logic PHR,
    input  real  vsrcp,
    input  real  vsrcn,
    output real  voutp,
    output real  voutn,
    output real  vgsp,
    output real  vgsn
);

    real sampled_p;
    real sampled_n;

    ts_sampler_half #(.SIDE(0), .STEP_NS(STEP_NS)) half_p (
        .tick, .noise_on, .noise_seed(noise_seed), .track(PH1), .reset(PH1E), .kick(PH2), .flip(PH2),
        .source(vsrcp), .output_level(voutp), .sampled(sampled_p), .vgs_sampled(vgsp));

    ts_sampler_half #(.SIDE(1), .STEP_NS(STEP_NS)) half_n (
        .tick, .noise_on, .noise_seed(noise_seed + 1), .track(PH1), .reset(PH1E), .kick(PH2), .flip(PH2),
        .source(vsrcn), .output_level(voutn), .sampled(sampled_n), .vgs_sampled(vgsn));

    ts_sampler_hold #(.STEP_NS(STEP_NS)) hold (
        .tick, .noise_on, .noise_seed(noise_seed + 2), .hold(PH2), .short_out(PHR),
        .sampled_p, .sampled_n, .voutp, .voutn);

endmodule
