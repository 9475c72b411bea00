# ----------------------------------------------------------------------------
# measure/separation.py : terms of the input-switch Vgs, separated
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .waves import WaveError, crossings, read

SETTLE = 20e-9
BEFORE = 1e-9
CONDITION_LIMIT = 8
CORRELATION_LIMIT = 0.8
SHORTFALL_SPAN = 20e-3


def conversion_table(waves, supply):
    """Per conversion after the first: Vgs and the levels that set it."""
    half = supply / 2
    rises = crossings(waves.time, waves["ph1"], half, "rise")
    samples = crossings(waves.time, waves["ph1e"], half, "fall")
    kick_ends = crossings(waves.time, waves["ph2"], half, "fall")
    rows = []
    for turn_on in rises[1:]:
        later, earlier = samples[samples > turn_on], kick_ends[kick_ends < turn_on]
        if not later.size or not earlier.size:
            continue
        sample, kick_end = later[0], earlier[-1]
        rows.append([
            waves.at("gp", turn_on + SETTLE)[0] - waves.at("botp", turn_on + SETTLE)[0],
            waves.at("gp", sample)[0] - waves.at("botp", sample)[0],
            waves.at("vinp", turn_on + SETTLE)[0],
            waves.at("botp", turn_on - BEFORE)[0],
            waves.at("ccp", turn_on - BEFORE)[0],
            waves.at("vinp", kick_end)[0],
        ])
    if len(rows) < 8:
        raise WaveError(f"{len(rows)} complete conversions, 8 needed")
    return np.array(rows)


def slopes(table):
    """Vgs at the sampling instant against the input, the old bottom plate and the precharge shortfall.

    With the precharge at the input, the input slope holds both the gate-node
    parasitics and Ccomp. A shortfall that does not vary leaves the precharge
    slope out of the fit, and its figure out of the results.
    """
    vgs_sample, inputs, bottoms = table[:, 1], table[:, 2], table[:, 3]
    shortfall = table[:, 5] - table[:, 4]
    columns = [np.ones(len(table)), inputs, bottoms]
    separable = np.ptp(shortfall) > SHORTFALL_SPAN
    if separable:
        columns.append(shortfall)
    basis = np.column_stack(columns)
    spread = basis[:, 1:] - basis[:, 1:].mean(axis=0)
    if abs(np.corrcoef(inputs, bottoms)[0, 1]) > CORRELATION_LIMIT or \
            np.linalg.cond(spread / spread.std(axis=0)) > CONDITION_LIMIT:
        raise WaveError("the input, old bottom plate and precharge levels do not vary independently")
    coefficients, *_ = np.linalg.lstsq(basis, vgs_sample, rcond=None)
    residual = vgs_sample - basis @ coefficients
    found = {"input": coefficients[1], "bottom": coefficients[2]}
    if separable:
        found["precharge"] = -coefficients[3]
    return found, float(np.sqrt(np.mean(residual ** 2)))


def figures(waves):
    supply = float(np.median(waves["vdda"]))
    table = conversion_table(waves, supply)
    found, residual = slopes(table)
    results = {
        "vgs_spread_order_mv": 1e3 * np.ptp(table[:, 1]),
        "vgs_spread_turn_on_mv": 1e3 * np.ptp(table[:, 0]),
        "precharge_short_mv": 1e3 * float((table[:, 5] - table[:, 4]).max()),
        "fit_residual_mv": 1e3 * residual,
    }
    for name, slope in found.items():
        results[f"slope_{name}_mv_per_v"] = 1e3 * slope
    return results


def sine_figures(waves):
    """Spread of Vgs at turn-on and at the sampling instants of a moving input."""
    supply = float(np.median(waves["vdda"]))
    table = conversion_table(waves, supply)
    return {
        "vgs_spread_sine_mv": 1e3 * np.ptp(table[:, 1]),
        "vgs_spread_turn_on_mv": 1e3 * np.ptp(table[:, 0]),
        "precharge_short_mv": 1e3 * float(np.abs(table[:, 5] - table[:, 4]).max()),
    }


def main(arguments):
    modes = {"--order": figures, "--sine": sine_figures}
    if len(arguments) != 2 or arguments[0] not in modes:
        raise SystemExit("usage: python3 -m measure.separation --order|--sine WAVEFORM_FILE")
    try:
        results = modes[arguments[0]](read(arguments[1]))
    except (WaveError, ValueError) as error:
        raise SystemExit(f"separation: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
