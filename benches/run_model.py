#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_model.py : model parameters from the blocks, then its spectra
# ----------------------------------------------------------------------------
"""Fits the real-number model to this corner's blocks and prints its SFDR.

A command bench of signoff. The block decks run on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in $SIGNOFF_DIR, the parameters are fitted there, and the
model is built with Verilator and run on the records below. Nothing is kept
from one run to the next.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

from spice_runs import ROOT, corner_files, join, run_all

sys.path.insert(0, str(ROOT))
from measure import model_fit  # noqa: E402
from measure.spectrum import harmonic_dbc, sfdr_db  # noqa: E402
from measure.waves import WaveError, read  # noqa: E402

DECKS = ("model_track", "model_switch", "model_ota")
OUTPUTS = {
    "model_switch": ["model_switch.txt"],
    "model_ota": ["model_ota_dc.txt", "model_ota_ac.txt", "model_ota_noise.txt"],
}
SOURCES = ["rtl/ts_phase.sv", "model/ts_sampler.sv", "model/ts_sampler_tb.sv"]
TERMS = 6                # polynomial terms of the model (ts_sampler_common::TERMS)

# name, samples, carrier bin, noise seed; the transistor sfdr testbench has
# no noise, so the record compared with it has none either
RECORDS = (
    ("compare", 64, 31, 0),
    ("long_nyquist", 4096, 1983, 11),
    ("long_low", 4096, 401, 21),
)


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner(header):
    text = header.read_text()
    supply = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    temperature = re.search(r"^\.temp\s+([0-9.eE+-]+)", text, re.MULTILINE)
    if not supply or not temperature:
        sys.exit("run_model: the corner header gives no supply or temperature")
    return float(supply.group(1)), float(temperature.group(1)) + 273.15


# ----------------------------------------------------------------------------
# Parameter package
# ----------------------------------------------------------------------------

def array(values):
    return "'{" + ", ".join(f"{value:.12e}" for value in values) + "}"


def terms(values):
    """Polynomial coefficients padded to the model's fixed number of terms."""
    values = list(values)
    if len(values) > TERMS:
        sys.exit(f"run_model: a polynomial of {len(values)} terms, the model takes {TERMS}")
    return array(values + [0.0] * (TERMS - len(values)))


def pair(halves, key, pad=True):
    """One array a half, of polynomial coefficients unless pad is False."""
    form = terms if pad else array
    return "'{" + form(halves["p"][key]) + ", " + form(halves["n"][key]) + "}"


def sides(halves, key):
    """One value a half."""
    return array([halves["p"][key], halves["n"][key]])


def package(vdd, track, switch, amplifier):
    halves = track["halves"]
    width = (model_fit.CONDUCTANCE_ORDER[0] + 1) * (model_fit.CONDUCTANCE_ORDER[1] + 1)
    lines = [
        "// ts_model_parameters.sv : written by benches/run_model.py for this run",
        "`timescale 1ns/1fs",
        "package ts_model_parameters;",
        f"    localparam real VCM             = {vdd / 2:.12e};",
        f"    localparam real SOURCE_OHM      = {model_fit.SOURCE_OHM:.12e};",
        f"    localparam real VGS_REFERENCE   = {model_fit.VGS_REFERENCE * vdd:.12e};",
        f"    localparam int  G_LEVEL_ORDER   = {model_fit.CONDUCTANCE_ORDER[0]};",
        f"    localparam int  G_DRIVE_ORDER   = {model_fit.CONDUCTANCE_ORDER[1]};",
        f"    localparam real CONDUCTANCE [2][{width}] = {pair(halves, 'conductance', pad=False)};",
        f"    localparam real CAPACITANCE [2][{TERMS}] = {pair(halves, 'capacitance')};",
        f"    localparam real BOOT [2][{TERMS}] = {pair(switch, 'boot')};",
        f"    localparam real PRECHARGE [2][{TERMS}] = {pair(switch, 'precharge')};",
        f"    localparam real INJECTION [2][{TERMS}] = {pair(switch, 'injection')};",
        f"    localparam real SHARE_COMP [2] = {sides(switch, 'share_comp')};",
        f"    localparam real SHARE_PAR [2] = {sides(switch, 'share_par')};",
        f"    localparam real MEMORY [2] = {sides(switch, 'memory')};",
        f"    localparam real JUMP_VGS [2] = {sides(switch, 'jump_vgs')};",
        f"    localparam real KICK_RISE [2][{TERMS}] = {pair(switch, 'kick_rise')};",
        f"    localparam real DECAY_REFERENCE [2] = {sides(switch, 'decay_reference')};",
        f"    localparam real DECAY_SLOPE [2] = {sides(switch, 'decay_slope')};",
        f"    localparam real DECAY_TIME [2] = {sides(switch, 'decay_time')};",
        f"    localparam real VTH_PRECHARGE [2] = {sides(switch, 'threshold')};",
        f"    localparam real TAU_PRECHARGE [2] = {sides(switch, 'tau_precharge')};",
        f"    localparam real C_TOP           = {track['c_top']:.12e};",
        f"    localparam real C_S             = {track['c_s']:.12e};",
        f"    localparam real BETA            = {amplifier['beta']:.12e};",
        f"    localparam real UNITY_HZ        = {amplifier['unity_hz']:.12e};",
        f"    localparam real SLEW            = {amplifier['slew']:.12e};",
        f"    localparam real SWING           = {amplifier['swing']:.12e};",
        f"    localparam real NEED [{TERMS}] = {terms(amplifier['need'])};",
        f"    localparam real COMMON [{TERMS}] = {terms(amplifier['common'])};",
        f"    localparam real CM_TO_DM        = {amplifier['cm_to_dm']:.12e};",
        f"    localparam real NOISE_SAMPLED   = {amplifier['noise_sampled']:.12e};",
        f"    localparam real NOISE_AMPLIFIER = {amplifier['noise_amplifier']:.12e};",
        "endpackage",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Verilator
# ----------------------------------------------------------------------------

def build(folder, parameters):
    objects = folder / "model_build"
    command = ["verilator", "--binary", "-j", "2", "--timescale", "1ns/1fs", "-Wno-fatal",
               "--top-module", "ts_sampler_tb", "--Mdir", str(objects), "-o", "ts_sampler_tb",
               str(parameters)] + [str(ROOT / source) for source in SOURCES]
    with open(folder / "verilator.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    binary = objects / "ts_sampler_tb"
    if status != 0 or not binary.is_file():
        sys.exit(f"run_model: Verilator failed, see {folder / 'verilator.log'}")
    return binary


def run_records(folder, binary):
    runs = []
    for name, samples, carrier, seed in RECORDS:
        out = folder / f"model_{name}.txt"
        command = [str(binary), f"+samples={samples}", f"+bin={carrier}", f"+noise={int(seed > 0)}",
                   f"+seed={seed}", f"+out={out}"]
        log = open(folder / f"model_{name}.log", "w")
        runs.append((name, samples, carrier, out,
                     subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT), log))
    records = {}
    for name, samples, carrier, out, process, log in runs:
        process.wait()
        log.close()
        if process.returncode != 0 or not out.is_file():
            sys.exit(f"run_model: the {name} record failed, see {folder / f'model_{name}.log'}")
        table = np.loadtxt(out, ndmin=2)
        if table.shape != (samples, 3) or not np.all(np.isfinite(table)):
            sys.exit(f"run_model: the {name} record holds {table.shape[0]} rows, {samples} expected")
        records[name] = (table, carrier)
    return records


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def evaluate(folder, vdd, kelvin):
    """Fits, builds and runs the model on the block results in a folder."""
    try:
        track = model_fit.fit_track((folder / "model_track.log").read_text(errors="replace"), vdd)
        switch = model_fit.fit_switch(read(str(folder / "model_switch.txt")), vdd)
        ota_log = (folder / "model_ota.log").read_text(errors="replace")
        amplifier = model_fit.fit_amplifier(
            ota_log,
            np.loadtxt(folder / "model_ota_dc.txt", skiprows=1, ndmin=2),
            np.loadtxt(folder / "model_ota_ac.txt", skiprows=1, ndmin=2),
            np.loadtxt(folder / "model_ota_noise.txt", skiprows=1, ndmin=2),
            track["c_s"], track["c_top"], kelvin)
        amplifier["slew"] = float(model_fit.tagged(ota_log, "slew", 1)[0, 0])
    except (WaveError, ValueError) as error:
        sys.exit(f"run_model: {error}")

    parameters = folder / "ts_model_parameters.sv"
    parameters.write_text(package(vdd, track, switch, amplifier))
    records = run_records(folder, build(folder, parameters))

    try:
        compare, carrier = records["compare"]
        long_figures = {name: sfdr_db(records[name][0][:, 0], records[name][1])
                        for name in ("long_nyquist", "long_low")}
        figures = {
            "sfdr_db": sfdr_db(compare[:, 0], carrier),
            "hd2_dbc": harmonic_dbc(compare[:, 0], carrier, 2),
            "hd3_dbc": harmonic_dbc(compare[:, 0], carrier, 3),
            "sfdr_long_db": min(long_figures.values()),
            "sfdr_long_nyquist_db": long_figures["long_nyquist"],
            "sfdr_long_low_db": long_figures["long_low"],
            "vgs_spread_sine_mv": 1e3 * np.ptp(compare[:, 1:]),
            "tau_track_ps": 1e12 * track["halves"]["p"]["tau_middle"],
            "tau_fit_error_ps": 1e12 * max(half["tau_error"] for half in track["halves"].values()),
            "vgs_fit_error_mv": 1e3 * max(half["vgs_fit_error"] for half in switch.values()),
            "unity_mhz": 1e-6 * amplifier["unity_hz"],
            "slew_v_per_us": 1e-6 * amplifier["slew"],
            "dc_gain_db": 20 * math.log10(amplifier["dc_gain"]),
            "noise_uv": 1e6 * math.sqrt(2 * amplifier["noise_sampled"] ** 2 + amplifier["noise_amplifier"] ** 2),
        }
    except WaveError as error:
        sys.exit(f"run_model: {error}")
    return figures


def main():
    header, netlist, folder = corner_files()
    vdd, kelvin = corner(header)
    decks = {name: join(name, folder, header, netlist) for name in DECKS}
    run_all(DECKS, folder, decks, OUTPUTS)
    for name, value in evaluate(folder, vdd, kelvin).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
