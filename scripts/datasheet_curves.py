#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# scripts/datasheet_curves.py : typical performance curves of the datasheet
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.function import conversions  # noqa: E402
from measure.spectrum import RECORD, sfdr_db  # noqa: E402
from measure.waves import WaveError, read  # noqa: E402

FULL_SCALE = 0.8          # differential peak, V
LEVELS = 16              # the switch testbench's levels, VDD/2 - 0.4 V to VDD/2 + 0.4 V on each pin


def axes(pyplot, rows=1, columns=1, height=3.4):
    figure, axis = pyplot.subplots(rows, columns, figsize=(6.4, height), dpi=100)
    return figure, axis


def spectrum_db(record):
    amplitude = np.abs(np.fft.rfft(record - record.mean())) / (record.size / 2)
    return 20 * np.log10(np.maximum(amplitude, 1e-12) / FULL_SCALE)


# ----------------------------------------------------------------------------
# Spectrum at tt, transistors and model
# ----------------------------------------------------------------------------

def spectra(pyplot, run, model, png):
    waves = read(str(run / "spec/sfdr/tt/sfdr.txt"))
    supply = float(np.median(waves["vdda"]))
    falls = conversions(waves, supply)[-RECORD:, 2]
    transistor = waves.at("voutp", falls) - waves.at("voutn", falls)
    long_record = np.loadtxt(model / "model_long_nyquist.txt", ndmin=2)[:, 0]

    figure, (left, right) = axes(pyplot, 1, 2)
    for axis, record, carrier, title in ((left, transistor, 31, "transistors, extracted core"),
                                         (right, long_record, 1983, "model, 4096 samples, noise")):
        level = spectrum_db(record)
        frequency = np.arange(level.size) / record.size * 1e3
        axis.plot(frequency[1:], np.maximum(level[1:], -160), lw=0.6 if record.size > RECORD else 1.0,
                  marker="" if record.size > RECORD else "o", ms=2.5)
        axis.set_ylim(-160, 5)
        axis.set_xlabel("frequency (kHz)")
        axis.set_title(f"{title}\nSFDR {sfdr_db(record, carrier):.1f} dB", fontsize=9)
        axis.grid(True, alpha=0.3)
    left.set_ylabel("level (dBFS)")
    figure.tight_layout()
    figure.savefig(png)


# ----------------------------------------------------------------------------
# Switch Vgs over the input range, with and without Ccomp
# ----------------------------------------------------------------------------

def switch_vgs(log):
    text = log.read_text(errors="replace")
    values = {}
    for side in "pn":
        found = [float(value) for _, value in
                 sorted(re.findall(rf"^vgs{side}(\d\d)\s*=\s*([-0-9.eE+]+)", text, re.MULTILINE))]
        if len(found) != LEVELS:
            raise WaveError(f"{log}: {len(found)} Vgs values of side {side}, {LEVELS} expected")
        values[side] = np.array(found)
    return values


def vgs_curves(pyplot, runs, png):
    pins = 0.5 + 0.8 * np.arange(LEVELS) / (LEVELS - 1)
    figure, axis = axes(pyplot)
    for label, log, style in runs:
        values = switch_vgs(log)
        axis.plot(pins, values["p"] * 1e3, style, label=label, ms=3)
    axis.set_xlabel("pin level at the sampling instant (V)")
    axis.set_ylabel("Vgs of the P switch (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


# ----------------------------------------------------------------------------
# Hold settling after a full-scale step
# ----------------------------------------------------------------------------

def settling(pyplot, run, png):
    waves = read(str(run / "spec/function/tt/function.txt"))
    supply = float(np.median(waves["vdda"]))
    table = conversions(waves, supply)
    length = table[:, 2] - table[:, 1]
    step = int(np.flatnonzero(length > 1.5 * np.median(length))[0])
    rise, fall = table[step, 1], table[step, 2]
    time = np.linspace(rise, rise + 687.5e-9, 600)
    output = waves.at("voutp", time) - waves.at("voutn", time)
    final = float(waves.at("voutp", fall)[0] - waves.at("voutn", fall)[0])

    figure, (top, bottom) = axes(pyplot, 2, 1, 4.4)
    top.plot((time - rise) * 1e9, output, lw=1)
    top.set_ylabel("VOUTP - VOUTN (V)")
    top.grid(True, alpha=0.3)
    bottom.semilogy((time - rise) * 1e9, np.maximum(np.abs(output - final), 1e-7) * 1e3, lw=1)
    bottom.axhline(0.78, color="k", lw=0.8, ls="--")
    bottom.set_ylabel("error to the settled level (mV)")
    bottom.set_xlabel("time after HOLD rises (ns)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


# ----------------------------------------------------------------------------
# Loop gain in hold and in test mode
# ----------------------------------------------------------------------------

def loop_gain(pyplot, hold, test, png):
    figure, (magnitude, phase) = axes(pyplot, 2, 1, 4.4)
    for label, path in (("hold, differential, tt", hold), ("test mode, 10 pF tester load, ss_cold", test)):
        names = path.read_text().split("\n", 1)[0].split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
        frequency, gain, angle = (table[:, names.index(name)] for name in ("frequency", "gain_dm", "phase_dm"))
        magnitude.semilogx(frequency, 20 * np.log10(gain), label=label)
        phase.semilogx(frequency, angle, label=label)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.axhline(0, color="k", lw=0.6)
    magnitude.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description="typical performance curves of the datasheet")
    parser.add_argument("--run", required=True, help="folder of a signoff run of toughsampler.toml")
    parser.add_argument("--core", required=True, help="folder of a signoff run of ts_core.toml")
    parser.add_argument("--with-ccomp", required=True, help="compensation run with Ccomp")
    parser.add_argument("--without-ccomp", required=True, help="compensation run without Ccomp")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    run, out = Path(arguments.run), Path(arguments.out)
    try:
        spectra(pyplot, run, run / "spec/model/tt", out / "spectrum_tt.png")
        vgs_curves(pyplot, [
            ("drawn core, schematic drivers, tt", Path(arguments.core) / "spec/switch/tt/run.log", "o-"),
            ("drawn driver, core with Ccomp, tt", Path(arguments.with_ccomp) / "spec/switch/tt/run.log", "s--"),
            ("drawn driver, core without Ccomp, tt", Path(arguments.without_ccomp) / "spec/switch/tt/run.log", "^:"),
        ], out / "switch_vgs.png")
        settling(pyplot, run, out / "hold_settling.png")
        loop_gain(pyplot, run / "spec/stability/tt/loop_hold.txt", run / "spec/offset/ss_cold/loop_test.txt",
                  out / "loop_gain.png")
    except (WaveError, OSError, ValueError, IndexError) as error:
        raise SystemExit(f"datasheet_curves: {error}")


if __name__ == "__main__":
    main()
