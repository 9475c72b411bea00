# ----------------------------------------------------------------------------
# measure/function.py : figures of the whole-circuit function testbench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .waves import WaveError, crossings, read

LEVELS = 16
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


def figures(waves):
    supply = float(np.median(waves["vdda"]))
    table = conversions(waves, supply)
    samples, rises, falls = table.T
    lengths = falls - rises
    nominal = float(np.median(lengths))
    extended = np.nonzero(lengths > 2 * nominal)[0]
    if extended.size != 1:
        raise WaveError(f"expected one extended hold, found {extended.size}")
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
    at_nominal = rises[step] + nominal
    settled = waves.at("voutp", falls[step]) - waves.at("voutn", falls[step])
    short = waves.at("voutp", at_nominal) - waves.at("voutn", at_nominal)
    settling = abs(short - settled)

    # Rail cases and the sample after each
    at_rail = (pins < RAIL_MARGIN) | (pins > supply - RAIL_MARGIN)
    rails = [index for index in range(step + 1, len(samples)) if at_rail[:, index].sum() == 1]
    if len(rails) != 4:
        raise WaveError(f"expected four rail cases after the step, found {len(rails)}")
    if rails[-1] + 1 >= len(samples):
        raise WaveError("the last rail case has no next sample")
    sign_errors = sum(np.sign(vout[index]) != np.sign(vin[index]) for index in rails)
    next_error = max(abs(error[index + 1]) for index in rails)

    # Supply power over one conversion
    start, stop = rises[levels[LEVELS // 2]], rises[levels[LEVELS // 2] + 1]
    inside = waves.time[(waves.time > start) & (waves.time < stop)]
    grid = np.concatenate([[start], inside, [stop]])
    power = -(waves.at("vdda", grid) * waves.at("ivdda", grid) + waves.at("vddd", grid) * waves.at("ivddd", grid))
    energy = np.trapezoid(power, grid)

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
        "settling_error_mv": 1e3 * float(settling[0]),
        "rail_sign_errors": int(sign_errors),
        "rail_next_error_mv": 1e3 * next_error,
        "power_uw": 1e6 * energy / (stop - start),
        "test_entry_cm_mv": 1e3 * entry,
    }


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: python3 -m measure.function WAVEFORM_FILE")
    try:
        results = figures(read(arguments[0]))
    except WaveError as error:
        raise SystemExit(f"function: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
