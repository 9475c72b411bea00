#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_function.py : function testbench, event-driven and transistor logic
# ----------------------------------------------------------------------------
"""Runs function.sp and function_logic.sp on this corner's netlists and prints the figures.

A command bench of signoff: the two decks are joined to $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and simulated side by side in $SIGNOFF_DIR.
"""

import sys

from spice_runs import ROOT, corner_files, join, run_all

DECKS = ("function", "function_logic")


def hierarchy(folder):
    """ts_top.spice without the leaf cells, which come from this corner's netlist."""
    lines = []
    for line in (ROOT / "cells/ts_top.spice").read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("cells/"):
            continue
        if words[:1] == [".include"]:
            line = f".include {ROOT / words[1]}"
        lines.append(line)
    path = folder / "ts_top.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    header, netlist, folder = corner_files()
    top = hierarchy(folder)
    decks = {name: join(name, folder, header, netlist, [(r"^\.include cells/ts_top\.spice$", f".include {top}")])
             for name in DECKS}
    run_all(DECKS, folder, decks, {name: [f"{name}.txt"] for name in DECKS})

    sys.path.insert(0, str(ROOT))
    from measure.function import main as measure
    measure([str(folder / "function.txt"), str(folder / "function_logic.txt")])


if __name__ == "__main__":
    main()
