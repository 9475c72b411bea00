#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# scripts/plot_spectrum.py : spectrum plot of the sfdr testbench record
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.function import conversions  # noqa: E402
from measure.spectrum import RECORD, sfdr_db  # noqa: E402
from measure.waves import read  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waves", help="sfdr.txt written by benches/sfdr.sp")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--bin", type=int, default=31)
    parser.add_argument("--title", default="")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    waves = read(arguments.waves)
    supply = float(np.median(waves["vdda"]))
    falls = conversions(waves, supply)[-RECORD:, 2]
    record = waves.at("voutp", falls) - waves.at("voutn", falls)
    spectrum = np.abs(np.fft.rfft(record - record.mean())) / (RECORD / 2)
    full_scale = 0.8
    level = 20 * np.log10(np.maximum(spectrum, 1e-12) / full_scale)
    sfdr = sfdr_db(record, arguments.bin)

    figure, axis = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.stem(np.arange(level.size)[1:] / RECORD * 1e3, np.maximum(level[1:], -130), basefmt=" ", bottom=-130)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_ylim(-130, 5)
    axis.grid(True, alpha=0.3)
    axis.set_title(f"{arguments.title}  SFDR {sfdr:.1f} dB".strip())
    figure.tight_layout()
    figure.savefig(arguments.png)
    print(f"sfdr_db = {sfdr:.2f}")


if __name__ == "__main__":
    main()
