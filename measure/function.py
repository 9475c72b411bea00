# ----------------------------------------------------------------------------
# measure/function.py : figures of the whole-circuit function testbench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .waves import WaveError, crossings, read

LEVELS = 16
RANGE_LEVELS = 3
RAIL_MARGIN = 0.05


def conversions(waves, supply):
    """One record a sampling instant: times of sampling, HOLD rise and HOLD fall."""
    half = supply / 2
    samples = crossings(waves.time, waves["ph1e"], half, "fall")
    rises = crossings(waves.time, waves["hold"], half, "rise")
    falls = crossings(waves.time, waves["hold"], half, "fall")
    found = []
    for sample in samples:
        later = rises[rises > sample]
        if not later.size:
            break
        rise = later[0]
        after = falls[falls > rise]
        if not after.size:
            break
        found.append((sample, rise, after[0]))
    if not found:
        raise WaveError("no complete conversion in the run")
    return np.array(found)


def average_power(waves, start, stop, supplies):
    """Mean power drawn from the given (voltage, current) vectors between two times."""
    inside = waves.time[(waves.time > start) & (waves.time < stop)]
    grid = np.concatenate([[start], inside, [stop]])
    power = sum(-waves.at(voltage, grid) * waves.at(current, grid) for voltage, current in supplies)
    return np.trapezoid(power, grid) / (stop - start)


def step_settling(waves, rises, falls, index, nominal):
    """Differential output at the nominal HOLD fall against the end of the extended hold."""
    settled = waves.at("voutp", falls[index]) - waves.at("voutn", falls[index])
    short = waves.at("voutp", rises[index] + nominal) - waves.at("voutn", rises[index] + nominal)
    return abs(float(short[0]) - float(settled[0]))


def logic_figures(waves):
    """Power, phase non-overlap and one held sample with the phase generator as kit transistors."""
    supply = float(np.median(waves["vdda"]))
    table = conversions(waves, supply)
    if len(table) < 3:
        raise WaveError(f"the transistor-logic run made {len(table)} conversions, 3 needed")
    samples, rises, falls = table.T
    power = average_power(waves, rises[1], rises[2], [("vdda", "ivdda"), ("vddd", "ivddd")])

    half = supply / 2
    ph1_rises = crossings(waves.time, waves["ph1"], half, "rise")
    ph1_falls = crossings(waves.time, waves["ph1"], half, "fall")
    ph2_rises = crossings(waves.time, waves["ph2"], half, "rise")
    ph2_falls = crossings(waves.time, waves["ph2"], half, "fall")
    # At each rise of one phase, the time since the other fell, negative while
    # the other is still high
    gaps = []
    for rises_of_one, falls_of_other, other in ((ph2_rises, ph1_falls, "ph1"), (ph1_rises, ph2_falls, "ph2")):
        for rise in rises_of_one:
            if waves.at(other, rise)[0] > half:
                later = falls_of_other[falls_of_other > rise]
                gaps.append(rise - (later[0] if later.size else waves.time[-1]))
            else:
                earlier = falls_of_other[falls_of_other < rise]
                if earlier.size:
                    gaps.append(rise - earlier[-1])
    if len(gaps) < 4:
        raise WaveError("too few PH1 and PH2 edges in the transistor-logic run")
    early = [fall - sample for fall, sample in zip(ph1_falls[:len(samples)], samples)]
    if min(early) <= 0:
        raise WaveError("PH1 fell before PH1E in the transistor-logic run")

    vin = waves.at("srcp", samples[2]) - waves.at("srcn", samples[2])
    vout = waves.at("voutp", falls[2]) - waves.at("voutn", falls[2])
    return {
        "power_uw": 1e6 * power,
        "phase_gap_ns": 1e9 * min(gaps),
        "logic_held_error_mv": 1e3 * abs(float(vout[0] - vin[0])),
    }


def figures(waves):
    supply = float(np.median(waves["vdda"]))
    table = conversions(waves, supply)
    samples, rises, falls = table.T
    lengths = falls - rises
    nominal = float(np.median(lengths))
    extended = np.nonzero(lengths > 2 * nominal)[0]
    if extended.size != 3:
        raise WaveError(f"expected three extended holds, found {extended.size}")
    step = int(extended[0])
    if step < LEVELS:
        raise WaveError(f"only {step} conversions before the extended hold, {LEVELS} needed")
    levels = np.arange(step - LEVELS, step)

    vin = waves.at("srcp", samples) - waves.at("srcn", samples)
    vout = waves.at("voutp", falls) - waves.at("voutn", falls)
    error = vout - vin

    # Held output against the sampled input
    pins = np.stack([waves.at("srcp", samples), waves.at("srcn", samples)])
    if np.any(np.abs(pins[:, levels] - supply / 2) > 0.45):
        raise WaveError("a level conversion has a pin outside the input range")
    held_error = np.max(np.abs(error[levels]))

    # Switch Vgs at the sampling instant
    vgs_p = waves.at("gp", samples[levels]) - waves.at("botp", samples[levels])
    vgs_n = waves.at("gn", samples[levels]) - waves.at("botn", samples[levels])
    spread = max(np.ptp(vgs_p), np.ptp(vgs_n))

    # Compensation precharge at the turn-on before the highest level
    turn_ons = crossings(waves.time, waves["ph1"], supply / 2, "rise")
    top = levels[np.argmax(pins[0, levels])]
    turn_on = turn_ons[turn_ons < samples[top]][-1]
    before = turn_on - 1e-9
    precharge = waves.at("ccp", before) - waves.at("vinp", before)

    # Full-scale step against the extended hold
    settling = step_settling(waves, rises, falls, step, nominal)

    # Rail cases and the sample after each
    at_rail = (pins < RAIL_MARGIN) | (pins > supply - RAIL_MARGIN)
    rails = [index for index in range(step + 1, extended[1]) if at_rail[:, index].sum() == 1]
    if len(rails) != 4:
        raise WaveError(f"expected four rail cases after the step, found {len(rails)}")
    sign_errors = sum(np.sign(vout[index]) != np.sign(vin[index]) for index in rails)
    next_error = max(abs(error[index + 1]) for index in rails)

    # Both ends of the input common-mode range
    range_errors, range_settling, range_common = [], [], []
    for end in extended[1:]:
        segment = np.arange(end - RANGE_LEVELS, end)
        if segment[0] <= rails[-1] + 1:
            raise WaveError("a common-mode range segment overlaps the rail cases")
        common = (pins[0, segment] + pins[1, segment]) / 2
        if np.ptp(common) > 1e-3 or np.any(np.abs(pins[:, segment] - common) > 0.45):
            raise WaveError("a common-mode range segment has an uneven common mode or a pin out of range")
        range_common.append(float(common.mean() - supply / 2))
        range_errors.append(float(np.max(np.abs(error[segment]))))
        range_settling.append(step_settling(waves, rises, falls, int(end), nominal))
    if not (range_common[0] > 0.05 and range_common[1] < -0.05):
        raise WaveError("expected the high end of the common-mode range before the low end")

    # Test mode entered from grounded pins, read at the end of the run
    test_on = crossings(waves.time, waves["testpin"], supply / 2, "rise")
    if test_on.size != 1 or waves.time[-1] - test_on[0] < 2e-6:
        raise WaveError("expected one rise of TEST at least 2 us before the end of the run")
    common = (waves["voutp"][-1] + waves["voutn"][-1]) / 2
    entry = abs(common - supply / 2)

    return {
        "held_error_mv": 1e3 * held_error,
        "vgs_spread_mv": 1e3 * spread,
        "vgs_min_v": float(min(vgs_p.min(), vgs_n.min())),
        "ccomp_precharge_mv": 1e3 * float(precharge[0]),
        "settling_error_mv": 1e3 * settling,
        "rail_sign_errors": int(sign_errors),
        "rail_next_error_mv": 1e3 * next_error,
        "range_error_mv": 1e3 * max(range_errors),
        "range_settling_mv": 1e3 * max(range_settling),
        "range_high_error_mv": 1e3 * range_errors[0],
        "range_low_error_mv": 1e3 * range_errors[1],
        "test_entry_cm_mv": 1e3 * entry,
    }


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m measure.function WAVEFORM_FILE LOGIC_WAVEFORM_FILE")
    try:
        results = figures(read(arguments[0]))
        results.update(logic_figures(read(arguments[1])))
    except WaveError as error:
        raise SystemExit(f"function: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
