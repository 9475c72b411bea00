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
    output real  bottom,     // bottom-plate offset from VDD/2
    output logic reset_seen, // reset as this step used it
    output real  jump,       // top plate's step as the reset opens
    output real  sampled,    // bottom plate less the reset charge, as the hold sees it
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
    real tau;
    real conductance;
    real capacitance;
    real vgs;
    real drive;
    real lag;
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
        jump          = 0.0;
        reset_seen    = 1'b0;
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
        // value. On a moving pin the switches turn off during the edge, so
        // the sample is moved to the fitted instant (APERTURE) from this
        // step, which comes half a step after the edge. The top plate's own
        // level is added by ts_sampler_top.
        if (reset_last && !reset) begin
            jump        = polynomial(INJECTION[SIDE], level) + JUMP_VGS[SIDE] * (vgs - static_gate_drive(level));
            vgs_sampled = vgs;
            sampled     = bottom - jump * (C_TOP[SIDE] + C_IN) / C_S
                          + (level - level_last) / STEP * (polynomial(APERTURE[SIDE], level) - STEP / 2);
            if (noise_on)
                sampled = sampled + NOISE_SAMPLED * noise.draw();
        end

        level_last = level;
        track_last = track;
        reset_last = reset;
        kick_last  = kick;
        reset_seen = reset;
    end

endmodule

// ============================================================================
// Top plates and the VCM node
// ============================================================================

// While PH1E is high each top plate goes to the VCM node through its reset
// switch and to the other plate through the short, and the VCM node returns
// to the divider's level through its own resistance. While it is low each
// plate keeps its charge and follows its bottom plate through Cs.
module ts_sampler_top #(
    parameter real STEP_NS = 0.625
) (
    input  logic tick,
    input  logic reset_p,        // reset as each half's last step used it
    input  logic reset_n,
    input  real  bottom_p,
    input  real  bottom_n,
    input  real  jump_p,
    input  real  jump_n,
    output real  top_p,          // offsets from VDD/2
    output real  top_n,
    output real  vcm_node,
    output real  sampled_top_p,  // each top plate as its reset opens
    output real  sampled_top_n
);

    import ts_model_parameters::*;
    import ts_sampler_common::polynomial;

    localparam real STEP     = STEP_NS * 1e-9;
    // the reset network's time constants reach one step at ss_cold
    localparam int  SUBSTEPS = 8;
    localparam real SUBSTEP  = STEP / SUBSTEPS;

    real cap_p;
    real cap_n;
    real bottom_p_last;
    real bottom_n_last;
    real reset_g_p;
    real reset_g_n;
    real short_g;
    real matrix [3][3];
    real right [3];
    real solution [3];
    logic closed;

    initial begin
        cap_p         = C_TOP[0] + C_IN;
        cap_n         = C_TOP[1] + C_IN;
        top_p         = VCM_OFFSET;
        top_n         = VCM_OFFSET;
        vcm_node      = VCM_OFFSET;
        sampled_top_p = VCM_OFFSET;
        sampled_top_n = VCM_OFFSET;
        bottom_p_last = 0.0;
        bottom_n_last = 0.0;
        closed        = 1'b0;
    end

    // The fits give the conductance's logarithm, over the swept levels only.
    function automatic real conductance(input real coefficients[ts_sampler_common::TERMS], input real at);
        real level;
        level = (at > TOP_RANGE[1]) ? TOP_RANGE[1] : ((at < TOP_RANGE[0]) ? TOP_RANGE[0] : at);
        return $exp(polynomial(coefficients, level));
    endfunction

    function automatic real determinant(input real m[3][3]);
        return m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
             - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
             + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]);
    endfunction

    // ------------------------------------------------------------------------
    // One step, half a step after the halves' own
    // ------------------------------------------------------------------------

    // Backward Euler on the three nodes, with each switch's conductance taken
    // at the middle of its terminals at the start of the substep.
    always @(negedge tick) begin
        // the reset switches' own charge as they close
        if (!closed && reset_p && reset_n)
            vcm_node = vcm_node + RISE_CHARGE / VCM_C;

        if (closed) begin
            for (int k = 0; k < SUBSTEPS; k++) begin
                reset_g_p = conductance(G_RESET[0], (top_p + vcm_node) / 2);
                reset_g_n = conductance(G_RESET[1], (top_n + vcm_node) / 2);
                short_g   = conductance(G_SHORT, (top_p + top_n) / 2);

                matrix[0][0] = cap_p + SUBSTEP * (reset_g_p + short_g);
                matrix[0][1] = -SUBSTEP * short_g;
                matrix[0][2] = -SUBSTEP * reset_g_p;
                matrix[1][0] = -SUBSTEP * short_g;
                matrix[1][1] = cap_n + SUBSTEP * (reset_g_n + short_g);
                matrix[1][2] = -SUBSTEP * reset_g_n;
                matrix[2][0] = -SUBSTEP * reset_g_p;
                matrix[2][1] = -SUBSTEP * reset_g_n;
                matrix[2][2] = VCM_C + SUBSTEP * (reset_g_p + reset_g_n + VCM_G);
                right[0] = cap_p * top_p + C_S * (bottom_p - bottom_p_last) / SUBSTEPS;
                right[1] = cap_n * top_n + C_S * (bottom_n - bottom_n_last) / SUBSTEPS;
                right[2] = VCM_C * vcm_node + SUBSTEP * VCM_G * VCM_OFFSET;

                // Cramer's rule
                for (int column = 0; column < 3; column++) begin
                    real replaced [3][3];
                    replaced = matrix;
                    for (int row = 0; row < 3; row++)
                        replaced[row][column] = right[row];
                    solution[column] = determinant(replaced) / determinant(matrix);
                end
                top_p    = solution[0];
                top_n    = solution[1];
                vcm_node = solution[2];
            end
        end else begin
            top_p    = top_p + C_S / cap_p * (bottom_p - bottom_p_last);
            top_n    = top_n + C_S / cap_n * (bottom_n - bottom_n_last);
            vcm_node = VCM_OFFSET + (vcm_node - VCM_OFFSET) * $exp(-STEP * VCM_G / VCM_C);
        end

        // reset opened at the end of this step
        if (closed && !reset_p) begin
            sampled_top_p = top_p;
            sampled_top_n = top_n;
            top_p         = top_p + jump_p;
            top_n         = top_n + jump_n;
            vcm_node      = vcm_node + VCM_FALL;
        end

        closed        = reset_p && reset_n;
        bottom_p_last = bottom_p;
        bottom_n_last = bottom_n;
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
    input  real  sampled_top_p,
    input  real  sampled_top_n,
    input  real  top_p,
    input  real  top_n,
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
    real input_common;
    real needed;
    real power;
    logic hold_last;
    ts_sampler_common::normal_source noise;

    initial begin
        noise        = new(noise_seed);
        target       = 0.0;
        differential = 0.0;
        hold_last    = 1'b0;
    end

    always @(posedge tick) begin
        // Each top plate's level at the sampling instant comes out through
        // its whole capacitance over Cs, as the reset charge does.
        if (hold && !hold_last) begin
            target = (sampled_p - (C_TOP[0] + C_IN) / C_S * sampled_top_p)
                   - (sampled_n - (C_TOP[1] + C_IN) / C_S * sampled_top_n);
            if (noise_on)
                target = target + NOISE_AMPLIFIER * noise.draw();
        end

        if (short_out) begin
            differential = differential * $exp(-STEP / SHORT_TAU);
        end else if (hold) begin
            // The loop settles where beta (target - out) is the differential
            // input that the amplifier needs for that output at the top
            // plates' common mode (NEED). Unequal top-plate capacitances
            // turn that common mode into a differential output as well.
            input_common = (top_p + top_n) / 2;
            needed       = 0.0;
            power        = 1.0;
            for (int j = 0; j < NEED_CM_TERMS; j++) begin
                needed = needed + power * polynomial(NEED[j], differential);
                power  = power * input_common;
            end
            error = BETA * (target + (C_TOP[0] - C_TOP[1]) / C_S * input_common - differential) - needed;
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
    output real  vgsn,
    output real  top_common  // top plates' common mode at the sampling instant
);

    real sampled_p;
    real sampled_n;
    real bottom_p;
    real bottom_n;
    real jump_p;
    real jump_n;
    logic reset_p;
    logic reset_n;
    real top_p;
    real top_n;
    real vcm_node;
    real sampled_top_p;
    real sampled_top_n;

    ts_sampler_half #(.SIDE(0), .STEP_NS(STEP_NS)) half_p (
        .tick, .noise_on, .noise_seed(noise_seed), .track(PH1), .reset(PH1E), .kick(PH2), .flip(PH2),
        .source(vsrcp), .output_level(voutp), .bottom(bottom_p), .reset_seen(reset_p), .jump(jump_p),
        .sampled(sampled_p), .vgs_sampled(vgsp));

    ts_sampler_half #(.SIDE(1), .STEP_NS(STEP_NS)) half_n (
        .tick, .noise_on, .noise_seed(noise_seed + 1), .track(PH1), .reset(PH1E), .kick(PH2), .flip(PH2),
        .source(vsrcn), .output_level(voutn), .bottom(bottom_n), .reset_seen(reset_n), .jump(jump_n),
        .sampled(sampled_n), .vgs_sampled(vgsn));

    ts_sampler_top #(.STEP_NS(STEP_NS)) top (
        .tick, .reset_p, .reset_n, .bottom_p, .bottom_n, .jump_p, .jump_n,
        .top_p, .top_n, .vcm_node, .sampled_top_p, .sampled_top_n);

    ts_sampler_hold #(.STEP_NS(STEP_NS)) hold (
        .tick, .noise_on, .noise_seed(noise_seed + 2), .hold(PH2), .short_out(PHR),
        .sampled_p, .sampled_n, .sampled_top_p, .sampled_top_n, .top_p, .top_n, .voutp, .voutn);

    assign top_common = (sampled_top_p + sampled_top_n) / 2;

endmodule
