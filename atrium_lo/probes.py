# ============================================================================
# probes.py  device terminals for the stress figures
# ============================================================================
"""Finds the terminal nodes of the devices whose voltages the wakeup bench
reports: every pair of terminals of each sg13_lv device, and the collector
and emitter of each npn13G2. The lists come from the netlist texts that the
run itself simulates, so a drawn block's extracted nodes are found too.
"""

import itertools
import re

LV = re.compile(r"sg13_lv_[np]mos$", re.I)
HBT = re.compile(r"npn13g2$", re.I)
GROUND = {"0", "vss", "gnd"}
TOP = "atrium_lo"
TOP_PATH = "xdut"


def subcircuits(texts):
    """Ports and instance lines of every subcircuit in the texts."""
    found = {}
    for text in texts:
        text = re.sub(r"\n\+", " ", text)
        name = None
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                name = words[1].lower()
                found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif head.startswith(".ends"):
                name = None
            elif name and head[0] == "x":
                nodes = [word.lower() for word in words[1:] if "=" not in word and not word.startswith("$")]
                found[name][1].append((head, nodes[:-1], nodes[-1]))
    return found


def devices(library, pattern, cell=TOP, path=TOP_PATH, nets=None):
    """(instance path, parent cell, terminal nets) of each device whose model matches."""
    ports, instances = library[cell]
    local = dict(zip(ports, nets if nets is not None else ports))
    for instance, nodes, model in instances:
        resolved = ["0" if node == "0" else local.get(node, f"{path}.{node}") for node in nodes]
        here = f"{path}.{instance}"
        if pattern.match(model):
            yield here, cell, resolved
        elif model in library:
            yield from devices(library, pattern, model, here, resolved)


def top_nets(library):
    """The macro's ports as the bench names them (its VSS is ground)."""
    ports = library[TOP][0]
    return ["0" if port in GROUND else port for port in ports]


def lv_pairs(texts):
    """Every pair of distinct terminal nets of each lv device, sorted."""
    library = subcircuits(texts)
    pairs = set()
    for _, _, nets in devices(library, LV, nets=top_nets(library)):
        for first, second in itertools.combinations(dict.fromkeys(nets), 2):
            pairs.add(tuple(sorted((first, second))))
    return sorted(pairs)


def hbt_devices(texts):
    """(instance path, parent cell, collector, emitter) of each npn13G2."""
    library = subcircuits(texts)
    return [(here, cell, nets[0], nets[2])
            for here, cell, nets in devices(library, HBT, nets=top_nets(library))]


def save_lines(vectors, width=8):
    """ngspice save commands for the vectors, a few to a line."""
    vectors = [vector for vector in dict.fromkeys(vectors) if vector not in ("v(0)", "time")]
    return "\n".join("save " + " ".join(vectors[start:start + width])
                     for start in range(0, len(vectors), width))
