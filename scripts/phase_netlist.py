#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_netlist.py : synthesise ts_phase and write its SPICE netlist
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

TOP = "ts_phase"
PORTS = ["CLK", "RST_N", "TEST", "PH1E", "PH1", "PH2", "HOLD", "PHR"]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
KIT = "sky130_fd_sc_hd"
DONT_USE = ["*lpflow*", "*probe*", "*dlygate*", "*dlymetal*", "*clkdlybuf*",
            "*dlclkp*", "*sdlclkp*"]


def kit_paths(pdk_root):
    kit = Path(pdk_root) / "sky130A" / "libs.ref" / KIT
    return (kit / "lib" / f"{KIT}__tt_025C_1v80.lib",
            kit / "spice" / f"{KIT}.spice")


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def synthesise(yosys, rtl, liberty, json_path, log_path):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    commands = [
        f"read_liberty -lib {liberty}",
        f"read_slang -D SYNTHESIS {rtl}",
        f"hierarchy -check -top {TOP}",
        f"synth -top {TOP} -flatten",
        "select -assert-none t:$_DLATCH*",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        f"hilomap -singleton -hicell {KIT}__conb_1 HI -locell {KIT}__conb_1 LO",
        "opt_clean",
        "check -assert",
        "select -assert-none t:$*",
        f"select -assert-none t:{KIT}__dl*",
        f"stat -liberty {liberty}",
        f"write_json {json_path}",
    ]

    # yosys-abc can hang with a long TMPDIR or with TERM unset.
    environment = dict(os.environ, TMPDIR="/tmp")
    environment.setdefault("TERM", "dumb")

    result = subprocess.run([yosys, "-q", "-l", str(log_path), "-p", "; ".join(commands)],
                            env=environment, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        sys.exit(f"yosys failed, see {log_path}")

    version = subprocess.run([yosys, "-V"], stdout=subprocess.PIPE, text=True,
                             env=environment).stdout.strip()
    return version


# ----------------------------------------------------------------------------
# Kit pin order
# ----------------------------------------------------------------------------

def read_kit_pins(kit_spice):
    pins = {}
    with open(kit_spice) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                pins[fields[1]] = fields[2:]
    if not pins:
        sys.exit(f"no .subckt lines in {kit_spice}")
    return pins


# ----------------------------------------------------------------------------
# Net and instance names
# ----------------------------------------------------------------------------

def clean(name):
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name.lstrip("\\$"))
    return name.strip("_") or "net"


def unique(base, taken):
    name = base
    suffix = 1
    while name.lower() in taken:
        name = f"{base}_{suffix}"
        suffix += 1
    taken.add(name.lower())
    return name


def net_names(module):
    candidates = {}
    for name, net in module["netnames"].items():
        bits = net["bits"]
        offset = net.get("offset", 0)
        for position, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            if len(bits) == 1:
                label = name
            else:
                index = offset + (len(bits) - 1 - position if net.get("upto") else position)
                label = f"{name}[{index}]"
            hidden = bool(net.get("hide_name"))
            rank = (label not in PORTS, hidden, "." in label, len(label), label)
            candidates.setdefault(bit, []).append(rank)
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if not isinstance(bit, str):
                    candidates.setdefault(bit, []).append((True, True, False, 0, ""))

    # SPICE folds case, so a net named ph1 would join the PH1 port.
    names = {}
    taken = {port.lower() for port in PORTS} | {"vdd", "vss"}
    for bit in sorted(candidates):
        best = min(candidates[bit])
        label = best[-1]
        if label in PORTS:
            names[bit] = label
            continue
        names[bit] = unique(f"net{bit}" if best[1] else clean(label), taken)
    return names


def instance_names(cells, names):
    result = {}
    taken = set()
    count = 0
    for cell_name, cell in cells.items():
        short = cell["type"].removeprefix(f"{KIT}__")
        if not cell_name.startswith("$"):
            base = "x" + clean(cell_name)
        elif short.startswith("df") and cell["connections"].get("Q", ["?"])[0] in names:
            base = "xreg_" + names[cell["connections"]["Q"][0]]
        else:
            count += 1
            base = f"xu{count}_{short}"
        result[cell_name] = unique(base, taken)
    return result


# ----------------------------------------------------------------------------
# SPICE writer
# ----------------------------------------------------------------------------

def write_spice(json_path, kit_spice, spice_path, version, rtl_name):
    design = json.loads(Path(json_path).read_text())
    module = design["modules"][TOP]
    kit_pins = read_kit_pins(kit_spice)

    missing = [port for port in PORTS if port not in module["ports"]]
    if missing or len(module["ports"]) != len(PORTS):
        sys.exit(f"{TOP} ports {list(module['ports'])} differ from {PORTS}")

    names = net_names(module)
    for port in PORTS:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1 or names.get(bits[0]) != port:
            sys.exit(f"port {port} is not a single net of its own")

    cells = dict(sorted(module["cells"].items()))
    instances = instance_names(cells, names)

    lines = []
    for cell_name, cell in cells.items():
        cell_type = cell["type"]
        if cell_type not in kit_pins:
            sys.exit(f"cell {cell_name} is {cell_type}, which the kit netlist lacks")
        connections = cell["connections"]
        library_ports = design["modules"].get(cell_type, {}).get("ports", {})
        directions = {pin: port["direction"] for pin, port in library_ports.items()}
        unknown = set(connections) - set(kit_pins[cell_type])
        if unknown:
            sys.exit(f"{cell_name} has pins {sorted(unknown)} unknown to {cell_type}")

        nodes = []
        for pin in kit_pins[cell_type]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                bit = connections[pin][0]
                if isinstance(bit, str):
                    sys.exit(f"{cell_name}.{pin} is tied to constant {bit}")
                nodes.append(names[bit])
            elif directions.get(pin) == "output":
                nodes.append(f"{instances[cell_name]}_{pin}_open")
            else:
                sys.exit(f"{cell_name}.{pin} is not connected")
        lines.append((instances[cell_name], nodes, cell_type))

    width = max(len(name) for name, _, _ in lines)
    with open(spice_path, "w") as handle:
        handle.write("* " + "-" * 76 + "\n")
        handle.write(f"* {Path(spice_path).name} : phase generator on {KIT}\n")
        handle.write("* " + "-" * 76 + "\n")
        handle.write(f"* Generated from {rtl_name} by scripts/phase_netlist.py with "
                     f"{version.split(' (')[0]}. Do not edit.\n\n")
        handle.write(f".subckt {TOP} {' '.join(PORTS)} VDD VSS\n")
        for name, nodes, cell_type in lines:
            handle.write(f"{name:<{width}} {' '.join(nodes)} {cell_type}\n")
        handle.write(f".ends {TOP}\n")
    return len(lines)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Synthesise ts_phase and write its SPICE netlist.")
    parser.add_argument("--rtl", default="rtl/ts_phase.sv")
    parser.add_argument("--build", default="build")
    parser.add_argument("--yosys", default=os.environ.get("YOSYS", "yosys"))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    arguments = parser.parse_args()

    if not arguments.pdk_root:
        sys.exit("PDK_ROOT is not set")
    liberty, kit_spice = kit_paths(arguments.pdk_root)
    for path in (Path(arguments.rtl), liberty, kit_spice):
        if not path.is_file():
            sys.exit(f"missing input {path}")

    build = Path(arguments.build)
    build.mkdir(parents=True, exist_ok=True)
    json_path = build / f"{TOP}.json"
    spice_path = build / f"{TOP}.spice"

    version = synthesise(arguments.yosys, arguments.rtl, liberty, json_path,
                         build / f"{TOP}.yosys.log")
    count = write_spice(json_path, kit_spice, spice_path, version, Path(arguments.rtl).name)
    print(f"{spice_path}: {count} cells")


if __name__ == "__main__":
    main()
