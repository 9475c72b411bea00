#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py : OpenROAD flow of ts_phase and its figures
# ----------------------------------------------------------------------------
"""Runs ts_phase through the OpenROAD flow scripts and prints its figures.

violations is the sum of the detailed router's DRC errors, its antenna
violating nets, the KLayout DRC count, and the finish report's max slew,
max capacitance and max fanout violations. slack_slow_ns and slack_fast_ns
are the worst of setup, hold, recovery and removal at each corner, timed
again with OpenSTA on the final layout and its extracted parasitics.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ts_phase"
PLATFORM = "sky130hd"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]
NUM_CORES = 2
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

STA_SCRIPT = """\
define_corners {corners}
{liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
foreach scene {{{corners}}} {{
  foreach delay {{max min}} {{
    puts "@@ $scene $delay"
    report_checks -path_delay $delay -scenes $scene -format slack_only -digits 4
  }}
}}
puts "@@ end"
"""


def fail(message):
    sys.exit(f"run_flow: {message}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return Path(value)


def require(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path


def read_text(path):
    return require(path).read_text()


def number(pattern, text, where):
    found = re.search(pattern, text, re.MULTILINE)
    if not found:
        fail(f"no match for '{pattern}' in {where}")
    return found.group(1)


# ----------------------------------------------------------------------------
# Flow stages
# ----------------------------------------------------------------------------

def run_flow(flow_home, work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / PLATFORM / DESIGN, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    for stage in STAGES:
        command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}",
                   f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", stage]
        with open(work / f"make_{stage}.log", "w") as log:
            status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
        if status != 0:
            fail(f"stage {stage} failed with status {status}, see {work}/make_{stage}.log")


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def violations(logs, reports):
    route_path = logs / "5_2_route.json"
    route = json.loads(read_text(route_path))
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if not isinstance(route.get(key), int):
            fail(f"no integer {key} in {route_path}")
        counts[key] = route[key]

    drc_path = reports / "6_drc_count.rpt"
    counts["klayout_drc"] = int(number(r"^\s*(\d+)\s*$", read_text(drc_path), drc_path))

    finish_path = reports / "6_finish.rpt"
    finish = read_text(finish_path)
    for kind in ("slew", "cap", "fanout"):
        counts[f"max_{kind}"] = int(number(rf"^max {kind} violation count (\d+)$", finish, finish_path))

    return sum(counts.values())


# ----------------------------------------------------------------------------
# Slack at each corner
# ----------------------------------------------------------------------------

def corner_slacks(work, results):
    kit = environment("PDK_ROOT") / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    liberty = []
    for corner, name in CORNERS.items():
        require(kit / name)
        liberty.append(f"read_liberty -corner {corner} {kit / name}")
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        require(results / name)

    script = work / "final_sta.tcl"
    script.write_text(STA_SCRIPT.format(corners=" ".join(CORNERS), liberty="\n".join(liberty),
                                        results=results))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                         capture_output=True, text=True)
    (work / "final_sta.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "@@ end" not in run.stdout or re.search(r"\[ERROR", run.stdout):
        fail(f"OpenSTA failed, see {work}/final_sta.log")

    slacks = {}
    for block in run.stdout.split("@@ ")[1:-1]:
        corner, delay = block.split(None, 2)[:2]
        values = [float(value) for value in re.findall(r"^\S+\s+(-?\d+\.\d+)\s*$", block, re.MULTILINE)]
        if not values:
            fail(f"no {delay} slack at {corner} in {work}/final_sta.log")
        slacks[corner, delay] = min(values)

    worst = {}
    for corner in CORNERS:
        if (corner, "max") not in slacks or (corner, "min") not in slacks:
            fail(f"missing slack at {corner} in {work}/final_sta.log")
        worst[corner] = min(slacks[corner, "max"], slacks[corner, "min"])
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("work", nargs="?", help="WORK_HOME of the flow (default: $SIGNOFF_DIR/flow)")
    arguments = parser.parse_args()
    work = Path(arguments.work) if arguments.work else environment("SIGNOFF_DIR") / "flow"
    work = work.resolve()
    flow_home = environment("FLOW_HOME")

    run_flow(flow_home, work)

    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    total = violations(logs, reports)
    worst = corner_slacks(work, results)

    print(f"violations = {total}")
    print(f"slack_slow_ns = {worst['slow']:.4f}")
    print(f"slack_fast_ns = {worst['fast']:.4f}")


if __name__ == "__main__":
    main()
