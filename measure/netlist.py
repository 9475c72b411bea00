# ----------------------------------------------------------------------------
# measure/netlist.py : flattened MOSFET terminals of a SPICE hierarchy
# ----------------------------------------------------------------------------

import re
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8$", re.I)


class NetlistError(Exception):
    """A netlist that cannot be read or flattened."""


def subcircuits(path, root):
    """Every .subckt of the file and of the files it includes, by lower-case name."""
    found = {}

    def load(file):
        if not file.is_file():
            raise NetlistError(f"{file} does not exist")
        text = file.read_text(errors="replace").replace("\n+", " ")
        current = None
        for line in text.split("\n"):
            line = re.sub(r"\s+(\$\s|;).*", "", line.strip())
            if not line or line[0] == "*":
                continue
            words = line.split()
            key = words[0].lower()
            if key == ".include":
                load(root / words[1].strip("\"'"))
            elif key == ".subckt":
                current = words[1].lower()
                found[current] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "elements": []}
            elif key == ".ends":
                current = None
            elif current and key[0] == "x":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                found[current]["elements"].append((key, nodes[:-1], nodes[-1]))

    load(Path(path))
    return found


def mosfets(path, top, root="."):
    """(name, drain, gate, source, bulk) of every MOSFET under the top subcircuit, with ngspice's node names.

    top is (instance path, subcircuit name, port nets), for example
    ("xdut.xsampler", "ts_sampler", ["vdda", "0", ...]).
    """
    table = subcircuits(path, Path(root))
    prefix, name, nets = top
    found = []

    def walk(prefix, name, nets):
        if name not in table:
            raise NetlistError(f"no subcircuit {name}")
        ports = table[name]["ports"]
        if len(ports) != len(nets):
            raise NetlistError(f"{prefix} has {len(nets)} nets for the {len(ports)} ports of {name}")
        local = dict(zip(ports, nets))

        def net(node):
            if node in local:
                return local[node]
            return "0" if node in ("0", "gnd") else f"{prefix}.{node}"

        for instance, nodes, model in table[name]["elements"]:
            if MOSFET.match(model):
                if len(nodes) != 4:
                    raise NetlistError(f"{prefix}.{instance} has {len(nodes)} terminals")
                found.append((f"{prefix}.{instance}", *map(net, nodes)))
            elif model in table:
                walk(f"{prefix}.{instance}", model, [net(node) for node in nodes])

    walk(prefix, name, [net.lower() for net in nets])
    return found
