#!/usr/bin/env python3
"""Switch driver alone at the corners and their crossings: edge order, windows, levels and latch margins."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from kit import MODELS, PDK_ROOT  # noqa: E402

ROOT = os.path.dirname(HERE)
DECK = os.path.join(HERE, "swdrv_bench.sp")

# the sign-off corners, then the crossings the supply and temperature ranges allow
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=105, res="bcs", cap="bcs"),
    "ff_hot_low": dict(process="ff", vdd=1.14, temp=105, res="wcs", cap="wcs"),
    "ss_hot_low": dict(process="ss", vdd=1.14, temp=105, res="bcs", cap="bcs"),
}

TCLK = 40.0
FIRST = 20.0

# phases of the deck with the digit the active sub-ADC decides
PHASES = [("T8", "even", +1), ("T9", "odd", +1), ("S", "s", -1), ("T1", "odd", -1), ("T2", "even", +1),
          ("T3", "odd", 0)]

# ratioed latches of cells/swdrv.spice: true node, complement node, the windows that write them
LATCHES = {
    "odd": ("xdrv.oddq", "xdrv.oddqn", ["w23"]),
    "even": ("xdrv.evenq", "xdrv.evenqn", ["w23"]),
    "fh": ("fh", "xdrv.fhn", ["w23", "w34"]),
    "minus": ("xdrv.m", "fl", ["w23", "w34"]),
    "boost": ("bst", "bstn", ["pre", "capture"]),
}
CHAIN = ["xdrv.t1n", "xdrv.t2", "xdrv.t3n", "xdrv.t4", "xdrv.t5n", "xdrv.t6", "xdrv.xj.armn", "xdrv.w23", "xdrv.w34"]


def corner_header(name):
    c = CORNERS[name]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{c['process']}",
        f".lib {MODELS}/cornerRES.lib res_{c['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{c['cap']}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']} vcom=0.6 vref=0.5",
    ]) + "\n"


def deck_text(probes):
    """The deck with absolute cell paths and, for the reworked driver, its inner nodes saved."""
    text = open(DECK).read().replace("../cells/swdrv.spice", "swdrv.spice")
    text = text.replace("../cells/", os.path.join(ROOT, "cells") + "/")
    extra = " ".join(probes)
    text = text.replace("+ i(VDDS)\n", f"+ i(VDDS) {extra}\n")
    return text


def run(corner, cell, runs, probes):
    folder = os.path.join(runs, corner)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    shutil.copy(cell, os.path.join(folder, "swdrv.spice"))
    open(os.path.join(folder, "corner.inc"), "w").write(corner_header(corner))
    open(os.path.join(folder, "swdrv_bench.sp"), "w").write(deck_text(probes))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "swdrv_bench.sp"], cwd=folder, env=env,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = open(os.path.join(folder, "run.log")).read()
    if status != 0 or re.search(r"^(Error|ERROR)|timestep too small", output, re.M):
        raise RuntimeError(f"{corner}: ngspice failed, see {folder}/run.log")
    return folder, usage.ru_utime + usage.ru_stime


def load(folder):
    path = os.path.join(folder, "waves.txt")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise RuntimeError(f"{path}: unreadable")
    waves = {n.lower(): data[:, i] for i, n in enumerate(names)}
    waves["time"] = waves.pop(names[0].lower()) * 1e9
    return waves


def crossings(t, v, level):
    """Times (ns) and directions (+1 rising, -1 falling) where v crosses level."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    times = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return times, np.where(above[idx + 1], 1, -1)


def intervals(w, wave, vdd):
    """(start, end) in ns of every stretch where a signal is above vdd/2."""
    v = w[wave] if isinstance(wave, str) else wave
    times, dirs = crossings(w["time"], v, vdd / 2)
    spans = []
    start = w["time"][0] if v[0] > vdd / 2 else None
    for t, d in zip(times, dirs):
        if d > 0:
            start = t
        elif start is not None:
            spans.append((start, t))
            start = None
    if start is not None:
        spans.append((start, w["time"][-1]))
    return spans


def level_at(w, name, time):
    return float(np.interp(time, w["time"], w[name]))


def edge(w, name, start, stop, direction, vdd):
    """First crossing of vdd/2 in the given direction inside [start, stop], or None."""
    times, dirs = crossings(w["time"], w[name], vdd / 2)
    for t, d in zip(times, dirs):
        if start <= t <= stop and d == direction:
            return float(t)
    return None


def expected(kind, digit):
    """Logic level of each output once a phase has settled (and through its low half). C1's
    top-plate switch stays off in S, where its OUT links sample with the input switches, and the
    boost level in S is free."""
    odd, s, even = kind == "odd", kind == "s", kind == "even"
    trb, tra = odd, even
    levels = {
        "cka": odd, "ckb": not odd, "xrst": s, "insn": not s, "txa": odd or s, "txb": even,
        "tra": tra, "smpan": not (tra or s), "trb": trb, "smpbn": not trb,
        "pre": False, "pren": True, "start": not s,
        "fh": digit == 1, "fl": digit >= 0,
    }
    for mdac, window in (("a", trb), ("b", tra)):
        levels[f"dp{mdac}"] = window and digit == 1
        levels[f"dp{mdac}n"] = not levels[f"dp{mdac}"]
        levels[f"dm{mdac}"] = window and digit == -1
        levels[f"dm{mdac}n"] = not levels[f"dm{mdac}"]
        levels[f"dz{mdac}n"] = not (window and digit == 0)
    if not s:
        levels["bst"] = digit >= 0
        levels["bstn"] = digit < 0
    return levels


def check(corner, folder, latch_check):
    w = load(folder)
    vdd = CORNERS[corner]["vdd"]
    problems = []
    rows = []

    def logic(name, time):
        v = level_at(w, name, time)
        if 0.1 * vdd < v < 0.9 * vdd:
            problems.append(f"{name} at {v:.3f} V at {time:.2f} ns is no logic level")
        return v > vdd / 2

    # settled levels: after the ramp start, in the low half and just before the next edge
    for k, (label, kind, digit) in enumerate(PHASES):
        t0 = FIRST + k * TCLK
        last = min(t0 + TCLK - 0.2, w["time"][-1] - 0.05)
        for offset in (16.0, 30.0, TCLK - 0.2):
            at = min(t0 + offset, last)
            if at <= t0 + 14.0 and offset > 16.0:
                continue
            for name, want in expected(kind, digit).items():
                if logic(name, at) != want:
                    problems.append(f"{label}: {name} is {not want:d} at +{at - t0:.1f} ns, expected {want:d}")

    # glitches: two crossings of the same output closer than 150 ps
    for name in ["cka", "ckb", "xrst", "insn", "txa", "txb", "tra", "smpan", "trb", "smpbn", "dpa", "dpan",
                 "dma", "dman", "dzan", "dpb", "dpbn", "dmb", "dmbn", "dzbn", "pre", "pren", "bst", "bstn",
                 "start", "fh", "fl"]:
        times, _ = crossings(w["time"], w[name], vdd / 2)
        times = times[times > FIRST + TCLK - 1]
        if len(times) > 1 and np.min(np.diff(times)) < 0.15:
            i = int(np.argmin(np.diff(times)))
            problems.append(f"{name}: pulse of {1e3 * (times[i + 1] - times[i]):.0f} ps at {times[i]:.2f} ns")

    # edge order within each transfer that follows a settled phase
    for k in range(1, len(PHASES)):
        label, kind, digit = PHASES[k]
        t0 = edge(w, "clk", FIRST + k * TCLK - 1, FIRST + k * TCLK + 1, 1, vdd)
        if t0 is None:
            problems.append(f"{label}: no rising clock edge")
            continue
        end = t0 + 15
        old_tx, new_tx = ("txa", "txb") if kind == "even" else ("txb", "txa")
        row = {"phase": label}
        row["sample"] = max(e for e in (edge(w, n, t0, end, -1, vdd) for n in ("tra", "trb", "xrst"))
                            if e is not None) - t0
        if kind == "s" or PHASES[k - 1][1] == "s":
            row["tx_off"] = row["tx_on"] = None
        else:
            off = edge(w, old_tx, t0, end, -1, vdd)
            on = edge(w, new_tx, t0, end, 1, vdd)
            row["tx_off"] = None if off is None else off - t0
            row["tx_on"] = None if on is None else on - t0
            if off is None or on is None:
                problems.append(f"{label}: X links do not change over")
            elif on - off < 0.1:
                problems.append(f"{label}: new X link closes {1e3 * (on - off):.0f} ps after the old one opens")
            elif on < t0 + row["sample"]:
                problems.append(f"{label}: new X link closes before the top plates open")
        fire = edge(w, "cka" if kind == "odd" else "ckb", t0, end, 1, vdd)
        row["fire"] = None if fire is None else fire - t0
        if kind == "s":
            rows.append(row)
            continue

        # DAC step of the transferring capacitor, then preset, boost and ramp start
        mdac = "a" if kind == "odd" else "b"
        name = {1: f"dp{mdac}", -1: f"dm{mdac}", 0: f"dz{mdac}n"}[digit]
        dac = edge(w, name, t0, end, -1 if digit == 0 else 1, vdd)
        plate = f"xmd{mdac}.botp"
        target = {1: 0.85, 0: 0.6, -1: 0.35}[digit]
        pre_on = edge(w, "pre", t0, end, 1, vdd)
        pre_off = edge(w, "pre", t0, end, -1, vdd)
        boost = edge(w, "bst", t0 + 1, end, 1 if digit >= 0 else -1, vdd)
        start = edge(w, "start", t0 + 1, end, 1, vdd)
        for key, value in (("dac", dac), ("pre_on", pre_on), ("pre_off", pre_off), ("boost", boost),
                           ("start", start)):
            row[key] = None if value is None else value - t0
            if value is None:
                problems.append(f"{label}: no {key} edge")
        if None in (dac, pre_on, pre_off, boost, start):
            rows.append(row)
            continue
        row["plate_error_mv"] = 1e3 * (level_at(w, plate, pre_on) - target)
        row["dac_to_preset"] = pre_on - dac
        row["preset"] = pre_off - pre_on
        row["boost_to_start"] = start - boost
        if abs(row["plate_error_mv"]) > 10:
            problems.append(f"{label}: bottom plate {row['plate_error_mv']:.1f} mV from its level when the preset starts")
        if not dac < pre_on < pre_off < boost < start:
            problems.append(f"{label}: DAC, preset, boost and ramp start out of order")
        rows.append(row)

    # ratioed latches: both nodes at the rails after each write
    margins = {}
    if latch_check:
        windows = {"w23": intervals(w, "xdrv.w23", vdd), "w34": intervals(w, "xdrv.w34", vdd),
                   "pre": intervals(w, "pre", vdd),
                   "capture": intervals(w, np.minimum(w["pren"], w["xdrv.t6"]), vdd)}
        for name, (q, qn, writers) in LATCHES.items():
            # each flip must land early in the window that makes it: the share of the window left
            flips, _ = crossings(w["time"], w[q] - w[qn], 0.0)
            left = 1.0
            for flip in flips[flips > FIRST + TCLK - 1]:
                spans = [(a, b) for key in writers for a, b in windows[key] if a - 0.05 <= flip <= b]
                if not spans:
                    problems.append(f"latch {name} flips at {flip:.2f} ns outside its windows")
                    continue
                a, b = spans[0]
                left = min(left, (b - flip) / (b - a))
            margins[name + "_left"] = left
            worst = vdd
            for k in range(len(PHASES)):
                for offset in (16.0, 35.0):
                    at = FIRST + k * TCLK + offset
                    if at > w["time"][-1]:
                        continue
                    a, b = level_at(w, q, at), level_at(w, qn, at)
                    worst = min(worst, max(a, b) - min(a, b))
                    if min(a, b) > 0.1 * vdd or max(a, b) < 0.9 * vdd:
                        problems.append(f"latch {name} at {a:.3f}/{b:.3f} V at {at:.1f} ns")
            margins[name] = worst
    return rows, margins, problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=os.path.join(ROOT, "cells", "swdrv.spice"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--runs", default=os.path.join(tempfile.gettempdir(), "swdrv_runs"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--ports-only", action="store_true", help="a driver without the reworked inner nodes")
    arguments = parser.parse_args()

    corners = arguments.corners.split(",")
    probes = [] if arguments.ports_only else CHAIN + [n for q, qn, _ in LATCHES.values() for n in (q, qn)
                                                      if n.startswith("xdrv.")]
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {c: pool.submit(run, c, arguments.cell, arguments.runs, probes) for c in corners}
        for corner in corners:
            folder, cpu = futures[corner].result()
            rows, margins, problems = check(corner, folder, not arguments.ports_only)
            print(f"corner {corner}: cpu {cpu:.1f} s")
            for row in rows:
                print("  " + " ".join(f"{k}={v:.3f}" if isinstance(v, float) else f"{k}={v}"
                                      for k, v in row.items()))
            if margins:
                # share of its window left after each latch flips, and its swing in volts
                print("  latches " + " ".join(f"{k}={v:.3f}" for k, v in margins.items()))
            for p in problems:
                print(f"  FAIL {p}")
            failed |= bool(problems)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
