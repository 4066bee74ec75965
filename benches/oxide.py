"""Gate-oxide stress of every thin-oxide MOS of a run: the largest |VGS| and |VGD| over its waveforms."""

import re

import numpy as np

THIN = ("sg13_lv_nmos", "sg13_lv_pmos")
THICK = ("sg13_hv_nmos", "sg13_hv_pmos")

# kit and project leaf cells that hold no MOS
PASSIVE = ("cap_cmim", "cparasitic", "rppd", "rsil", "rhigh", "dantenna", "dpantenna")

# element letters of lines that carry no MOS: R, C, L, sources, controlled sources, diodes, XSPICE
OTHER = set("rclvidefghkba")

GROUND = ("0",)


class Subckt:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []


def logical_lines(text, source):
    """Lines of a SPICE file with '+' continuations joined and comments removed, in lower case."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise RuntimeError(f"{source}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:].strip())
            continue
        lines.append((number, stripped))
    return [(number, line.lower()) for number, line in lines]


def instance(tokens, where):
    """Name, nodes and cell of an X line; the cell is the last token before the parameters."""
    words = []
    for token in tokens[1:]:
        if "=" in token or token == "params:":
            break
        words.append(token)
    if len(words) < 2:
        raise RuntimeError(f"{where}: unparsed instance line: {' '.join(tokens)}")
    return tokens[0], words[:-1], words[-1]


def parse(files):
    """Subcircuits and top-level instances of (text, source name) pairs.

    Returns (subckts, top), with subckts by name and top a list of (name, nodes, cell).
    """
    subckts = {}
    top = []
    for text, source in files:
        current = None
        control = False
        for number, line in logical_lines(text, source):
            where = f"{source}:{number}"
            tokens = line.split()
            head = tokens[0]
            if head == ".control":
                control = True
                continue
            if head == ".endc":
                control = False
                continue
            if control:
                continue
            if head == ".subckt":
                if current is not None or len(tokens) < 2:
                    raise RuntimeError(f"{where}: unparsed .subckt line")
                ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
                current = Subckt(tokens[1], ports)
                continue
            if head == ".ends":
                if current is None:
                    raise RuntimeError(f"{where}: .ends outside a subcircuit")
                subckts[current.name] = current
                current = None
                continue
            if head.startswith("."):
                continue
            target = top if current is None else current.instances
            if head[0] == "x":
                target.append(instance(tokens, where))
            elif head[0] == "m":
                # M name drain gate source bulk model
                words = [t for t in tokens[1:] if "=" not in t]
                if len(words) < 5:
                    raise RuntimeError(f"{where}: unparsed MOS line: {line}")
                target.append((head, words[:4], words[4]))
            elif head[0] not in OTHER:
                raise RuntimeError(f"{where}: unparsed device line: {line}")
        if current is not None:
            raise RuntimeError(f"{source}: subcircuit {current.name} has no .ends")
    return subckts, top


def flatten(subckts, top):
    """Every thin-oxide MOS under the top-level instances as (name, drain, gate, source), and the thick-oxide count."""
    devices = []
    thick = [0]

    def walk(path, nodes, cell, depth):
        if cell in THIN:
            if len(nodes) != 4:
                raise RuntimeError(f"{path}: a MOS needs four nodes, has {len(nodes)}")
            devices.append((path, nodes[0], nodes[1], nodes[2]))
            return
        if cell in THICK:
            thick[0] += 1
            return
        if cell in PASSIVE:
            return
        if cell not in subckts:
            raise RuntimeError(f"{path}: no subcircuit {cell}")
        if depth > 50:
            raise RuntimeError(f"{path}: hierarchy deeper than 50 levels")
        sub = subckts[cell]
        if len(sub.ports) != len(nodes):
            raise RuntimeError(f"{path}: {cell} has {len(sub.ports)} ports, the instance gives {len(nodes)}")
        outer = dict(zip(sub.ports, nodes))
        for name, inner, child in sub.instances:
            resolved = [n if n in GROUND else outer.get(n, f"{path}.{n}") for n in inner]
            walk(f"{path}.{name}", resolved, child, depth + 1)

    for name, nodes, cell in top:
        walk(name, list(nodes), cell, 0)
    if not devices:
        raise RuntimeError("no thin-oxide MOS found under the top-level instances")
    return devices, thick[0]


def nodes_of(devices):
    """Node names to save, in a fixed order, ground left out."""
    seen = {}
    for _, drain, gate, source in devices:
        for node in (drain, gate, source):
            if node not in GROUND:
                seen[node] = True
    return list(seen)


def save_lines(nodes, per_line=40):
    """ngspice control lines that add the nodes to the saved vectors."""
    return [f"save {' '.join(nodes[i:i + per_line])}" for i in range(0, len(nodes), per_line)]


def read_raw(path):
    """Vectors of an ngspice binary raw file with one real plot, by lower-case name (v() removed)."""
    data = open(path, "rb").read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RuntimeError(f"{path}: no binary section")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1].lower())
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise RuntimeError(f"{path}: complex plot")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    if len(names) != count:
        raise RuntimeError(f"{path}: {len(names)} variables listed, {count} declared")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise RuntimeError(f"{path}: {values.size} values for {count} variables of {points} points")
    values = values.reshape(points, count)
    vectors = {}
    for i, name in enumerate(names):
        match = re.fullmatch(r"v\((.*)\)", name)
        vectors[match.group(1) if match else name] = values[:, i]
    return vectors


def worst(devices, waves):
    """(value, device, 'VGS' or 'VGD') of the largest |VGS| or |VGD|; a node missing from waves fails."""
    if not devices:
        raise RuntimeError("no thin-oxide MOS to check")
    if "time" not in waves:
        raise RuntimeError("the waveforms have no time vector")
    zero = np.zeros(len(waves["time"]))

    def wave(node):
        if node in GROUND:
            return zero
        if node not in waves:
            raise RuntimeError(f"node {node} is not in the waveforms")
        if not np.all(np.isfinite(waves[node])):
            raise RuntimeError(f"node {node} has a value that is not a number")
        return waves[node]

    best = (-1.0, None, None)
    for name, drain, gate, source in devices:
        vg = wave(gate)
        for kind, other in (("VGS", source), ("VGD", drain)):
            value = float(np.max(np.abs(vg - wave(other))))
            if value > best[0]:
                best = (value, name, kind)
    return best
