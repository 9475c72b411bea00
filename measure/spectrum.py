# ----------------------------------------------------------------------------
# measure/spectrum.py : SFDR of held samples of a coherent sine
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .function import conversions
from .waves import WaveError, read

RECORD = 64


def sfdr_db(samples, carrier_bin):
    """SFDR of a coherently sampled record: carrier power over the largest other bin."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise WaveError("the record must be a finite one-dimensional array of at least 8 samples")
    if not 0 < carrier_bin < samples.size // 2:
        raise WaveError(f"carrier bin {carrier_bin} is not inside the first Nyquist zone")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spurs = np.delete(power[1:], carrier_bin - 1)
    if power[carrier_bin] <= 0 or spurs.max() >= power[carrier_bin]:
        raise WaveError("the carrier is not the largest tone of the record")
    return 10 * np.log10(power[carrier_bin] / max(spurs.max(), 1e-300))


def harmonic_dbc(samples, carrier_bin, order):
    """Level of a harmonic against the carrier, folded into the first Nyquist zone."""
    samples = np.asarray(samples, dtype=float)
    size = samples.size
    folded = (order * carrier_bin) % size
    folded = min(folded, size - folded)
    if folded in (0, carrier_bin):
        raise WaveError(f"harmonic {order} folds onto the carrier or DC")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    return 10 * np.log10(max(power[folded], 1e-300) / power[carrier_bin])


def figures(waves, carrier_bin):
    supply = float(np.median(waves["vdda"]))
    samples, _, falls = conversions(waves, supply).T
    if len(falls) < RECORD:
        raise WaveError(f"{len(falls)} held samples, {RECORD} needed")
    falls, samples = falls[-RECORD:], samples[-RECORD:]
    record = waves.at("voutp", falls) - waves.at("voutn", falls)
    vgs = np.concatenate([waves.at("gp", samples) - waves.at("botp", samples),
                          waves.at("gn", samples) - waves.at("botn", samples)])
    return {
        "sfdr_db": sfdr_db(record, carrier_bin),
        "hd2_dbc": harmonic_dbc(record, carrier_bin, 2),
        "hd3_dbc": harmonic_dbc(record, carrier_bin, 3),
        "vgs_spread_sine_mv": 1e3 * np.ptp(vgs),
    }


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m measure.spectrum WAVEFORM_FILE CARRIER_BIN")
    try:
        results = figures(read(arguments[0]), int(arguments[1]))
    except (WaveError, ValueError) as error:
        raise SystemExit(f"spectrum: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
