#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# scripts/datasheet_table.py : electrical characteristics from sign-off runs
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import statistics
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

# Each parameter lists only the runs that measure it: (kind, row, label).
# A kind listed here whose run gave no value prints "not run".
PARAMETERS = (
    ("SFDR, -1 dBFS near Nyquist, 64 held samples without noise", "sfdr", (
        ("tt", "sfdr", "whole sampler, tt"),
        ("corners", "sfdr", "whole sampler, four corners"),
        ("mismatch", "sfdr_mismatch", "whole sampler, five mismatch seeds at tt"),
        ("model", ("model_sfdr_typical", "model_sfdr_ss_cold", "model_sfdr_ss_hot", "model_sfdr_ff_cold"),
         "model, four corners"),
    )),
    ("SFDR, 4096 samples with noise", "sfdr", (
        ("model", "model_sfdr_long", "model, four corners"),
    )),
    ("SFDR stretch at typical", "sfdr_typical", (
        ("tt", "sfdr_typical", "whole sampler, tt"),
        ("model", "model_sfdr_typical", "model, tt"),
    )),
    ("Hold settling error, full-scale step", "settling", (
        ("corners", "settling", "whole sampler, four corners"),
    )),
    ("Switch Vgs spread, 16 levels, whole sampler", "vgs_spread", (
        ("corners", "vgs_spread", "whole sampler, four corners"),
    )),
    ("Switch Vgs spread, 16 levels, input core alone", "vgs_spread", (
        ("corners", "vgs_spread_core", "drawn core, four corners"),
        ("crossed", "vgs_spread_core", "drawn core, crossed corners"),
        ("corners", "vgs_spread_boot", "drawn drivers on the drawn core, four corners"),
    )),
    ("Noise, differential rms (estimate)", "noise", (
        ("corners", "noise", "whole sampler, ss_hot"),
    )),
    ("Offset sigma, input-referred", "offset_sigma", (
        ("mismatch", "offset_sigma", "30 mismatch samples at tt"),
    )),
    ("Test-mode offset minus clocked offset", "test_offset", (
        ("mismatch", "test_offset", "20 mismatch samples at tt and ss_hot"),
        ("corners", "test_offset_cold", "ss_cold, nominal devices"),
        ("crossed", "test_offset", "crossed corners, nominal devices"),
    )),
    ("Test-mode phase margin, 10 pF", "test_phase_margin", (
        ("mismatch", "test_phase_margin", "20 mismatch samples at tt and ss_hot"),
        ("corners", "test_phase_margin_cold", "ss_cold, nominal devices"),
        ("crossed", "test_phase_margin", "crossed corners, nominal devices"),
    )),
    ("Supply power at 1 MS/s", "power", (
        ("tt", "power", "whole sampler, tt"),
    )),
    ("Held output error, 16 levels", "function", (
        ("corners", "function", "whole sampler, four corners"),
    )),
    ("Loop phase margin in hold, differential", "stability_dm", (
        ("corners", "stability_dm", "four corners"),
        ("crossed", "stability_dm", "crossed corners"),
    )),
    ("Loop phase margin in hold, common mode", "stability_cm", (
        ("corners", "stability_cm", "four corners"),
        ("crossed", "stability_cm", "crossed corners"),
    )),
    ("Bias start-up time", "startup", (
        ("corners", "startup", "four corners"),
        ("crossed", "startup", "crossed corners"),
    )),
)

# rows that come from a run other than the sampler's sign-off run
SOURCES = {"sfdr_mismatch": "mismatch", "vgs_spread_core": "core", "vgs_spread_boot": "boot"}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------


def read_values(*paths):
    rows = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return rows


def limits(*paths):
    found = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            bound = f"at least {spec['min']}" if "min" in spec else f"at most {spec['max']}"
            found.setdefault(spec["name"], f"{bound} {spec.get('unit', '')}".strip())
    return found


def pick(values, kind, row):
    """Values of a row, or of rows that each hold one corner, for one kind of run, and the typical one."""
    rows = row if isinstance(row, tuple) else (row,)
    entries = [entry for name in rows for entry in values.get(name, [])]
    if kind == "tt":
        entries = [(where, value) for where, value in entries if where == "tt"]
    elif kind in ("corners", "model"):
        entries = [(where, value) for where, value in entries if where in CORNERS]
    elif kind == "mismatch":
        entries = [(where, value) for where, value in entries if "sample" in where]
    if not entries:
        return [], None
    found = [value for _, value in entries]
    typical = dict(entries).get("tt", statistics.median(found))
    return found, typical

# ----------------------------------------------------------------------------
# Rounding
# ----------------------------------------------------------------------------


def number(value, direction=0, digits=4):
    """Four significant digits, rounded down for a minimum and up for a maximum."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    scale = 10 ** (digits - 1 - math.floor(math.log10(abs(value))))
    if direction < 0:
        value = math.floor(value * scale) / scale
    elif direction > 0:
        value = math.ceil(value * scale) / scale
    return f"{value:.{digits}g}"

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------


def table(bounds, sources, names):
    lines = [
        ".. Generated by scripts/datasheet_table.py from the runs named in the Run",
        ".. column, do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Limit",
        "     - Run",
        "     - Min",
        "     - Typ",
        "     - Max",
    ]
    for title, limit_row, runs in PARAMETERS:
        first = True
        for kind, row, label in runs:
            source = SOURCES.get(row, "crossed" if kind == "crossed" else "main") if isinstance(row, str) else "main"
            values, typical = pick(sources[source], kind, row)
            if values:
                cells = [number(min(values), -1), number(typical), number(max(values), 1)]
            else:
                cells = ["", "not run", ""]
            lines += [f"   * - {title if first else ''}",
                      f"     - {bounds.get(limit_row, '') if first else ''}",
                      f"     - {label} ({names[source]})"] + [f"     - {cell}" for cell in cells]
            first = False
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="electrical characteristics table of the datasheet")
    parser.add_argument("--limits", nargs="+",
                        default=["signoff/toughsampler.limits.toml", "signoff/toughsampler.toml"])
    parser.add_argument("--run", required=True, help="values.csv of signoff run signoff/toughsampler.toml")
    parser.add_argument("--core", required=True, help="values.csv of signoff run signoff/ts_core.toml")
    parser.add_argument("--boot", required=True, help="values.csv of signoff run signoff/ts_boot.toml")
    parser.add_argument("--mismatch", required=True, help="values.csv of make sfdr-mismatch")
    parser.add_argument("--crossed", required=True, help="values.csv of make crossed")
    parser.add_argument("--name", action="append", default=[], metavar="SOURCE=TEXT",
                        help="the run that made a source (main, core, boot, mismatch, crossed)")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    names = dict(item.split("=", 1) for item in arguments.name)
    missing = {"main", "core", "boot", "mismatch", "crossed"} - names.keys()
    if missing:
        parser.error(f"no --name for {', '.join(sorted(missing))}")
    sources = {"main": read_values(arguments.run), "core": read_values(arguments.core),
               "boot": read_values(arguments.boot), "mismatch": read_values(arguments.mismatch),
               "crossed": read_values(arguments.crossed)}
    Path(arguments.out).write_text(table(limits(*arguments.limits), sources, names))


if __name__ == "__main__":
    main()
