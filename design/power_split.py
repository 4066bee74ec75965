#!/usr/bin/env python3
"""Mean supply and reference current of every block over one whole conversion, as a command bench."""

import argparse
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import adcrun  # noqa: E402

# nets whose current is counted in the power row
NETS = ("vdd", "vrefp", "vrefn", "vcm")
SOURCES = {"vdd": "i_vdd", "vrefp": "i_vrefp", "vrefn": "i_vrefn", "vcm": "i_vcom"}


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Port lists and bodies of every .subckt in a text, keyed by lower-case name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            found[current] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def flatten(deck, adc):
    """The deck with its one adc instance replaced by the instances inside adc, at top level.

    ngspice's .probe reaches only top-level instances, so the blocks are lifted out of adc
    unchanged and the deck's xadc.NAME references become NAME.
    """
    ports, body = adc
    lines = deck.splitlines()
    where = [i for i, line in enumerate(lines) if re.match(r"^xadc\s", line, flags=re.I)]
    if len(where) != 1:
        raise ValueError(f"expected one XADC instance in the deck, found {len(where)}")
    index = where[0]
    words = lines[index].split()
    if words[-1].lower() != "adc" or len(words) - 2 != len(ports):
        raise ValueError(f"XADC has {len(words) - 2} nodes for the {len(ports)} ports of adc")
    outer = dict(zip(ports, (w.lower() for w in words[1:-1])))

    deck_nodes = set()
    for line in lines[:index]:
        parts = line.split()
        if parts and parts[0][0].lower() in "vrc":
            deck_nodes.update(p.lower() for p in parts[1:3])

    instances = []
    for line in body:
        parts = line.split()
        if parts[0][0].lower() != "x":
            raise ValueError(f"adc holds a line that is not an instance: {line!r}")
        nodes = []
        for node in parts[1:-1]:
            name = node.lower()
            if name in outer:
                nodes.append(outer[name])
            elif name in deck_nodes:
                raise ValueError(f"inner node {name} of adc has the name of a bench node")
            else:
                nodes.append(name)
        instances.append((parts[0].lower(), nodes, parts[-1].lower()))

    flat = [f"{name} {' '.join(nodes)} {cell}" for name, nodes, cell in instances]
    rest = re.sub(r"xadc\.", "", "\n".join(lines[index + 1:]), flags=re.I)
    return "\n".join(lines[:index] + flat) + "\n" + rest + "\n", instances


def probes(instances, cells):
    """(instance, port, net, vector) of every instance terminal on a supply or reference net."""
    found = []
    for name, nodes, cell in instances:
        if cell not in cells:
            raise ValueError(f"no .subckt {cell} for {name}")
        ports = cells[cell][0]
        if len(ports) != len(nodes):
            raise ValueError(f"{name} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        for position, (port, net) in enumerate(zip(ports, nodes), 1):
            if net in NETS:
                found.append((name, port, net, position, f"{name}:{port}#branch"))
    return found


def instrument(deck, found):
    """.probe lines ahead of the control block, and one averaged current a terminal in it."""
    probe_lines = [f".probe I({name},{position})" for name, _, _, position, _ in found]
    measures = []
    for k, (name, port, net, _, vector) in enumerate(found):
        measures.append(f"meas tran iprobe{k} avg {vector} from=$&tpow0 to=$&tpow1")
        measures.append(f'echo "result probe {name}:{port} {net} $&iprobe{k}"')
    if deck.count("\n.control\n") != 1 or deck.count("\n.endc\n") != 1:
        raise ValueError("the deck needs exactly one .control block")
    deck = deck.replace("\n.control\n", "\n" + "\n".join(probe_lines) + "\n.control\n")
    return deck.replace("\n.endc\n", "\n" + "\n".join(measures) + "\n.endc\n")


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"git describe failed: {done.stderr.strip()}")
    return done.stdout.strip()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vin", type=float, default=0.011, help="differential DC input in volts")
    parser.add_argument("--minutes", type=float, default=30.0, help="time limit of the run")
    arguments = parser.parse_args()

    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    params = adcrun.timing("dc", 40.0)

    # the deck of one dc point, with adc's blocks at top level and a probe on each supply and reference pin
    deck = adcrun.deck_text(arguments.vin, params)
    deck = deck.replace(os.path.join(ROOT, "rtl/seq.spice"), adcrun.seq_copy(folder))
    library = open(os.environ["SIGNOFF_NETLIST"]).read()
    for parent in ("cells/mdac.spice", "cells/mdac_core.spice", "cells/adc.spice", "rtl/seq.spice"):
        library += "\n" + open(os.path.join(ROOT, parent)).read()
    cells = subcircuits(library)
    deck, instances = flatten(deck, cells["adc"])
    found = probes(instances, cells)
    deck = instrument(deck, found)

    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, os.path.join(folder, ".spiceinit"))
    open(os.path.join(folder, "split.sp"), "w").write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, "split.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "split.sp"], cwd=folder, env=env, stdout=log,
                                   stderr=subprocess.STDOUT)
        code, cpu = adcrun.wait_with_usage(process, 60 * arguments.minutes)
    output = open(os.path.join(folder, "split.log")).read()
    if code != 0:
        raise RuntimeError(f"ngspice exited {code}, see split.log")
    if re.search(r"^(Error|ERROR)|timestep too small|doAnalyses: TRAN|Could not find the instance", output, flags=re.M):
        raise RuntimeError("ngspice reported an error, see split.log")

    results = {}
    for match in re.finditer(r"^result (\S+) (\S+)$", output, flags=re.M):
        results[match.group(1)] = match.group(2)
    terminals = {}
    for match in re.finditer(r"^result probe (\S+) (\S+) (\S+)$", output, flags=re.M):
        terminals[match.group(1)] = (match.group(2), float(match.group(3)))
    if len(terminals) != len(found):
        raise RuntimeError(f"{len(terminals)} of {len(found)} probe currents were printed, see split.log")
    code_out = adcrun.code_of(results, folder, vdd)

    # the table that doc/plots.py reads; sources as the current they deliver, pins as drawn
    table = os.path.join(folder, "power_split.txt")
    with open(table, "w") as handle:
        handle.write("# Mean currents of one conversion (from the S edge to the end of T9), written by "
                     "design/power_split.py through design/power_split.toml\n")
        handle.write(f"commit {revision()}\ncorner {corner}\nvin_v {arguments.vin}\ncode {code_out}\n")
        handle.write(f"cpu_s {cpu:.1f}\nvdd_v {vdd}\n")
        handle.write("name net mean_current_a\n")
        for net in NETS:
            handle.write(f"source {net} {adcrun.drawn(results, folder, SOURCES[net])}\n")
        for name, (net, current) in terminals.items():
            handle.write(f"{name} {net} {current}\n")

    print(f"cpu_s = {cpu:.1f}")
    print(f"code = {code_out}")
    print(open(table).read(), end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"power_split: {error}", file=sys.stderr)
        sys.exit(1)
