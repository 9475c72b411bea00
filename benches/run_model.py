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
    """One array a half, of polynomial coefficients unless pad is False; key None takes the halves' own values."""
    form = terms if pad else array
    p, n = (halves["p"], halves["n"]) if key is None else (halves["p"][key], halves["n"][key])
    return "'{" + form(p) + ", " + form(n) + "}"


def sides(halves, key):
    """One value a half."""
    return array([halves["p"][key], halves["n"][key]])


def package(vdd, track, top, switch, aperture, amplifier):
    halves = track["halves"]
    width = (model_fit.CONDUCTANCE_ORDER[0] + 1) * (model_fit.CONDUCTANCE_ORDER[1] + 1)
    need = "'{" + ", ".join(terms(row) for row in amplifier["need"]) + "}"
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
        f"    localparam real APERTURE [2][{TERMS}] = {pair(aperture, 'aperture')};",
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
        f"    localparam real C_TOP [2] = {array([top['c_top']['p'], top['c_top']['n']])};",
        f"    localparam real C_S             = {track['c_s']:.12e};",
        f"    localparam real C_IN            = {amplifier['c_in']:.12e};",
        f"    localparam real G_RESET [2][{TERMS}] = {pair(top['reset'], None)};",
        f"    localparam real G_SHORT [{TERMS}] = {terms(top['short'])};",
        f"    localparam real TOP_RANGE [2] = {array(top['range'])};",
        f"    localparam real VCM_OFFSET      = {top['vcm_offset']:.12e};",
        f"    localparam real VCM_G           = {top['vcm_g']:.12e};",
        f"    localparam real VCM_C           = {top['vcm_c']:.12e};",
        f"    localparam real VCM_FALL        = {top['vcm_fall']:.12e};",
        f"    localparam real RISE_CHARGE     = {top['rise_charge']:.12e};",
        f"    localparam real BETA            = {amplifier['beta']:.12e};",
        f"    localparam real UNITY_HZ        = {amplifier['unity_hz']:.12e};",
        f"    localparam real SLEW            = {amplifier['slew']:.12e};",
        f"    localparam real SWING           = {amplifier['swing']:.12e};",
        f"    localparam int  NEED_CM_TERMS   = {len(amplifier['need'])};",
        f"    localparam real NEED [{len(amplifier['need'])}][{TERMS}] = {need};",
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
    command = ["verilator", "--binary", "-j", "2", "--timescale", "1ns/1fs",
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
        if table.shape != (samples, 4) or not np.all(np.isfinite(table)):
            sys.exit(f"run_model: the {name} record holds {table.shape[0]} rows, {samples} expected")
        records[name] = (table, carrier)
    return records


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def evaluate(folder, vdd, kelvin):
    """Fits, builds and runs the model on the block results in a folder."""
    try:
        track_log = (folder / "model_track.log").read_text(errors="replace")
        track = model_fit.fit_track(track_log, vdd)
        top = model_fit.fit_top(track_log, vdd)
        timing = model_fit.switch_timing((folder / "model_switch.run.sp").read_text())
        switch_waves = read(str(folder / "model_switch.txt"))
        switch = model_fit.fit_switch(switch_waves, vdd, timing)
        ota_log = (folder / "model_ota.log").read_text(errors="replace")
        c_top = (top["c_top"]["p"] + top["c_top"]["n"]) / 2
        amplifier = model_fit.fit_amplifier(
            ota_log,
            np.loadtxt(folder / "model_ota_dc.txt", skiprows=1, ndmin=2),
            np.loadtxt(folder / "model_ota_ac.txt", skiprows=1, ndmin=2),
            np.loadtxt(folder / "model_ota_noise.txt", skiprows=1, ndmin=2),
            track["c_s"], c_top, kelvin)
        amplifier["slew"] = float(model_fit.tagged(ota_log, "slew", 1)[0, 0])
        aperture = model_fit.fit_aperture(switch_waves, vdd, timing, track["c_s"], amplifier["c_in"], top, switch)
        top.update(model_fit.fit_vcm_charge(switch_waves, vdd, timing, track["c_s"], amplifier["c_in"], top))
    except (WaveError, ValueError) as error:
        sys.exit(f"run_model: {error}")

    parameters = folder / "ts_model_parameters.sv"
    parameters.write_text(package(vdd, track, top, switch, aperture, amplifier))
    records = run_records(folder, build(folder, parameters))

    try:
        compare, carrier = records["compare"]
        long_names = ("long_nyquist", "long_low")
        long_figures = {}
        for name in long_names:
            samples, carrier_bin = records[name][0][:, 0], records[name][1]
            long_figures[name] = {
                "sfdr": sfdr_db(samples, carrier_bin),
                "hd2": harmonic_dbc(samples, carrier_bin, 2),
                "hd3": harmonic_dbc(samples, carrier_bin, 3),
                "floor": model_fit.floor_dbc(samples, carrier_bin),
            }
        figures = {
            "sfdr_db": sfdr_db(compare[:, 0], carrier),
            "hd2_dbc": harmonic_dbc(compare[:, 0], carrier, 2),
            "hd3_dbc": harmonic_dbc(compare[:, 0], carrier, 3),
            "sfdr_long_db": min(figure["sfdr"] for figure in long_figures.values()),
            "hd2_long_dbc": max(figure["hd2"] for figure in long_figures.values()),
            "hd3_long_dbc": max(figure["hd3"] for figure in long_figures.values()),
            "floor_long_dbc": max(figure["floor"] for figure in long_figures.values()),
        }
        for name in long_names:
            for key in ("sfdr", "hd2", "hd3", "floor"):
                unit = "db" if key == "sfdr" else "dbc"
                figures[f"{key}_{name}_{unit}"] = long_figures[name][key]
        figures.update({
            "vgs_spread_sine_mv": 1e3 * np.ptp(compare[:, 1:3]),
            "top_cm_spread_mv": 1e3 * np.ptp(compare[:, 3]),
            "top_cm_end_mv": 1e3 * compare[-1, 3],
            "tau_track_ps": 1e12 * track["halves"]["p"]["tau_middle"],
            "tau_fit_error_ps": 1e12 * max(half["tau_error"] for half in track["halves"].values()),
            "vgs_fit_error_mv": 1e3 * max(half["vgs_fit_error"] for half in switch.values()),
            "aperture_p_ps": 1e12 * aperture["p"]["aperture"][0],
            "aperture_n_ps": 1e12 * aperture["n"]["aperture"][0],
            "aperture_spread_ps": 1e12 * max(np.ptp(half["instants"]) for half in aperture.values()),
            "reset_p_ohm": math.exp(-top["reset"]["p"][0]),
            "reset_n_ohm": math.exp(-top["reset"]["n"][0]),
            "short_ohm": math.exp(-top["short"][0]),
            "top_fit_error_pct": 100 * top["conductance_error"],
            "c_top_p_ff": 1e15 * top["c_top"]["p"],
            "c_top_n_ff": 1e15 * top["c_top"]["n"],
            "vcm_kohm": 1e-3 / top["vcm_g"],
            "vcm_pf": 1e12 * top["vcm_c"],
            "vcm_fall_mv": 1e3 * top["vcm_fall"],
            "rise_charge_fc": 1e15 * top["rise_charge"],
            "unity_mhz": 1e-6 * amplifier["unity_hz"],
            "c_in_ff": 1e15 * amplifier["c_in"],
            "slew_v_per_us": 1e-6 * amplifier["slew"],
            "dc_gain_db": 20 * math.log10(amplifier["dc_gain"]),
            "need_fit_error_uv": 1e6 * amplifier["need_error"],
            "noise_uv": 1e6 * math.sqrt(2 * amplifier["noise_sampled"] ** 2 + amplifier["noise_amplifier"] ** 2),
        })
    except WaveError as error:
        sys.exit(f"run_model: {error}")
    return figures


def main():
    header, netlist, folder = corner_files()
    vdd, kelvin = corner(header)
    decks = {name: join(name, folder, header, netlist) for name in DECKS}
    run_all(DECKS, folder, decks, OUTPUTS, at_once=1)
    for name, value in evaluate(folder, vdd, kelvin).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
