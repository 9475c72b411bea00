# ----------------------------------------------------------------------------
# tests/test_model_fit.py : known-answer tests of the model parameter fits
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from measure import model_fit
from measure.waves import WaveError, Waves

VDD = 1.8
MIDDLE = VDD / 2
SWITCH_DECK = (Path(__file__).resolve().parents[1] / "benches" / "model_switch.sp").read_text()


# ---------------------------------------------------------------- echoed rows

def test_tagged_rows():
    text = "noise\nrow 1 2\nrow 3 4e-3\nother 5 6\n"
    assert model_fit.tagged(text, "row", 2).tolist() == [[1.0, 2.0], [3.0, 0.004]]


@pytest.mark.parametrize("text", ["row 1\n", "nothing here\n", "row 1 nan\n"])
def test_tagged_rows_fail(text):
    with pytest.raises(WaveError):
        model_fit.tagged(text, "row", 2)


# ---------------------------------------------------------------- deck timing

def test_deck_parameters():
    text = ".param a=62.5n b=1u\n* .param c=3\n.param c = 1.5meg d=2\n"
    assert model_fit.deck_parameters(text, ("a", "b", "c")) == pytest.approx({"a": 62.5e-9, "b": 1e-6, "c": 1.5e6}, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", [".param a=62.5n\n", ".param a=62.5n b=fast\n", "a=1 b=2\n"])
def test_deck_parameters_missing_or_garbled_fail(text):
    with pytest.raises(WaveError):
        model_fit.deck_parameters(text, ("a", "b"))


def test_switch_timing_from_the_deck():
    timing = model_fit.switch_timing(SWITCH_DECK)
    assert timing["period"] == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert timing["sample"] == pytest.approx(187.4e-9, rel=1e-6, abs=0)
    assert timing["turn_on"] == pytest.approx(87.5e-9, rel=1e-6, abs=0)
    assert timing["top_before"] == pytest.approx(186e-9, rel=1e-6, abs=0)
    assert timing["top_after"] == pytest.approx(216e-9, rel=1e-6, abs=0)
    assert timing["kick_start"] == pytest.approx(-687.5e-9, rel=1e-6, abs=0)
    assert timing["kick_end"] == pytest.approx(31.25e-9, rel=1e-6, abs=0)
    assert timing["ramp_slope"] == pytest.approx(0.7 / 680e-9, rel=1e-6, abs=0)


def test_switch_timing_rejects_edges_out_of_order():
    swapped = SWITCH_DECK.replace("ph1e_fall=187.5n", "ph1e_fall=230n")
    with pytest.raises(WaveError):
        model_fit.switch_timing(swapped)


# ---------------------------------------------------------------- tracking network

def p_conductance(offset, drive):
    return 5.7e-3 - 3e-3 * offset + 4e-4 * offset ** 2 + 2e-2 * drive


def n_conductance(offset, drive):
    return 5.1e-3 + 1e-3 * offset - 2e-4 * offset ** 3 + 1.5e-2 * drive


def p_capacitance(offset):
    return 1.25e-12 - 6e-15 * offset + 2e-15 * offset ** 2


def n_capacitance(offset):
    return 1.21e-12 + 9e-15 * offset


def track_log(levels=np.arange(-0.45, 0.46, 0.05), shares=(0.82, 0.86, 0.90, 0.94), skip=(), count=None):
    """AC lines as model_track.sp echoes them, from known switches and capacitances, one a half."""
    omega = 2 * math.pi * model_fit.TRACK_HZ
    lines = ["unit 2.5e-13"]
    rows = 0
    for level in levels:
        for share in shares:
            vgs = share * VDD
            drive = vgs - model_fit.VGS_REFERENCE * VDD
            row = [level, vgs]
            for offset, conductance, capacitance in ((level, p_conductance, p_capacitance),
                                                     (-level, n_conductance, n_capacitance)):
                tau = (model_fit.SOURCE_OHM + 1 / conductance(offset, drive)) * capacitance(offset)
                response = 1 / (1 + 1j * omega * tau)
                row += [response.real, response.imag]
            row += [-omega * p_capacitance(level), -omega * n_capacitance(-level)]
            if (round(level, 3), share) in skip:
                continue
            lines.append("differential " + " ".join(f"{value:.12e}" for value in row))
            rows += 1
    lines.append(f"tracked {rows if count is None else count}")
    return "\n".join(lines)


def test_track_fit_recovers_each_half():
    track = model_fit.fit_track(track_log(), VDD)
    assert track["c_s"] == pytest.approx(1e-12, rel=1e-6, abs=0)
    drive = np.linspace(-0.1, 0.1, 5)
    for name, conductance, capacitance in (("p", p_conductance, p_capacitance),
                                           ("n", n_conductance, n_capacitance)):
        half = track["halves"][name]
        for offset in (-0.4, 0.0, 0.4):
            fitted = model_fit.surface(np.full(drive.size, offset), drive, model_fit.CONDUCTANCE_ORDER) \
                @ half["conductance"]
            assert fitted == pytest.approx(conductance(offset, drive), rel=2e-3, abs=0)
            assert np.polyval(half["capacitance"][::-1], offset) == pytest.approx(capacitance(offset), rel=1e-4, abs=0)
        assert half["tau_middle"] == pytest.approx((1e3 + 1 / conductance(0, 0)) * capacitance(0), rel=2e-3, abs=0)
        assert half["tau_error"] < 0.05e-12


def test_track_fit_rejects_a_lead():
    text = track_log()
    flipped = []
    for line in text.splitlines():
        words = line.split()
        if words[0] == "differential":
            words[3] = words[3].lstrip("-") if words[3].startswith("-") else "-" + words[3]
        flipped.append(" ".join(words))
    with pytest.raises(WaveError):
        model_fit.fit_track("\n".join(flipped), VDD)


def test_track_fit_needs_every_row_it_counted():
    text = track_log(count=76)
    truncated = "\n".join(line for line in text.splitlines() if not line.startswith("differential 2.5"))
    with pytest.raises(WaveError, match="count"):
        model_fit.fit_track(truncated, VDD)
    with pytest.raises(WaveError):
        model_fit.fit_track("\n".join(line for line in text.splitlines() if not line.startswith("tracked")), VDD)


def test_track_fit_needs_the_full_grid():
    with pytest.raises(WaveError, match="grid"):
        model_fit.fit_track(track_log(skip={(0.1, 0.86)}), VDD)


def test_track_fit_bounds_its_residual():
    lines = track_log().splitlines()
    words = lines[30].split()
    words[4] = f"{1.1 * float(words[4]):.12e}"
    lines[30] = " ".join(words)
    with pytest.raises(WaveError, match="departs"):
        model_fit.fit_track("\n".join(lines), VDD)


# ---------------------------------------------------------------- top plates and VCM node

def reset_p(level):
    return 5.3e-3 * np.exp(-4.0 * level - 6.0 * level ** 2)


def reset_n(level):
    return 4.1e-3 * np.exp(-3.0 * level - 8.0 * level ** 2)


def short(level):
    return 1.6e-2 * np.exp(-5.0 * level - 4.0 * level ** 2)


C_TOP_P, C_TOP_N = 1.15e-12, 1.12e-12
VCM_G, VCM_C, VCM_OPEN = 6.7e-6, 2.1e-12, 0.903


def top_log(levels=np.arange(-0.3, 0.31, 0.05), count=None, garble=None, stuck=()):
    """Lines as model_track.sp echoes them, from a known reset, short and VCM node."""
    omega = 2 * math.pi * model_fit.TRACK_HZ
    hold = 1 / (1j * omega * 1.0)      # the 1 F that holds the VCM node
    lines = []
    for index, level in enumerate(levels):
        g_p, g_n, g_s = reset_p(level), reset_n(level), short(level)
        # a level the VCM node does not follow, with currents that fit nothing
        row = [level, MIDDLE + level - (0.05 if index in stuck else 0.0)]
        for drive_p, drive_n in ((1.0, 0.0), (0.0, 1.0)):
            node = (g_p * drive_p + g_n * drive_n) * hold / (1 + (g_p + g_n + VCM_G + 1j * omega * VCM_C) * hold)
            i_p = 1j * omega * C_TOP_P * drive_p + g_p * (drive_p - node) + g_s * (drive_p - drive_n)
            i_n = 1j * omega * C_TOP_N * drive_n + g_n * (drive_n - node) + g_s * (drive_n - drive_p)
            row += [i_p.real, i_p.imag, i_n.real, i_n.imag, node.real, node.imag]
        if garble == index or index in stuck:
            row[4] *= 1.5
        lines.append("top " + " ".join(f"{value:.12e}" for value in row))
    impedance = 1 / (VCM_G + 1j * omega * VCM_C)
    lines.append(f"topped {len(levels) if count is None else count}")
    lines.append(f"divider {VCM_OPEN} {impedance.real:.12e} {impedance.imag:.12e}")
    return "\n".join(lines)


def test_top_fit_recovers_each_half_and_the_vcm_node():
    top = model_fit.fit_top(top_log(), VDD)
    levels = np.linspace(-0.3, 0.3, 7)
    for name, conductance in (("p", reset_p), ("n", reset_n)):
        fitted = np.exp(np.polyval(top["reset"][name][::-1], levels))
        assert fitted == pytest.approx(conductance(levels), rel=0.01)
    assert np.exp(np.polyval(top["short"][::-1], levels)) == pytest.approx(short(levels), rel=0.01)
    assert top["c_top"]["p"] == pytest.approx(C_TOP_P, rel=1e-6, abs=0)
    assert top["c_top"]["n"] == pytest.approx(C_TOP_N, rel=1e-6, abs=0)
    assert top["vcm_g"] == pytest.approx(VCM_G, rel=1e-6, abs=0)
    assert top["vcm_c"] == pytest.approx(VCM_C, rel=1e-6, abs=0)
    assert top["vcm_offset"] == pytest.approx(VCM_OPEN - MIDDLE, rel=1e-6, abs=1e-9)
    assert top["range"] == pytest.approx((-0.3, 0.3), rel=1e-6, abs=0)


def test_top_fit_leaves_out_levels_the_vcm_node_does_not_follow():
    top = model_fit.fit_top(top_log(stuck=(11, 12)), VDD)
    assert top["range"] == pytest.approx((-0.3, 0.2), rel=1e-6, abs=0)
    assert np.exp(top["reset"]["n"][0]) == pytest.approx(reset_n(0.0), rel=0.01, abs=0)
    with pytest.raises(WaveError, match="too few levels"):
        model_fit.fit_top(top_log(stuck=tuple(range(3, 13))), VDD)


def test_top_fit_needs_every_row_it_counted():
    lines = top_log(count=13).splitlines()
    with pytest.raises(WaveError, match="count"):
        model_fit.fit_top("\n".join(lines[:5] + lines[-2:]), VDD)
    with pytest.raises(WaveError):
        model_fit.fit_top("\n".join(line for line in lines if not line.startswith("divider")), VDD)


def test_top_fit_bounds_its_residual():
    with pytest.raises(WaveError, match="do not fit"):
        model_fit.fit_top(top_log(garble=4), VDD)


# ---------------------------------------------------------------- gate charge balance

P_SWITCH = {"share_par": 0.08, "share_comp": 0.11, "memory": 0.012, "solution": (1.30, -0.05, 0.02),
            "kick_rise": (0.72, -0.10), "decay_slope": 0.045, "decay_time": 3e-9, "threshold": 0.33,
            "lag": 0.012, "injection": (-4e-3, 1.1e-3, -6e-4, 2e-4), "jump_vgs": -0.021,
            "release": (-2e-3, 3e-3, 1e-3), "aperture": (-0.4e-9, 0.2e-9, 1.5e-9)}
N_SWITCH = {"share_par": 0.06, "share_comp": 0.14, "memory": 0.020, "solution": (1.25, 0.04, -0.03),
            "kick_rise": (0.66, 0.12), "decay_slope": 0.060, "decay_time": 2e-9, "threshold": 0.38,
            "lag": 0.020, "injection": (-3e-3, -0.8e-3, 4e-4, -1e-4), "jump_vgs": -0.034,
            "release": (-1e-3, -2e-3, 2e-3), "aperture": (-0.3e-9, -0.3e-9, 2.0e-9)}
MOVES = ("level_move", "early_move", "memory_move", "move", "ph1e_rise", "ph1e_fall", "ph1_fall", "ph2_rise",
         "ph2_fall", "period", "aperture_from", "aperture_to", "aperture_slope")
# level and direction of the P pin's ramp through the fall of PH1E, conversions 18 to 23
DECK_APERTURE = ((-0.3, 1), (-0.3, -1), (0.0, 1), (0.0, -1), (0.3, 1), (0.3, -1))


def pin_points(edge):
    """Breakpoints of the P pin's offset in model_switch.sp."""
    period, move = edge["period"], edge["move"]
    levels = np.round(np.arange(-0.4, 0.41, 0.1), 3)
    points = [(0.0, -0.4)]
    for k in range(1, 9):
        points += [(k * period + edge["level_move"], levels[k - 1]), (k * period + edge["level_move"] + move, levels[k])]
    steps = [(9, "level_move", 0.4, -0.15), (10, "track_move", -0.15, 0.15), (11, "track_move", 0.15, -0.15),
             (12, "early_move", -0.15, 0.15), (13, "early_move", 0.15, -0.15), (13, "memory_move", -0.15, -0.35)]
    for k, name, before, after in steps:
        points += [(k * period + edge[name], before), (k * period + edge[name] + move, after)]
    points += [(13 * period + edge["ramp_from"], -0.35), (13 * period + edge["ramp_to"], 0.35),
               (14 * period + edge["ramp_from"], 0.35), (14 * period + edge["ramp_to"], -0.35)]
    for k, before, after in ((15, -0.35, 0.35), (16, 0.35, -0.35)):
        points += [(k * period + edge["memory_move"], before), (k * period + edge["memory_move"] + move, after)]
    previous = -0.35
    for k, (level, direction) in zip(range(18, 24), DECK_APERTURE):
        slope = direction * edge["aperture_slope"]
        start = level - slope * (edge["ph1e_fall"] - edge["aperture_from"])
        stop = level + slope * (edge["aperture_to"] - edge["ph1e_fall"])
        points += [((k - 1) * period + edge["level_move"], previous), ((k - 1) * period + edge["level_move"] + move, start),
                   (k * period + edge["aperture_from"], start), (k * period + edge["aperture_to"], stop)]
        previous = stop
    times, values = zip(*points)
    return np.array(times), np.array(values)


# conversions of model_switch.sp: static levels, Vgs set off its static value,
# and the precharge ramps (the conversion after a rising and a falling pin)
DECK_STATIC = range(1, 10)
DECK_VGS_MOVED = (12, 13, 16, 17)
DECK_RAMPS = {"p": (14, 15), "n": (15, 14)}


def switch_waves(end=23.3e-6):
    """The switch deck's waveforms from known charge-balance parameters, one set a half."""
    edge = model_fit.deck_parameters(SWITCH_DECK, model_fit.SWITCH_EDGES + MOVES)
    period = edge["period"]
    time = np.round(np.arange(0.0, 23.3e-6 + 1e-12, 0.1e-9), 13)
    point_times, point_values = pin_points(edge)
    columns = {"time": time}
    answers = {}
    for name, sign, known in (("p", 1, P_SWITCH), ("n", -1, N_SWITCH)):
        def level(t):
            return sign * np.interp(t, point_times, point_values)

        release = np.poly1d(known["release"][::-1])
        injection = np.poly1d(known["injection"][::-1])
        bottom = np.empty_like(time)
        comp = MIDDLE + level(time)
        kicked = MIDDLE + level(time)
        gate = np.zeros_like(time)
        top = np.full_like(time, MIDDLE)
        held = level(0.0)
        precharge = MIDDLE + level(0.0)
        vgs_at_sample = {}
        for k in range(24):
            start = k * period
            on, opened, off = start + edge["ph1e_rise"], start + edge["ph1e_fall"], start + edge["ph1_fall"]

            # kick: ramped above the pin in 1 ns, then a log decay
            kick_start, kick_end = start + edge["ph2_rise"] - period, start + edge["ph2_fall"] - period
            peak_time = kick_start + 1e-9
            peak = known["kick_rise"][0] + known["kick_rise"][1] * level(peak_time)
            window = (time >= kick_start) & (time < kick_end)
            rise = window & (time < peak_time)
            decay = window & (time >= peak_time)
            lift = np.zeros_like(time)
            lift[rise] = peak * (time[rise] - kick_start) / 1e-9
            lift[decay] = peak - known["decay_slope"] * np.log1p((time[decay] - peak_time) / known["decay_time"])
            kicked[window] = MIDDLE + level(time[window]) + lift[window]

            # Ccomp follows the pin in KICK, under a ceiling or behind a lag on the ramps
            rising, falling = DECK_RAMPS[name]
            near_end = window & (time >= kick_end - 25e-9)
            if k == rising:
                comp[near_end] = kicked[near_end] - known["threshold"]
            if k == falling:
                comp[near_end] = MIDDLE + level(time[near_end]) + known["lag"]
            end_level = comp[np.searchsorted(time, kick_end - 6e-9)] - MIDDLE
            if k:
                precharge = MIDDLE + end_level + release(end_level)
            comp[(time >= kick_end) & (time < start + edge["ph2_rise"])] = precharge

            # bottom plate: floating at the last level of track until turn-on
            bottom[(time < on) & (time >= start - period + edge["ph1_fall"]) if k else time < on] = held
            track = (time >= on) & (time <= off)
            bottom[track] = level(time[track])

            # Vgs at turn-on by the charge balance, then the parasitic share
            level_on = level(on)
            boot = np.polyval(known["solution"][::-1], level_on)
            vgs_on = (boot + known["share_comp"] * precharge + known["memory"] * (held - level_on)
                      - known["share_par"] * (MIDDLE + level_on))
            gate[track] = MIDDLE + level(time[track]) + vgs_on - known["share_par"] * (level(time[track]) - level_on)
            vgs_at_sample[k] = vgs_on - known["share_par"] * (level(opened) - level_on)
            held = level(off)
            bottom[(time > off) & (time < start + period + edge["ph1e_rise"])] = held

        # Top plate: the reset's charge as PH1E opens, then the input
        # switch's own charge as PH1 opens, which the fit must not take.
        static_levels = np.array([level(k * period + edge["ph1e_fall"]) for k in DECK_STATIC])
        static_fit = np.polyfit(static_levels, [vgs_at_sample[k] for k in DECK_STATIC], 2)
        # On the ramps the kept charge is that of the known instant, and the
        # top plate follows its bottom plate once open.
        ratio = C_S_UNIT * 4 / (C_TOP[name] + C_IN)
        for k in range(24):
            start = k * period
            at_sample = level(start + edge["ph1e_fall"])
            jump = injection(at_sample)
            if k in DECK_VGS_MOVED or k >= 18:
                jump += known["jump_vgs"] * (vgs_at_sample[k] - np.polyval(static_fit, at_sample))
            opened = (time >= start + edge["ph1e_fall"]) & (time < start + period + edge["ph1e_rise"])
            top[opened] = MIDDLE + jump
            if k >= 18:
                slope = sign * DECK_APERTURE[k - 18][1] * edge["aperture_slope"]
                shift = np.polyval(known["aperture"][::-1], at_sample) - (C_TOP[name] + C_IN) * HALF_RESISTANCE[name]
                top[opened] -= ratio * slope * shift
                moving = opened & (time <= start + edge["ph1_fall"])
                top[moving] += ratio * (level(time[moving]) - at_sample)
            top[(time >= start + edge["ph1_fall"]) & (time < start + period + edge["ph1e_rise"])] += 4e-3 + 3e-3 * at_sample

        columns.update({"vin" + name: MIDDLE + level(time), "g" + name: gate, "bot" + name: MIDDLE + bottom,
                        "top" + name: top, "cc" + name: comp, "q" + name: kicked})

        # the fit takes its decay from the first point 2 ns after the kick
        kick_start = 5 * period + (edge["ph2_rise"] - period)
        first = time[time > kick_start + 2e-9][0]
        answers[name] = {"decay_time": known["decay_time"] + first - (kick_start + 1e-9)}

    # VCM node: its own step as PH1E falls, and as it rises the step that
    # makes the three nodes' charge change by the known amount
    vcm = np.full_like(time, MIDDLE)
    for k in range(1, 24):
        rise, fall = k * period + edge["ph1e_rise"], k * period + edge["ph1e_fall"]
        before, after = np.searchsorted(time, rise - 1e-9), np.searchsorted(time, rise + 10e-9)
        moved = 0.0
        for name in "pn":
            moved += ((C_TOP[name] + C_IN) * (columns["top" + name][after] - columns["top" + name][before])
                      - 4 * C_S_UNIT * (columns["bot" + name][after] - columns["bot" + name][before]))
        vcm[time >= rise] += (RISE_CHARGE - moved) / TOP_NETWORK["vcm_c"]
        vcm[time >= fall] += VCM_FALL
    columns["vcm"] = vcm
    kept = time <= end
    return Waves({key: values[kept] for key, values in columns.items()}), answers


def test_switch_fit_recovers_each_half():
    waves, answers = switch_waves()
    timing = model_fit.switch_timing(SWITCH_DECK)
    halves = model_fit.fit_switch(waves, VDD, timing)
    for name, known in (("p", P_SWITCH), ("n", N_SWITCH)):
        half = halves[name]
        share_boot = 1 - known["share_comp"] - known["share_par"]
        assert half["share_par"] == pytest.approx(known["share_par"], rel=1e-6, abs=0)
        assert half["share_comp"] == pytest.approx(known["share_comp"], rel=1e-4, abs=0)
        assert half["memory"] == pytest.approx(known["memory"], rel=1e-4, abs=0)
        assert half["boot"] == pytest.approx(np.array(known["solution"]) / share_boot, rel=1e-4, abs=0)
        assert half["vgs_fit_error"] < 1e-6
        assert half["kick_rise"] == pytest.approx(known["kick_rise"], rel=1e-6, abs=0)
        assert half["decay_slope"] == pytest.approx(known["decay_slope"], rel=1e-3, abs=0)
        assert half["decay_time"] == pytest.approx(answers[name]["decay_time"], rel=1e-2, abs=0)
        assert half["threshold"] == pytest.approx(known["threshold"], rel=1e-6, abs=0)
        assert half["tau_precharge"] == pytest.approx(known["lag"] * 680e-9 / 0.7, rel=1e-6, abs=0)
        assert half["injection"] == pytest.approx(known["injection"], rel=1e-4, abs=1e-9)
        assert half["jump_vgs"] == pytest.approx(known["jump_vgs"], rel=1e-4, abs=0)
        assert half["precharge"] == pytest.approx(known["release"], rel=1e-4, abs=1e-9)


C_S_UNIT = 0.25e-12
C_TOP = {"p": 1.15e-12, "n": 1.12e-12}
C_IN = 0.13e-12
TOP_NETWORK = {"reset": {"p": [math.log(5e-3), -3.0], "n": [math.log(4e-3), -2.0]}, "short": [math.log(1.5e-2), -4.0],
               "c_top": C_TOP, "vcm_c": 2.2e-12}
VCM_FALL, RISE_CHARGE = -0.021, 150e-15
HALF_RESISTANCE = {name: 1 / (math.exp(TOP_NETWORK["reset"][name][0]) + 2 * math.exp(TOP_NETWORK["short"][0]))
                   for name in "pn"}


def test_aperture_fit_recovers_each_half():
    waves, _ = switch_waves()
    timing = model_fit.switch_timing(SWITCH_DECK)
    switch = model_fit.fit_switch(waves, VDD, timing)
    aperture = model_fit.fit_aperture(waves, VDD, timing, 4 * C_S_UNIT, C_IN, TOP_NETWORK, switch)
    for name, known in (("p", P_SWITCH), ("n", N_SWITCH)):
        assert aperture[name]["levels"] == pytest.approx([-0.3, 0.0, 0.3])
        assert aperture[name]["aperture"] == pytest.approx(known["aperture"], rel=1e-3, abs=2e-13)


def test_aperture_fit_needs_both_ramps_at_each_level():
    waves, _ = switch_waves()
    timing = model_fit.switch_timing(SWITCH_DECK)
    switch = model_fit.fit_switch(waves, VDD, timing)
    flat = (waves.time > 20 * 1e-6) & (waves.time < 21.5e-6)
    waves.columns["vinp"] = np.where(flat, MIDDLE, waves["vinp"])
    with pytest.raises(WaveError, match="rising and one falling|too slow"):
        model_fit.fit_aperture(waves, VDD, timing, 4 * C_S_UNIT, C_IN, TOP_NETWORK, switch)


def test_vcm_charge_fit():
    waves, _ = switch_waves()
    timing = model_fit.switch_timing(SWITCH_DECK)
    charge = model_fit.fit_vcm_charge(waves, VDD, timing, 4 * C_S_UNIT, C_IN, TOP_NETWORK)
    assert charge["vcm_fall"] == pytest.approx(VCM_FALL, rel=1e-6, abs=0)
    assert charge["rise_charge"] == pytest.approx(RISE_CHARGE, rel=1e-6, abs=0)


def test_switch_fit_needs_the_whole_run():
    waves, _ = switch_waves(end=23.2e-6)
    with pytest.raises(WaveError, match="ends before"):
        model_fit.fit_switch(waves, VDD, model_fit.switch_timing(SWITCH_DECK))


def test_switch_fit_needs_the_kicked_gates():
    waves, _ = switch_waves()
    del waves.columns["qn"]
    with pytest.raises(WaveError, match="qn"):
        model_fit.fit_switch(waves, VDD, model_fit.switch_timing(SWITCH_DECK))


# ---------------------------------------------------------------- amplifier

GAIN, POLE, CUBIC = 5000.0, 2e3, 2e-6
CM_SLOPE, CM_OFFSET, CM_SQUARE = 3e-5, 2e-5, 1e-6
DENSITY = 10e-9


def amplifier_inputs(gain=GAIN, pole=POLE, commons=(-0.1, -0.05, 0.0, 0.05, 0.1), points=401):
    output = np.linspace(-1.6, 1.6, points)
    rows = []
    for common in commons:
        need = (output / gain + CUBIC * output ** 3 + CM_SLOPE * common * output + CM_OFFSET * common
                + CM_SQUARE * common ** 2)
        output_common = 0.9 + 0.01 * output ** 2
        rows.append(np.column_stack([need, output_common + output / 2, output_common - output / 2,
                                     np.full(points, MIDDLE + common)]))
    transfer = np.vstack(rows)
    frequency = np.logspace(3, 9, 481)
    response = gain / (1 + 1j * frequency / pole)
    # input capacitance 100 fF up to 2 MHz, 150 fF from 4 MHz
    c_in = np.interp(np.log(frequency), np.log([2e6, 4e6]), [100e-15, 150e-15])
    ac = np.column_stack([frequency, response.real, response.imag, c_in])
    noise = np.column_stack([frequency, np.full(frequency.size, DENSITY)])
    log = "dc cm_to_dm 1e-9 0.95 0.9 0.9\nslew 6e6\n"
    return log, transfer, ac, noise


def test_amplifier_fit():
    log, transfer, ac, noise = amplifier_inputs()
    amplifier = model_fit.fit_amplifier(log, transfer, ac, noise, 1e-12, 1.1e-12, 300.0)
    assert amplifier["dc_gain"] == pytest.approx(GAIN, rel=0.02, abs=0)
    need = amplifier["need"]
    assert need[0][1] == pytest.approx(1 / GAIN, rel=1e-3, abs=0)
    assert need[0][3] == pytest.approx(CUBIC, rel=1e-2, abs=0)
    assert need[1][1] == pytest.approx(CM_SLOPE, rel=1e-3, abs=0)
    assert need[1][0] == pytest.approx(CM_OFFSET, rel=1e-3, abs=0)
    assert need[2][0] == pytest.approx(CM_SQUARE, rel=1e-3, abs=0)
    assert amplifier["swing"] == pytest.approx(0.95 * 1.6, rel=1e-6, abs=0)
    assert amplifier["common"] == pytest.approx([0.9, 0.0, 0.01], abs=1e-9)
    assert amplifier["cm_to_dm"] == pytest.approx(2e-8, rel=1e-6, abs=0)

    # c_in is read at the crossing (150 fF there), not at 1 MHz (100 fF)
    beta = 1e-12 / (1.1e-12 + 150e-15)
    assert amplifier["c_in"] == pytest.approx(150e-15, rel=1e-3, abs=0)
    assert amplifier["beta"] == pytest.approx(beta, rel=1e-4, abs=0)
    assert amplifier["crossing_hz"] == pytest.approx(POLE * math.sqrt((beta * GAIN) ** 2 - 1), rel=2e-3, abs=0)
    assert amplifier["unity_hz"] == pytest.approx(GAIN * POLE, rel=2e-3, abs=0)

    # one pole closed in the loop: the band of the closed gain, from 1 kHz to 1 GHz
    closed_gain = GAIN / (1 + beta * GAIN)
    band = POLE * (1 + beta * GAIN)
    power = closed_gain ** 2 * band * (math.atan(1e9 / band) - math.atan(1e3 / band))
    assert amplifier["noise_amplifier"] == pytest.approx(DENSITY * math.sqrt(power), rel=0.02, abs=0)
    assert amplifier["noise_sampled"] == pytest.approx(math.sqrt(model_fit.BOLTZMANN * 300 / (beta * 1e-12)), rel=1e-6, abs=0)


def test_amplifier_fit_needs_a_crossing():
    # enough gain, but the pole at 1 GHz leaves the loop above unity to the end of the sweep
    log, transfer, ac, noise = amplifier_inputs(pole=1e9)
    with pytest.raises(WaveError, match="cross"):
        model_fit.fit_amplifier(log, transfer, ac, noise, 1e-12, 1.1e-12, 300.0)


def test_amplifier_fit_needs_full_sweeps_at_several_common_modes():
    log, transfer, ac, noise = amplifier_inputs(commons=(0.0, 0.05))
    with pytest.raises(WaveError, match="common-mode levels"):
        model_fit.fit_amplifier(log, transfer, ac, noise, 1e-12, 1.1e-12, 300.0)
    log, transfer, ac, noise = amplifier_inputs()
    with pytest.raises(WaveError, match="common-mode levels"):
        model_fit.fit_amplifier(log, transfer[:-30], ac, noise, 1e-12, 1.1e-12, 300.0)
    with pytest.raises(WaveError):
        model_fit.fit_amplifier(log, transfer[:, :3], ac, noise, 1e-12, 1.1e-12, 300.0)


def test_amplifier_fit_bounds_its_residual():
    log, transfer, ac, noise = amplifier_inputs()
    transfer = transfer.copy()
    transfer[1000, 0] += 2e-5
    with pytest.raises(WaveError, match="departs"):
        model_fit.fit_amplifier(log, transfer, ac, noise, 1e-12, 1.1e-12, 300.0)


# ---------------------------------------------------------------- long-record floor

def test_floor_known_spur_and_harmonics_left_out():
    size, carrier = 4096, 401
    index = np.arange(size)
    record = 0.7 * np.sin(2 * math.pi * carrier * index / size)
    # a third harmonic far above the floor, and one spur that is the floor
    record += 1e-3 * np.sin(2 * math.pi * 3 * carrier * index / size)
    record += 2e-5 * np.sin(2 * math.pi * 777 * index / size)
    rest = size // 2 + 1 - 10
    expected = 20 * math.log10(2e-5 / 0.7) - 10 * math.log10(rest)
    assert model_fit.floor_dbc(record, carrier) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("record", [np.zeros(32), np.array([0.0] * 100 + [np.nan] * 100)])
def test_floor_garbled_record_fails(record):
    with pytest.raises(WaveError):
        model_fit.floor_dbc(record, 5)
