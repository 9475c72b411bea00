#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# scripts/phase_events.py : gate netlist of ts_phase as XSPICE digital models
# ----------------------------------------------------------------------------
"""Writes the phase generator's synthesised gate netlist as ngspice event-driven
gates and flip-flops, for the long testbenches. The output buffers stay kit
transistors, fed through dac_bridge, so the phases reach the analog blocks with
real edges and drive."""

import argparse
import re
from pathlib import Path

PORTS = ["CLK", "RST_N", "TEST", "PH1E", "PH1", "PH2", "HOLD", "PHR", "VDD", "VSS"]
INPUTS = ["CLK", "RST_N", "TEST"]
OUTPUTS = {"PH1E", "PH1", "PH2", "HOLD", "PHR"}
SUPPLY_PINS = {"VGND", "VNB", "VPB", "VPWR"}

# cell: (inputs, output, list of (primitive, inputs, output)); "~x" is an inverted copy of x
CELLS = {
    "and2_0": (["A", "B"], "X", [("and", ["A", "B"], "X")]),
    "and3_1": (["A", "B", "C"], "X", [("and", ["A", "B", "C"], "X")]),
    "or2_0": (["A", "B"], "X", [("or", ["A", "B"], "X")]),
    "nor2_1": (["A", "B"], "Y", [("nor", ["A", "B"], "Y")]),
    "nor3_1": (["A", "B", "C"], "Y", [("nor", ["A", "B", "C"], "Y")]),
    "nand2_1": (["A", "B"], "Y", [("nand", ["A", "B"], "Y")]),
    "nand3_1": (["A", "B", "C"], "Y", [("nand", ["A", "B", "C"], "Y")]),
    "xor2_1": (["A", "B"], "X", [("xor", ["A", "B"], "X")]),
    "xnor2_1": (["A", "B"], "Y", [("xnor", ["A", "B"], "Y")]),
    "clkinv_1": (["A"], "Y", [("inverter", ["A"], "Y")]),
    "buf_4": (["A"], "X", [("buffer", ["A"], "X")]),
    "a21oi_1": (["A1", "A2", "B1"], "Y", [("and", ["A1", "A2"], "t"), ("nor", ["t", "B1"], "Y")]),
    "a21o_1": (["A1", "A2", "B1"], "X", [("and", ["A1", "A2"], "t"), ("or", ["t", "B1"], "X")]),
    "nor2b_1": (["A", "B_N"], "Y", [("inverter", ["B_N"], "t"), ("nor", ["A", "t"], "Y")]),
    "nor3b_1": (["A", "B", "C_N"], "Y", [("inverter", ["C_N"], "t"), ("nor", ["A", "B", "t"], "Y")]),
    "mux2_1": (["A0", "A1", "S"], "X", [("inverter", ["S"], "s"), ("and", ["A0", "s"], "t"),
                                         ("and", ["A1", "S"], "u"), ("or", ["t", "u"], "X")]),
    "nand2b_1": (["A_N", "B"], "Y", [("inverter", ["A_N"], "t"), ("nand", ["t", "B"], "Y")]),
    "dfrtp_1": (["CLK", "D", "RESET_B"], "Q", [("inverter", ["RESET_B"], "r"), ("dff", ["D", "CLK", "r"], "Q")]),
    "dfrtn_1": (["CLK_N", "D", "RESET_B"], "Q", [("inverter", ["RESET_B"], "r"), ("inverter", ["CLK_N"], "c"),
                                                 ("dff", ["D", "c", "r"], "Q")]),
}


def kit_ports(kit):
    ports = {}
    for line in Path(kit).read_text().split("\n"):
        if line.startswith(".subckt sky130_fd_sc_hd__"):
            words = line.split()
            ports[words[1][len("sky130_fd_sc_hd__"):]] = words[2:]
    return ports


def convert(netlist, kit):
    ports = kit_ports(kit)
    lines = ["* ----------------------------------------------------------------------------",
             "* ts_phase_events.spice : phase generator gates as XSPICE digital models",
             "* ----------------------------------------------------------------------------",
             f"* Generated from {Path(netlist).name} by scripts/phase_events.py. Do not edit.", "",
             f".subckt ts_phase_events {' '.join(PORTS)}",
             f"abridge_in [{' '.join(INPUTS)}] [{' '.join('d_' + name.lower() for name in INPUTS)}] ts_events_in"]
    body = Path(netlist).read_text().replace("\n+", " ")
    found = re.search(r"(?ms)^\.subckt ts_phase .*?^\.ends", body)
    if not found:
        raise SystemExit(f"{netlist}: no .subckt ts_phase")
    drivers = []
    for line in found[0].split("\n")[1:-1]:
        words = line.split()
        if not words or words[0][0] != "x":
            continue
        instance, nets, cell = words[0], words[1:-1], words[-1].replace("sky130_fd_sc_hd__", "")
        pins = dict(zip(ports[cell], nets))

        def digital(net):
            if net in INPUTS:
                return "d_" + net.lower()
            return "d_" + net.lower() if net not in OUTPUTS else "d_out_" + net.lower()

        if cell == "conb_1":
            lines.append(f"a{instance}_hi {digital(pins['HI'])} ts_events_high")
            lines.append(f"a{instance}_lo {digital(pins['LO'])} ts_events_low")
            continue
        if cell not in CELLS:
            raise SystemExit(f"{netlist}: no event model for {cell}")
        inputs, output, parts = CELLS[cell]
        if cell == "buf_4" and pins[output] in OUTPUTS:
            drivers.append((instance, pins["A"], pins[output]))
            continue
        local = {pin: digital(pins[pin]) for pin in inputs} | {output: digital(pins[output])}
        for index, (primitive, sources, target) in enumerate(parts):
            node = local.get(target, f"d_{instance}_{target}")
            local[target] = node
            terminals = [local.get(source, f"d_{instance}_{source}") for source in sources]
            if primitive == "dff":
                data, clock, reset = terminals
                lines.append(f"a{instance}_{index} {data} {clock} null {reset} {node} null ts_events_dff")
            elif len(terminals) == 1:
                lines.append(f"a{instance}_{index} {terminals[0]} {node} ts_events_{primitive}")
            else:
                lines.append(f"a{instance}_{index} [{' '.join(terminals)}] {node} ts_events_{primitive}")
    if {port for _, _, port in drivers} != OUTPUTS:
        raise SystemExit(f"{netlist}: every phase must end in a buf_4")
    # kit buffers at the boundary
    for instance, source, port in drivers:
        lines.append(f"abridge_{port.lower()} [{'d_' + source.lower()}] [a_{port.lower()}] ts_events_out")
        lines.append(f"{instance} a_{port.lower()} VSS VSS VDD VDD {port} sky130_fd_sc_hd__buf_4")
    lines += [
        ".model ts_events_in adc_bridge(in_low=0.7 in_high=1.0)",
        ".model ts_events_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)",
        ".model ts_events_high d_pullup(load=0)",
        ".model ts_events_low d_pulldown(load=0)",
        ".model ts_events_dff d_dff(clk_delay=0.3n reset_delay=0.3n rise_delay=0.1n fall_delay=0.1n)",
    ]
    for primitive in ("and", "or", "nor", "nand", "xor", "xnor", "inverter", "buffer"):
        lines.append(f".model ts_events_{primitive} d_{primitive}(rise_delay=0.1n fall_delay=0.1n)")
    lines += [".ends ts_phase_events", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    Path(arguments.out).write_text(convert(arguments.netlist, arguments.kit))
    print(f"{arguments.out}: written")


if __name__ == "__main__":
    main()
