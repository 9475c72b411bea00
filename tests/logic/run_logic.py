#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_logic.py : run the ts_phase testbenches in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
BENCHES = [
    ("ts_phase_tb", "failures"),
    ("ts_phase_reset_tb", "unknown_outputs"),
]


def run_bench(top, figure, rtl, build, iverilog, vvp):
    image = build / f"{top}.vvp"
    log = build / f"{top}.log"

    compiled = subprocess.run([iverilog, "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                               "-s", top, str(rtl), str(HERE / f"{top}.sv")],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout)
        raise RuntimeError(f"{top} did not compile")

    simulated = subprocess.run([vvp, "-n", str(image)], stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    log.write_text(simulated.stdout)
    found = re.findall(rf"^{figure} = (\d+)$", simulated.stdout, re.MULTILINE)
    if simulated.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"{top} did not finish, see {log}")
    return int(found[0])


def main():
    parser = argparse.ArgumentParser(description="Run the ts_phase testbenches in Icarus.")
    parser.add_argument("--rtl", default=str(HERE.parents[1] / "rtl" / "ts_phase.sv"))
    parser.add_argument("--build", default="build/logic")
    parser.add_argument("--iverilog", default=os.environ.get("IVERILOG", "iverilog"))
    parser.add_argument("--vvp", default=os.environ.get("VVP", "vvp"))
    arguments = parser.parse_args()

    rtl = Path(arguments.rtl)
    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)

    results = {}
    try:
        if not rtl.is_file():
            raise RuntimeError(f"missing RTL {rtl}")
        for top, figure in BENCHES:
            results[figure] = run_bench(top, figure, rtl, build, arguments.iverilog, arguments.vvp)
    except (RuntimeError, OSError) as error:
        sys.exit(f"logic test could not run: {error}")

    for _, figure in BENCHES:
        print(f"{figure} = {results[figure]}")


if __name__ == "__main__":
    main()
