#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_function.py : function testbench, event-driven and transistor logic
# ----------------------------------------------------------------------------
"""Runs function.sp and function_logic.sp on this corner's netlists and prints the figures.

A command bench of signoff: the two decks are joined to $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and simulated side by side in $SIGNOFF_DIR.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
DECKS = ("function", "function_logic")
SPICE_INIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"run_function: {name} is not set; run this through signoff")
    return Path(value)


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


def deck(name, folder, header, netlist, top):
    text = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    body = [re.sub(r"^\.include cells/ts_top\.spice$", f".include {top}", line) for line in text[1:]]
    joined = [text[0], f".include {header}", f".include {netlist}", f".include {kit}"] + body
    path = folder / f"{name}.run.sp"
    path.write_text("\n".join(joined) + "\n")
    return path


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    top = hierarchy(folder)

    runs = {}
    for name in DECKS:
        path = deck(name, folder, header, netlist, top)
        log = open(folder / f"{name}.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}),
                      log)
    failed = []
    for name, (process, log) in runs.items():
        process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if process.returncode != 0 or re.search(r"^(Error|Fatal)|simulation\(s\) aborted", text, re.MULTILINE):
            failed.append(name)
        if not (folder / f"{name}.txt").is_file():
            failed.append(name)
    if failed:
        sys.exit(f"run_function: {', '.join(sorted(set(failed)))} failed, see the logs in {folder}")

    sys.path.insert(0, str(ROOT))
    from measure.function import main as measure
    measure([str(folder / "function.txt"), str(folder / "function_logic.txt")])


if __name__ == "__main__":
    main()
