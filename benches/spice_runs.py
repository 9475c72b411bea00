# ----------------------------------------------------------------------------
# spice_runs.py : decks of a command testbench on this corner's netlists
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
SPICE_INIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"{Path(sys.argv[0]).name}: {name} is not set; run this through signoff")
    return Path(value)


def corner_files():
    """Header, netlist and run folder that signoff gives a command testbench."""
    folder = environment("SIGNOFF_DIR")
    (folder / ".spiceinit").write_text(SPICE_INIT)
    return environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), folder


def join(name, folder, header, netlist, replace=()):
    """The deck benches/NAME.sp behind the corner's header, netlist and kit cells."""
    text = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    body = text[1:]
    for pattern, value in replace:
        body = [re.sub(pattern, value, line) for line in body]
    joined = [text[0], f".include {header}", f".include {netlist}", f".include {kit}"] + body
    path = folder / f"{name}.run.sp"
    path.write_text("\n".join(joined) + "\n")
    return path


def run_all(names, folder, decks, outputs, at_once=2):
    """Runs the decks, at_once at a time; exits if one fails or leaves an output missing."""
    waiting = list(names)
    running = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < at_once:
            name = waiting.pop(0)
            log = open(folder / f"{name}.log", "w")
            running[name] = (subprocess.Popen(["ngspice", "-b", str(decks[name])], cwd=folder, stdout=log,
                                              stderr=subprocess.STDOUT,
                                              env={**os.environ, "SPICE_USERINIT_DIR": str(folder)}),
                             log)
        # wait for the first of the running decks to end
        while True:
            ended = [key for key, (process, _) in running.items() if process.poll() is not None]
            if ended:
                name = ended[0]
                break
            time.sleep(0.5)
        process, log = running.pop(name)
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if process.returncode != 0 or re.search(r"^(Error|Fatal)|simulation\(s\) aborted", text, re.MULTILINE):
            failed.append(name)
        if any(not (folder / output).is_file() for output in outputs.get(name, ())):
            failed.append(name)
    if failed:
        sys.exit(f"{Path(sys.argv[0]).name}: {', '.join(sorted(set(failed)))} failed, see the logs in {folder}")
