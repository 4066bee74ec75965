"""Start-state checks of a run: an operating point that ngspice found, and latches at a rail."""

import re

# ngspice writes this note when its operating point failed and it fell back to a transient one
FALLBACK = re.compile(r"^Note: Transient op started", re.M)

# switch driver latches, phase levels, sub-ADC clocks and outputs, read just before the first S
START_NODES = ("oddq", "oddqn", "evenq", "evenqn", "fh", "fhn", "m", "fl", "bst", "bstn",
               "po", "ps", "cka", "ckb", "hia", "loa", "hib", "lob")

# a start level counts as a rail within this fraction of the supply
MARGIN = 0.1


def check_operating_point(log, name):
    if FALLBACK.search(log):
        raise RuntimeError(f"{name}: the operating point failed and ngspice fell back to a transient one")


def rail_distance(level, vdd):
    return min(abs(level), abs(level - vdd))


def check_start_levels(results, vdd, name, nodes=START_NODES):
    """Every start_NODE result within MARGIN of a rail; returns the node farthest from its rail."""
    worst, distance = None, -1.0
    for node in nodes:
        text = results.get(f"start_{node}")
        if text is None:
            raise RuntimeError(f"{name}: no result start_{node}")
        try:
            level = float(text)
        except ValueError:
            raise RuntimeError(f"{name}: result start_{node} is {text!r}") from None
        if rail_distance(level, vdd) > distance:
            worst, distance = node, rail_distance(level, vdd)
    if distance > MARGIN * vdd:
        level = float(results[f"start_{worst}"])
        raise RuntimeError(f"{name}: {worst} starts at {level:.3f} V, between the rails")
    return worst, distance
