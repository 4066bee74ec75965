"""Sampling order at a rising clock edge, from the waveforms that benches/order.sp writes."""

import numpy as np

# A sampling switch (NMOS, source at VREFN) counts as open once its gate has fallen to the lower
# of its two terminals, and the instant is the latest opening on the sampled node.
OFF_VGS = 0.0
# A released switch (bootstrapped gate) or a sub-ADC clock has started to move once it has left
# its level at the edge by this much.
START_V = 0.05
# a sampling switch counts as on before the edge above this gate to source voltage
ON_VGS = 0.3
# every event must come within this time of its edge
WINDOW = 5e-9


def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    if not names or data.size == 0 or data.shape[1] != len(names):
        raise ValueError(f"{path}: no waveform table")
    return {name.lower(): data[:, i] for i, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise KeyError(f"no waveform {name}")
    return waves[name]


def level_at(time, values, t):
    if t < time[0] or t > time[-1]:
        raise ValueError(f"{t:.4g} s lies outside the run")
    return float(np.interp(t, time, values))


def first_crossing(time, values, level, edge, falling):
    """First time after edge at which values reach level, interpolated between points."""
    stop = edge + WINDOW
    mask = (time >= edge) & (time <= stop)
    index = np.nonzero(mask)[0]
    if index.size < 2:
        raise ValueError(f"no samples after the edge at {edge:.4g} s")
    t = time[index]
    v = values[index]
    reached = v <= level if falling else v >= level
    if reached[0]:
        return float(t[0])
    hits = np.nonzero(reached)[0]
    if hits.size == 0:
        raise ValueError(f"no crossing of {level:.3f} V within {WINDOW * 1e9:.0f} ns of the edge at {edge:.4g} s")
    k = hits[0]
    t0, t1, v0, v1 = t[k - 1], t[k], v[k - 1], v[k]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def switch_off(waves, edge, gate, drain, source):
    """Time at which an NMOS with these nets reaches OFF_VGS, or None when it was off at the edge."""
    time = column(waves, "time")
    g, d, s = column(waves, gate), column(waves, drain), column(waves, source)
    vgs = g - np.minimum(d, s)
    if level_at(time, vgs, edge) < ON_VGS:
        return None
    return first_crossing(time, vgs, OFF_VGS, edge, falling=True)


def instant(waves, edge, switches):
    """Latest opening over the sampling switches (gate, drain, source) that were on at the edge."""
    times = [switch_off(waves, edge, *s) for s in switches]
    times = [t for t in times if t is not None]
    if not times:
        raise ValueError(f"no sampling switch was on at the edge at {edge:.4g} s")
    return max(times)


def release(waves, edge, gates):
    """Earliest and latest start to open over the sides of a released switch."""
    time = column(waves, "time")
    times = []
    for name in gates:
        values = column(waves, name)
        on = level_at(time, values, edge)
        times.append(first_crossing(time, values, on - START_V, edge, falling=True))
    return min(times), max(times)


def clock(waves, edge, name, vdd):
    time = column(waves, "time")
    values = column(waves, name)
    low = level_at(time, values, edge)
    if low > 0.1 * vdd:
        raise ValueError(f"{name} is not low at the edge at {edge:.4g} s ({low:.3f} V)")
    t = first_crossing(time, values, low + START_V, edge, falling=False)
    return t, t


def edge_gaps(waves, edge, switches, chain, vdd):
    """Gaps in seconds between consecutive events, and each event's earliest time from the edge.

    chain lists (label, gates) for released switches and (label, clock name) for the sub-ADC clock.
    A gap runs from the latest side of the earlier event to the earliest side of the later one, so
    a positive gap is a real order.
    """
    opened = instant(waves, edge, switches)
    events = [("instant", (opened, opened))]
    for label, nets in chain:
        if isinstance(nets, str):
            events.append((label, clock(waves, edge, nets, vdd)))
        else:
            events.append((label, release(waves, edge, nets)))
    gaps = []
    for (_, (_, before)), (label, (after, _)) in zip(events, events[1:]):
        gaps.append((label, after - before))
    return gaps, [(label, early - edge) for label, (early, _) in events]
