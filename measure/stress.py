# ----------------------------------------------------------------------------
# measure/stress.py : largest sustained and transient device voltages
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .netlist import NetlistError, mosfets
from .waves import WaveError, read

HOLD_TIME = 5e-9
GRID = 0.1e-9
STEADY_LIMIT = 1.98
EDGE_LIMIT = 2.2
# pairs within a millivolt of a limit, such as a gate swung rail to rail, are
# not listed
RESOLUTION = 1e-3
TOP = ("xdut.xsampler", "ts_sampler",
       ["vdda", "0", "pinp", "pinn", "voutp", "voutn", "test", "atp", "atn",
        "xdut.ph1e", "xdut.ph1", "xdut.ph2", "xdut.phr", "voutp", "voutn"])


def sustained(time, values, hold=HOLD_TIME, grid=GRID):
    """The largest value that the signal keeps for at least the hold time."""
    uniform = np.arange(time[0], time[-1], grid)
    if uniform.size * grid < hold:
        raise WaveError("the run is shorter than the hold time")
    resampled = np.interp(uniform, time, values)
    width = int(round(hold / grid))
    windows = np.lib.stride_tricks.sliding_window_view(resampled, width)
    return float(windows.min(axis=1).max())


def voltage(waves, node):
    return np.zeros_like(waves.time) if node == "0" else waves[f"v({node})"]


def figures(waves, devices):
    """Worst sustained and worst edge stress, and every terminal pair over a limit."""
    worst_steady, worst_edge = (0.0, ""), (0.0, "")
    over = []
    for name, drain, gate, source, _ in devices:
        d, g, s = voltage(waves, drain), voltage(waves, gate), voltage(waves, source)
        for label, difference in (("gs", g - s), ("gd", g - d), ("ds", d - s)):
            magnitude = np.abs(difference)
            steady, edge = sustained(waves.time, magnitude), float(magnitude.max())
            worst_steady = max(worst_steady, (steady, f"{name} {label}"))
            worst_edge = max(worst_edge, (edge, f"{name} {label}"))
            if steady > STEADY_LIMIT + RESOLUTION or edge > EDGE_LIMIT + RESOLUTION:
                over.append((f"{name} {label}", steady, edge))
    if not devices:
        raise WaveError("no device to check")
    return worst_steady, worst_edge, over


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m measure.stress WAVEFORM_FILE TOP_NETLIST")
    try:
        devices = mosfets(arguments[1], TOP)
        (steady, steady_at), (edge, edge_at), over = figures(read(arguments[0]), devices)
    except (WaveError, NetlistError) as error:
        raise SystemExit(f"stress: {error}")
    print(f"devices checked: {len(devices)}")
    for pair, pair_steady, pair_edge in over:
        print(f"over {STEADY_LIMIT} V sustained or {EDGE_LIMIT} V at an edge: {pair} "
              f"sustained {pair_steady:.3f} V, edge {pair_edge:.3f} V")
    print(f"worst sustained: {steady_at}")
    print(f"worst edge: {edge_at}")
    print(f"steady_v = {steady:.4f}")
    print(f"edge_v = {edge:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
