# ----------------------------------------------------------------------------
# measure/model_fit.py : model parameters from the block simulations
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.optimize import curve_fit

from .waves import WaveError

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 1e3
TRACK_HZ = 1e6
VGS_REFERENCE = 0.9      # share of VDD about which the conductance is expanded
CONDUCTANCE_ORDER = (3, 2)
CAPACITANCE_ORDER = 4
INJECTION_ORDER = 3
HOLD_ORDER = 5

# conversion timing of model_switch.sp, seconds from the start of a conversion
PERIOD = 1e-6
TURN_ON = 62.5e-9 + 25e-9
BEFORE_STEP = 115e-9
SAMPLE = 187.4e-9
TOP_BEFORE = 186e-9
TOP_AFTER = 216e-9
PRECHARGE = 60e-9
BEFORE_ON = 61e-9
STATIC = range(1, 10)
TRACK_STEPS = (10, 11)
EARLY_STEPS = (12, 13)
# the precharge before conversion 14 ramps P up and N down, before 15 the reverse
KICK_START = 312.5e-9 - PERIOD
KICK_END = 31.25e-9
RAMP_SLOPE = 0.7 / 680e-9
RAMPS = {"p": (14, 15), "n": (15, 14)}
MEMORY = (16, 17)
DECAY_WINDOW = 430e-9


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def tagged(log_text, tag, width):
    """Rows of numbers that the deck echoed after a tag word."""
    rows = []
    for line in log_text.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        if len(words) != width + 1:
            raise WaveError(f"'{tag}' line has {len(words) - 1} values, {width} expected")
        rows.append([float(word) for word in words[1:]])
    if not rows:
        raise WaveError(f"no '{tag}' line in the simulation log")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"'{tag}' lines hold a value that is not finite")
    return table


# ----------------------------------------------------------------------------
# Tracking network
# ----------------------------------------------------------------------------

def surface(level, drive, order):
    return np.array([level ** i * drive ** j for i in range(order[0] + 1) for j in range(order[1] + 1)]).T


def fit_track(log_text, vdd):
    """Switch conductance over level and Vgs, input capacitance over level, for each half."""
    rows = tagged(log_text, "differential", 8)
    level, vgs = rows[:, 0], rows[:, 1]
    if np.unique(level).size < CAPACITANCE_ORDER + 2 or np.unique(vgs).size < CONDUCTANCE_ORDER[1] + 1:
        raise WaveError("the tracking bench covers too few levels or gate drives")
    omega = 2 * math.pi * TRACK_HZ
    drive = vgs - VGS_REFERENCE * vdd
    halves = {}
    for name, real, imag, current, sign in (("p", 2, 3, 6, 1), ("n", 4, 5, 7, -1)):
        tau = -rows[:, imag] / (rows[:, real] * omega)
        capacitance = -rows[:, current] / omega
        if np.any(tau <= 0) or np.any(capacitance <= 0):
            raise WaveError(f"half {name}: the tracking response is not a lag")
        resistance = tau / capacitance - SOURCE_OHM
        if np.any(resistance <= 0):
            raise WaveError(f"half {name}: switch resistance below zero")
        # each half is expanded in its own pin's offset from VDD/2
        offset = sign * level
        matrix = surface(offset, drive, CONDUCTANCE_ORDER)
        conductance, *_ = np.linalg.lstsq(matrix, 1 / resistance, rcond=None)
        cap = np.polyfit(offset, capacitance, CAPACITANCE_ORDER)[::-1]
        model_tau = (SOURCE_OHM + 1 / (matrix @ conductance)) * np.polyval(cap[::-1], offset)
        halves[name] = {
            "conductance": conductance,
            "capacitance": cap,
            "tau_error": float(np.max(np.abs(model_tau - tau))),
            "tau_middle": float((SOURCE_OHM + 1 / conductance[0]) * cap[0]),
        }
    top, unit = tagged(log_text, "capacitance", 2)[0]
    return {"halves": halves, "c_top": top / 2, "c_s": 4 * unit}


# ----------------------------------------------------------------------------
# Gate charge balance and top-plate charge
# ----------------------------------------------------------------------------

def fit_switch(waves, vdd):
    """Charge-balance shares of the boosted gate and the sampled top-plate charge, each half."""
    half_supply = vdd / 2
    halves = {}
    for name, pin, gate, cc, top, bottom in (("p", "vinp", "gp", "ccp", "topp", "botp"),
                                             ("n", "vinn", "gn", "ccn", "topn", "botn")):
        def at(node, conversion, offset):
            return float(waves.at(node, conversion * PERIOD + offset)[0])

        def vgs(conversion, offset):
            return at(gate, conversion, offset) - at(pin, conversion, offset)

        levels = np.array([at(pin, k, SAMPLE) for k in STATIC]) - half_supply
        static_vgs = np.array([vgs(k, SAMPLE) for k in STATIC])
        precharge = np.array([at(cc, k, PRECHARGE) for k in STATIC]) - half_supply
        jump = np.array([at(top, k, TOP_AFTER) - at(top, k, TOP_BEFORE) for k in STATIC])
        if np.ptp(levels) < 0.5:
            raise WaveError(f"half {name}: the static levels do not cover the range")

        # input moving inside track: only the fixed parasitic follows it
        par = []
        for k in TRACK_STEPS:
            moved = at(pin, k, SAMPLE) - at(pin, k, BEFORE_STEP)
            par.append(-(vgs(k, SAMPLE) - vgs(k, BEFORE_STEP)) / moved)
        share_par = float(np.mean(par))
        if not 0 < share_par < 0.5:
            raise WaveError(f"half {name}: parasitic share {share_par:.3f} out of range")

        # Vgs at turn-on, from the boot level at the turn-on level, the
        # precharge level, and the bottom plate's level before turn-on,
        # which the gate's overlap remembers
        rows, target = [], []
        for k in list(STATIC) + list(EARLY_STEPS) + list(MEMORY):
            level_on = at(pin, k, TURN_ON) - half_supply
            bottom_before = at(bottom, k, BEFORE_ON) - half_supply
            rows.append([1, level_on, level_on ** 2, at(cc, k, PRECHARGE), bottom_before - level_on])
            target.append(vgs(k, TURN_ON) + share_par * at(pin, k, TURN_ON))
        solution, *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
        share_comp, memory = float(solution[3]), float(solution[4])
        if not -0.05 < share_comp < 0.5:
            raise WaveError(f"half {name}: compensation share {share_comp:.3f} out of range")
        share_boot = 1 - share_comp - share_par
        fit_error = float(np.max(np.abs(np.array(rows) @ solution - np.array(target))))

        # Precharge gate: kicked above the pin, then discharged by its clamp
        # diodes, whose subthreshold current falls by e for every S that
        # q - IN drops, so q - IN decays as S ln(1 + t/T) with a static pin.
        # Nothing lifts q with a rising pin, which gives Ccomp a ceiling one
        # threshold below it.
        peaks = []
        for k in STATIC:
            start = k * PERIOD + KICK_START
            window = waves.time[(waves.time > start) & (waves.time < start + 30e-9)]
            lift = waves.at("q" + name, window) - waves.at(pin, window)
            peaks.append((at(pin, k, KICK_START + 1e-9) - half_supply, float(lift.max())))
        peaks = np.array(peaks)
        kick_rise = np.polyfit(peaks[:, 0], peaks[:, 1], 1)[::-1]

        middle = STATIC[len(STATIC) // 2]
        start = middle * PERIOD + KICK_START
        window = waves.time[(waves.time > start + 2e-9) & (waves.time < start + DECAY_WINDOW)]
        lift = waves.at("q" + name, window) - waves.at(pin, window)
        peak = int(np.argmax(lift))
        times, lift = window[peak:] - window[peak], lift[peak:]
        try:
            (slope, time_constant), _ = curve_fit(
                lambda t, s, tc: lift[0] - s * np.log1p(t / tc), times, lift, p0=[0.1, 2e-9],
                bounds=([1e-3, 1e-12], [1.0, 1e-6]))
        except RuntimeError as error:
            raise WaveError(f"half {name}: no decay fit of the kicked gate ({error})")
        decay_error = float(np.max(np.abs(lift[0] - slope * np.log1p(times / time_constant) - lift)))
        if decay_error > 0.04:
            raise WaveError(f"half {name}: the kicked gate's decay departs {decay_error:.3f} V from the fit")

        rising, falling = RAMPS[name]
        threshold = at("q" + name, rising, KICK_END - 2e-9) - at(cc, rising, KICK_END - 2e-9)
        follow_lag = at(cc, falling, KICK_END - 20e-9) - at(pin, falling, KICK_END - 20e-9)
        if not (0 < threshold < kick_rise[0] and follow_lag > 0):
            raise WaveError(f"half {name}: the precharge ramps give no ceiling or lag")

        # The top-plate charge also moves with the input switch's Vgs at the
        # sampling instant, which recovers the bottom plate from the reset
        # switches' kick. The conversions whose Vgs was set off its static
        # value by the precharge or by the bottom plate's start give the
        # slope.
        injection = np.polyfit(levels, jump, INJECTION_ORDER)
        static_fit = np.polyfit(levels, static_vgs, 2)
        moved, shift = [], []
        for k in list(EARLY_STEPS) + list(MEMORY):
            level = at(pin, k, SAMPLE) - half_supply
            moved.append(vgs(k, SAMPLE) - np.polyval(static_fit, level))
            shift.append(at(top, k, TOP_AFTER) - at(top, k, TOP_BEFORE) - np.polyval(injection, level))
        moved, shift = np.array(moved), np.array(shift)
        jump_vgs = float(moved @ shift / (moved @ moved))

        # charge of the precharge switch at the end of KICK, static levels
        before_end = np.array([at(cc, k, KICK_END - 6e-9) for k in STATIC]) - half_supply
        release = precharge - before_end

        halves[name] = {
            "share_comp": share_comp,
            "share_par": share_par,
            "boot": solution[:3] / share_boot,
            "memory": memory,
            "vgs_fit_error": fit_error,
            "precharge": np.polyfit(before_end, release, 2)[::-1],
            "kick_rise": kick_rise,
            "decay_reference": float(lift[0]),
            "decay_slope": float(slope),
            "decay_time": float(time_constant),
            "threshold": threshold,
            "tau_precharge": follow_lag / RAMP_SLOPE,
            "injection": injection[::-1],
            "jump_vgs": jump_vgs,
        }
    return halves


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------

def fit_amplifier(log_text, transfer, gain, noise, c_s, c_top, kelvin):
    """Input needed for each output, bandwidth, slew, output swing and noise in hold."""
    cm_rows = [line.split() for line in log_text.splitlines() if line.startswith("dc cm_to_dm")]
    if len(cm_rows) != 1 or len(cm_rows[0]) != 6:
        raise WaveError("no common-mode line from the amplifier bench")
    dm_ref, cm_ref, rest_p, rest_n = (float(word) for word in cm_rows[0][2:])
    cm_to_dm = (dm_ref - (rest_p - rest_n)) / (cm_ref - (rest_p + rest_n) / 2)

    # static transfer, inverted: the differential input for each output
    input_diff = transfer[:, 0]
    output_diff = transfer[:, 1] - transfer[:, 2]
    output_cm = (transfer[:, 1] + transfer[:, 2]) / 2
    slope = np.gradient(output_diff, input_diff)
    dc_gain = float(np.interp(0.0, output_diff, slope))
    swing = float(min(output_diff.max(), -output_diff.min())) * 0.95
    usable = np.abs(output_diff) < 0.9 * swing
    if usable.sum() < 20 or dc_gain < 10:
        raise WaveError("the amplifier transfer has too few points inside its swing")
    need = np.polyfit(output_diff[usable], input_diff[usable], HOLD_ORDER)[::-1]
    common = np.polyfit(output_diff[usable], output_cm[usable], 2)[::-1]

    # feedback factor of the flipped capacitors and the amplifier's input
    frequency = gain[:, 0]
    response = gain[:, 1] + 1j * gain[:, 2]
    c_in = float(np.interp(1e6, frequency, np.abs(gain[:, 3])))
    beta = c_s / (c_top + c_in)
    loop = np.abs(response) * beta
    if loop[0] < 1 or loop[-1] > 1:
        raise WaveError("the loop gain does not cross unity inside the AC sweep")
    crossing = float(np.exp(np.interp(0.0, -np.log(loop), np.log(frequency))))
    unity = crossing / beta

    # noise: the amplifier's input noise closed in the loop, and kT/C
    spectrum = np.interp(frequency, noise[:, 0], noise[:, 1] ** 2)
    closed = spectrum * np.abs(response / (1 + beta * response)) ** 2
    amplifier = float(math.sqrt(np.trapezoid(closed, frequency)))
    sampled = math.sqrt(BOLTZMANN * kelvin / (beta * c_s))
    return {
        "dc_gain": dc_gain,
        "need": need,
        "common": common,
        "cm_to_dm": cm_to_dm,
        "swing": swing,
        "beta": beta,
        "c_in": c_in,
        "unity_hz": unity,
        "noise_amplifier": amplifier,
        "noise_sampled": sampled,
    }
