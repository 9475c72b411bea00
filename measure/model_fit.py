# ----------------------------------------------------------------------------
# measure/model_fit.py : model parameters from the block simulations
# ----------------------------------------------------------------------------

import math
import re

import numpy as np
from scipy.optimize import curve_fit

from .waves import WaveError

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 1e3
TRACK_HZ = 1e6
VGS_REFERENCE = 0.9      # share of VDD about which the conductance is expanded
CONDUCTANCE_ORDER = (3, 2)
CAPACITANCE_ORDER = 4
TOP_ORDER = 5
INJECTION_ORDER = 3
HOLD_ORDER = 5
NEED_CM_ORDER = 2

# residual bounds of the fits
TAU_TOLERANCE = 0.01     # share of the middle time constant
TOP_TOLERANCE = 0.03     # share of the conductance at each level
NEED_TOLERANCE = 0.02    # share of the largest input the transfer needs
FOLLOW_TOLERANCE = 0.01  # VCM node against the top plates' level, V

# read instants of model_switch.sp, from its own edges
SETTLED_AFTER_ON = 25e-9
BEFORE_MOVE = 5e-9
SWITCH_EDGES = ("period", "ph1e_rise", "ph1e_fall", "ph1_fall", "ph2_rise", "ph2_fall", "track_move",
                "ramp_from", "ramp_to", "ramp")
STATIC = range(1, 10)
TRACK_STEPS = (10, 11)
EARLY_STEPS = (12, 13)
# the precharge before conversion 14 ramps P up and N down, before 15 the reverse
RAMPS = {"p": (14, 15), "n": (15, 14)}
MEMORY = (16, 17)
APERTURE = range(18, 24)
DECAY_WINDOW = 430e-9
SLOPE_WINDOW = 20e-9

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}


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


def counted(log_text, name):
    """The row count that a deck echoes once its sweep has ended."""
    count = tagged(log_text, name, 1)
    if count.shape[0] != 1:
        raise WaveError(f"more than one '{name}' line in the simulation log")
    return int(count[0, 0])


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise WaveError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_parameters(deck_text, names):
    """Numeric .param values of a deck, each of the names required."""
    values = {}
    for line in deck_text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[len(".param"):]):
            values[name.lower()] = spice_number(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveError(f"the deck gives no {', '.join(missing)}")
    return {name: values[name] for name in names}


def switch_timing(deck_text):
    """Read instants of model_switch.sp within a conversion, from its phase edges."""
    edge = deck_parameters(deck_text, SWITCH_EDGES)
    if not (0 < edge["ph1e_rise"] < edge["ph1e_fall"] < edge["ph1_fall"] < edge["ph2_rise"] < edge["period"]
            < edge["ph2_fall"] < edge["period"] + edge["ph1e_rise"]):
        raise WaveError("the switch deck's phase edges are out of order")
    return {
        "period": edge["period"],
        "turn_on": edge["ph1e_rise"] + SETTLED_AFTER_ON,
        "before_step": edge["track_move"] - BEFORE_MOVE,
        "sample": edge["ph1e_fall"] - 0.1e-9,
        "top_before": edge["ph1e_fall"] - 1.5e-9,
        "top_after": edge["ph1_fall"] - 2.75e-9,
        "precharge": edge["ph1e_rise"] - 2.5e-9,
        "before_on": edge["ph1e_rise"] - 1.5e-9,
        "opening": edge["ph1e_fall"],
        "kick_start": edge["ph2_rise"] - edge["period"],
        "kick_end": edge["ph2_fall"] - edge["period"],
        "ramp_slope": edge["ramp"] / (edge["ramp_to"] - edge["ramp_from"]),
    }


# ----------------------------------------------------------------------------
# Tracking network
# ----------------------------------------------------------------------------

def surface(level, drive, order):
    return np.array([level ** i * drive ** j for i in range(order[0] + 1) for j in range(order[1] + 1)]).T


def fit_track(log_text, vdd):
    """Switch conductance over level and Vgs, input capacitance over level, for each half."""
    rows = tagged(log_text, "differential", 8)
    if rows.shape[0] != counted(log_text, "tracked"):
        raise WaveError("the tracking bench's rows do not match its count")
    level, vgs = rows[:, 0], rows[:, 1]
    levels, drives = np.unique(level), np.unique(vgs)
    if levels.size < CAPACITANCE_ORDER + 2 or drives.size < CONDUCTANCE_ORDER[1] + 1:
        raise WaveError("the tracking bench covers too few levels or gate drives")
    pairs = {(a, b) for a, b in zip(level, vgs)}
    if len(pairs) != rows.shape[0] or len(pairs) != levels.size * drives.size:
        raise WaveError("the tracking bench's levels and gate drives do not form a full grid")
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
        middle = float((SOURCE_OHM + 1 / conductance[0]) * cap[0])
        error = float(np.max(np.abs(model_tau - tau)))
        if error > TAU_TOLERANCE * middle:
            raise WaveError(f"half {name}: the tracking fit departs {1e12 * error:.3g} ps from the bench")
        halves[name] = {
            "conductance": conductance,
            "capacitance": cap,
            "tau_error": error,
            "tau_middle": middle,
        }
    unit = tagged(log_text, "unit", 1)[0, 0]
    return {"halves": halves, "c_s": 4 * unit}


# ----------------------------------------------------------------------------
# Top plates and the VCM node
# ----------------------------------------------------------------------------

def fit_top(log_text, vdd):
    """Reset and short conductance over the top plates' level, top-plate capacitance, VCM node."""
    rows = tagged(log_text, "top", 14)
    if rows.shape[0] != counted(log_text, "topped"):
        raise WaveError("the top-plate bench's rows do not match its count")
    if np.unique(rows[:, 0]).size != rows.shape[0]:
        raise WaveError("the top-plate bench repeats a level")

    # Only levels that the VCM node follows through the reset switches are
    # fitted. Beyond them the switches are off and their bulk, which is the
    # VCM node, stays behind.
    rows = rows[np.abs(rows[:, 1] - vdd / 2 - rows[:, 0]) < FOLLOW_TOLERANCE]
    if rows.shape[0] < TOP_ORDER + 3:
        raise WaveError("the VCM node follows the top plates at too few levels")
    omega = 2 * math.pi * TRACK_HZ

    # Each drive gives the current into both plates and the VCM node's
    # answer: I_p = jw C_p v_p + G_rp (v_p - v) + G_s (v_p - v_n), and the
    # same for N. Unknowns G_rp, G_rn, G_s, C_p, C_n.
    solved = []
    for row in rows:
        equations, currents = [], []
        for start, (drive_p, drive_n) in ((2, (1.0, 0.0)), (8, (0.0, 1.0))):
            i_p = row[start] + 1j * row[start + 1]
            i_n = row[start + 2] + 1j * row[start + 3]
            node = row[start + 4] + 1j * row[start + 5]
            for current, own, reset, other in ((i_p, drive_p, 0, drive_n), (i_n, drive_n, 1, drive_p)):
                coefficients = np.zeros(5, dtype=complex)
                coefficients[reset] = own - node
                coefficients[2] = own - other
                coefficients[3 + reset] = 1j * omega * own
                equations += [coefficients.real, coefficients.imag]
                currents += [current.real, current.imag]
        equations, currents = np.array(equations), np.array(currents)
        solution, *_ = np.linalg.lstsq(equations, currents, rcond=None)
        scale = np.max(np.abs(currents))
        if np.max(np.abs(equations @ solution - currents)) > TOP_TOLERANCE * scale:
            raise WaveError(f"the top-plate currents at {row[0]:+.3f} V do not fit a conductance network")
        solved.append(solution)
    solved = np.array(solved)
    if np.any(solved <= 0):
        raise WaveError("a top-plate conductance or capacitance is not positive")

    # The conductances fall exponentially towards threshold, so their
    # logarithms are fitted.
    level = rows[:, 0]
    middle = int(np.argmin(np.abs(level)))
    fits, error = {}, 0.0
    for name, column in (("reset_p", 0), ("reset_n", 1), ("short", 2)):
        polynomial = np.polyfit(level, np.log(solved[:, column]), TOP_ORDER)
        error = max(error, float(np.max(np.abs(np.exp(np.polyval(polynomial, level)) / solved[:, column] - 1))))
        fits[name] = polynomial[::-1]
    if error > TOP_TOLERANCE:
        raise WaveError(f"the top-plate conductance fit departs {100 * error:.2g} % from the bench")

    # VCM node with the reset open: the divider's level and its admittance
    open_level, real, imag = tagged(log_text, "divider", 3)[0]
    admittance = 1 / (real + 1j * imag)
    if admittance.real <= 0 or admittance.imag <= 0:
        raise WaveError("the VCM node's impedance is not a resistance and capacitance in parallel")
    return {
        "reset": {"p": fits["reset_p"], "n": fits["reset_n"]},
        "short": fits["short"],
        "c_top": {"p": float(solved[middle, 3]), "n": float(solved[middle, 4])},
        "range": (float(level.min()), float(level.max())),
        "conductance_error": error,
        "vcm_offset": float(open_level - vdd / 2),
        "vcm_g": float(admittance.real),
        "vcm_c": float(admittance.imag / omega),
    }


# ----------------------------------------------------------------------------
# Gate charge balance and top-plate charge
# ----------------------------------------------------------------------------

def fit_switch(waves, vdd, timing):
    """Charge-balance shares of the boosted gate and the sampled top-plate charge, each half."""
    half_supply = vdd / 2
    period = timing["period"]
    if waves.time[-1] < APERTURE[-1] * period + timing["top_after"]:
        raise WaveError("the switch run ends before its last conversion")
    halves = {}
    for name, pin, gate, cc, top, bottom in (("p", "vinp", "gp", "ccp", "topp", "botp"),
                                             ("n", "vinn", "gn", "ccn", "topn", "botn")):
        def at(node, conversion, offset):
            return float(waves.at(node, conversion * period + offset)[0])

        def vgs(conversion, offset):
            return at(gate, conversion, offset) - at(pin, conversion, offset)

        sample = timing["sample"]
        levels = np.array([at(pin, k, sample) for k in STATIC]) - half_supply
        static_vgs = np.array([vgs(k, sample) for k in STATIC])
        precharge = np.array([at(cc, k, timing["precharge"]) for k in STATIC]) - half_supply
        jump = np.array([at(top, k, timing["top_after"]) - at(top, k, timing["top_before"]) for k in STATIC])
        if np.ptp(levels) < 0.5:
            raise WaveError(f"half {name}: the static levels do not cover the range")

        # input moving inside track: only the fixed parasitic follows it
        par = []
        for k in TRACK_STEPS:
            moved = at(pin, k, sample) - at(pin, k, timing["before_step"])
            par.append(-(vgs(k, sample) - vgs(k, timing["before_step"])) / moved)
        share_par = float(np.mean(par))
        if not 0 < share_par < 0.5:
            raise WaveError(f"half {name}: parasitic share {share_par:.3f} out of range")

        # Vgs at turn-on, from the boot level at the turn-on level, the
        # precharge level, and the bottom plate's level before turn-on,
        # which the gate's overlap remembers
        rows, target = [], []
        for k in list(STATIC) + list(EARLY_STEPS) + list(MEMORY):
            level_on = at(pin, k, timing["turn_on"]) - half_supply
            bottom_before = at(bottom, k, timing["before_on"]) - half_supply
            rows.append([1, level_on, level_on ** 2, at(cc, k, timing["precharge"]), bottom_before - level_on])
            target.append(vgs(k, timing["turn_on"]) + share_par * at(pin, k, timing["turn_on"]))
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
            start = k * period + timing["kick_start"]
            window = waves.time[(waves.time > start) & (waves.time < start + 30e-9)]
            lift = waves.at("q" + name, window) - waves.at(pin, window)
            peaks.append((at(pin, k, timing["kick_start"] + 1e-9) - half_supply, float(lift.max())))
        peaks = np.array(peaks)
        kick_rise = np.polyfit(peaks[:, 0], peaks[:, 1], 1)[::-1]

        middle = STATIC[len(STATIC) // 2]
        start = middle * period + timing["kick_start"]
        window = waves.time[(waves.time > start + 2e-9) & (waves.time < start + DECAY_WINDOW)]
        lift = waves.at("q" + name, window) - waves.at(pin, window)
        peak = int(np.argmax(lift))
        times, lift = window[peak:] - window[peak], lift[peak:]
        # in nanoseconds, which keeps the fit's two unknowns of similar scale
        try:
            (slope, time_constant), _ = curve_fit(
                lambda t, s, tc: lift[0] - s * np.log1p(t / tc), 1e9 * times, lift, p0=[0.1, 2.0],
                bounds=([1e-3, 1e-3], [1.0, 1e3]))
        except (RuntimeError, ValueError) as error:
            raise WaveError(f"half {name}: no decay fit of the kicked gate ({error})")
        time_constant *= 1e-9
        decay_error = float(np.max(np.abs(lift[0] - slope * np.log1p(times / time_constant) - lift)))
        if decay_error > 0.04:
            raise WaveError(f"half {name}: the kicked gate's decay departs {decay_error:.3f} V from the fit")

        rising, falling = RAMPS[name]
        kick_end = timing["kick_end"]
        threshold = at("q" + name, rising, kick_end - 2e-9) - at(cc, rising, kick_end - 2e-9)
        follow_lag = at(cc, falling, kick_end - 20e-9) - at(pin, falling, kick_end - 20e-9)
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
            level = at(pin, k, sample) - half_supply
            moved.append(vgs(k, sample) - np.polyval(static_fit, level))
            shift.append(at(top, k, timing["top_after"]) - at(top, k, timing["top_before"])
                         - np.polyval(injection, level))
        moved, shift = np.array(moved), np.array(shift)
        jump_vgs = float(moved @ shift / (moved @ moved))

        # charge of the precharge switch at the end of KICK, static levels
        before_end = np.array([at(cc, k, kick_end - 6e-9) for k in STATIC]) - half_supply
        release = precharge - before_end

        halves[name] = {
            "static_vgs": static_fit,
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
            "tau_precharge": follow_lag / timing["ramp_slope"],
            "injection": injection[::-1],
            "jump_vgs": jump_vgs,
        }
    return halves


# ----------------------------------------------------------------------------
# Sampling instant on a moving input
# ----------------------------------------------------------------------------

def top_resistance(top, name, level):
    """Resistance from one top plate to the middle of a differential current."""
    reset = math.exp(np.polyval(top["reset"][name][::-1], level))
    short = math.exp(np.polyval(top["short"][::-1], level))
    return 1 / (reset + 2 * short)


def fit_aperture(waves, vdd, timing, c_s, c_in, top, switch):
    """Effective sampling instant against the fall of PH1E on a moving input, each half.

    The pins ramp up and then down through the fall of PH1E at each level.
    The charge that the top plate keeps, against the bottom plate at the
    edge, gives the instant over the slope, once the reset switches' charge
    and its Vgs term are put back. The share that the model's own top-plate
    level gives (the top plate's capacitance times the reset network's
    resistance, which moves the instant earlier) is added back, so the
    polynomial holds only the rest, mostly the switches' turn-off during the
    edge.
    """
    half_supply = vdd / 2
    period = timing["period"]
    if waves.time[-1] < APERTURE[-1] * period + timing["top_after"]:
        raise WaveError("the switch run ends before its last conversion")
    halves = {}
    for name, pin, gate, top_node, bottom in (("p", "vinp", "gp", "topp", "botp"),
                                              ("n", "vinn", "gn", "topn", "botn")):
        def at(node, conversion, offset):
            return float(waves.at(node, conversion * period + offset)[0])

        # the amplifier's input is on the top plate in the switch bench too
        whole = top["c_top"][name] + c_in
        ratio = whole / c_s
        common = np.mean([at("topp", k, timing["top_before"]) + at("topn", k, timing["top_before"])
                          for k in APERTURE]) / 2 - half_supply
        rows = []
        for k in APERTURE:
            opening = timing["opening"]
            level = at(pin, k, opening) - half_supply
            slope = (at(pin, k, opening + SLOPE_WINDOW) - at(pin, k, opening - SLOPE_WINDOW)) / (2 * SLOPE_WINDOW)
            kept = at(bottom, k, timing["top_after"]) - ratio * at(top_node, k, timing["top_after"])
            vgs = at(gate, k, timing["sample"]) - at(pin, k, timing["sample"])
            rows.append((level, slope, kept - at(bottom, k, opening) + ratio * switch[name]["jump_vgs"] * vgs))

        # each level once with the pin rising and once falling
        levels = sorted({round(row[0], 2) for row in rows})
        instant = []
        for level in levels:
            pair = [row for row in rows if round(row[0], 2) == level]
            rising = [row for row in pair if row[1] > 0]
            falling = [row for row in pair if row[1] < 0]
            if len(pair) != 2 or len(rising) != 1 or len(falling) != 1:
                raise WaveError(f"half {name}: the ramps at {level:+.2f} V are not one rising and one falling")
            (_, up, kept_up), (_, down, kept_down) = rising[0], falling[0]
            if min(up, -down) < 0.5e6:
                raise WaveError(f"half {name}: the ramps at {level:+.2f} V are too slow")
            instant.append((kept_up - kept_down) / (up - down) + whole * top_resistance(top, name, common))
        if len(levels) < 3:
            raise WaveError(f"half {name}: the ramps cover too few levels")
        halves[name] = {"aperture": np.polyfit(levels, instant, 2)[::-1], "levels": np.array(levels),
                        "instants": np.array(instant)}
    return halves


def fit_vcm_charge(waves, vdd, timing, c_s, c_in, top):
    """Charge that the reset switches put on the VCM node as PH1E falls and rises, static levels.

    As PH1E falls the VCM node is left alone, so its own step gives its
    share. As PH1E rises the top plates and the VCM node are joined, so the
    charge of all three nodes is taken, each top plate's through its whole
    capacitance less what Cs takes to its moving bottom plate.
    """
    period = timing["period"]
    vcm_c = top["vcm_c"]
    falls, rises = [], []
    for k in STATIC:
        def change(node, before, after):
            return float(waves.at(node, k * period + after)[0] - waves.at(node, k * period + before)[0])

        falls.append(change("vcm", timing["top_before"], timing["top_after"]))
        charge = vcm_c * change("vcm", timing["before_on"], timing["turn_on"])
        for name, top_node, bottom in (("p", "topp", "botp"), ("n", "topn", "botn")):
            charge += ((top["c_top"][name] + c_in) * change(top_node, timing["before_on"], timing["turn_on"])
                       - c_s * change(bottom, timing["before_on"], timing["turn_on"]))
        rises.append(charge)
    return {"vcm_fall": float(np.mean(falls)), "rise_charge": float(np.mean(rises))}


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------

def need_terms(output, common):
    return np.array([output ** i * common ** j for j in range(NEED_CM_ORDER + 1) for i in range(HOLD_ORDER + 1)]).T


def fit_amplifier(log_text, transfer, gain, noise, c_s, c_top, kelvin):
    """Input needed for each output and input common mode, bandwidth, slew, swing and noise in hold."""
    cm_rows = [line.split() for line in log_text.splitlines() if line.startswith("dc cm_to_dm")]
    if len(cm_rows) != 1 or len(cm_rows[0]) != 6:
        raise WaveError("no common-mode line from the amplifier bench")
    dm_ref, cm_ref, rest_p, rest_n = (float(word) for word in cm_rows[0][2:])
    cm_to_dm = (dm_ref - (rest_p - rest_n)) / (cm_ref - (rest_p + rest_n) / 2)

    # static transfer over the input common mode, one sweep of the input a level
    if transfer.ndim != 2 or transfer.shape[1] != 4:
        raise WaveError("the amplifier transfer needs input, both outputs and the input common mode")
    commons, index = np.unique(np.round(transfer[:, 3], 6), return_inverse=True)
    counts = np.bincount(index)
    if commons.size < NEED_CM_ORDER + 2 or np.any(counts != counts[0]) or counts[0] < 50:
        raise WaveError("the amplifier transfer does not hold full sweeps at enough common-mode levels")
    nominal = int(np.argmin(np.abs(commons - np.median(commons))))
    common = transfer[:, 3] - commons[nominal]
    input_diff = transfer[:, 0]
    output_diff = transfer[:, 1] - transfer[:, 2]
    output_cm = (transfer[:, 1] + transfer[:, 2]) / 2

    at_nominal = index == nominal
    slope = np.gradient(output_diff[at_nominal], input_diff[at_nominal])
    dc_gain = float(np.interp(0.0, output_diff[at_nominal], slope))
    swing = float(min(output_diff[at_nominal].max(), -output_diff[at_nominal].min())) * 0.95
    usable = np.abs(output_diff) < 0.9 * swing
    if usable[at_nominal].sum() < 20 or dc_gain < 10:
        raise WaveError("the amplifier transfer has too few points inside its swing")
    terms = need_terms(output_diff[usable], common[usable])
    need, *_ = np.linalg.lstsq(terms, input_diff[usable], rcond=None)
    need_error = float(np.max(np.abs(terms @ need - input_diff[usable])))
    if need_error > NEED_TOLERANCE * np.max(np.abs(input_diff[usable])):
        raise WaveError(f"the amplifier's needed input departs {1e6 * need_error:.3g} uV from its fit")
    need = need.reshape(NEED_CM_ORDER + 1, HOLD_ORDER + 1)
    common_out = np.polyfit(output_diff[usable & at_nominal], output_cm[usable & at_nominal], 2)[::-1]

    # Feedback factor of the flipped capacitors and the amplifier's input,
    # whose capacitance is read at the loop's crossing, where it acts.
    frequency = gain[:, 0]
    response = gain[:, 1] + 1j * gain[:, 2]
    input_cap = np.abs(gain[:, 3])
    c_in = float(np.interp(1e6, frequency, input_cap))
    for _ in range(4):
        beta = c_s / (c_top + c_in)
        loop = np.abs(response) * beta
        if loop[0] < 1 or loop[-1] > 1:
            raise WaveError("the loop gain does not cross unity inside the AC sweep")
        crossing = float(np.exp(np.interp(0.0, -np.log(loop), np.log(frequency))))
        c_in = float(np.interp(crossing, frequency, input_cap))
    beta = c_s / (c_top + c_in)
    unity = crossing / beta

    # noise: the amplifier's input noise closed in the loop, and kT/C
    spectrum = np.interp(frequency, noise[:, 0], noise[:, 1] ** 2)
    closed = spectrum * np.abs(response / (1 + beta * response)) ** 2
    amplifier = float(math.sqrt(np.trapezoid(closed, frequency)))
    sampled = math.sqrt(BOLTZMANN * kelvin / (beta * c_s))
    return {
        "dc_gain": dc_gain,
        "need": need,
        "need_error": need_error,
        "common": common_out,
        "cm_to_dm": cm_to_dm,
        "swing": swing,
        "beta": beta,
        "c_in": c_in,
        "crossing_hz": crossing,
        "unity_hz": unity,
        "noise_amplifier": amplifier,
        "noise_sampled": sampled,
    }


# ----------------------------------------------------------------------------
# Long records
# ----------------------------------------------------------------------------

def floor_dbc(samples, carrier_bin, orders=9):
    """Mean power of a bin that holds neither the carrier, DC nor a harmonic up to orders, in dBc."""
    samples = np.asarray(samples, dtype=float)
    size = samples.size
    if samples.ndim != 1 or size < 64 or not np.all(np.isfinite(samples)):
        raise WaveError("the record must be a finite one-dimensional array of at least 64 samples")
    if not 0 < carrier_bin < size // 2:
        raise WaveError(f"carrier bin {carrier_bin} is not inside the first Nyquist zone")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    taken = {0, carrier_bin}
    for order in range(2, orders + 1):
        folded = (order * carrier_bin) % size
        taken.add(min(folded, size - folded))
    rest = np.delete(power, sorted(taken))
    return float(10 * np.log10(max(rest.mean(), 1e-300) / power[carrier_bin]))
