#!/usr/bin/env python3
"""Bootstrapped switch alone at a corner: gate-oxide stress, gate edges, on-resistance over 0.3 to 0.9 V."""

import argparse
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import oxide  # noqa: E402
from kit import PDK_ROOT, header  # noqa: E402

DECK = os.path.join(HERE, "bootsw_bench.sp")
PROBE = 10e-6


def run(folder, corner, cell, params):
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    shutil.copy(cell, os.path.join(folder, "bootsw.spice"))
    open(os.path.join(folder, "corner.inc"), "w").write(header(corner))
    text = open(DECK).read()
    values = " ".join(f"{k}={v}" for k, v in params.items())
    text = re.sub(r"^\.param va=.*$", lambda m: m.group(0) + "\n.param " + values, text, count=1, flags=re.M)
    open(os.path.join(folder, "bench.sp"), "w").write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env, capture_output=True, text=True)
    output = done.stdout + done.stderr
    open(os.path.join(folder, "run.log"), "w").write(output)
    if done.returncode != 0 or re.search(r"^(Error|ERROR)|timestep too small", output, re.M):
        raise RuntimeError(f"{folder}: ngspice failed, see run.log")
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^result (\S+) (\S+)$", output, re.M)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cell", default=os.path.join(ROOT, "cells", "bootsw.spice"))
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "bootsw_check"))
    parser.add_argument("--va", type=float, default=0.85)
    parser.add_argument("--vb", type=float, default=0.35)
    arguments = parser.parse_args()
    base = os.path.join(arguments.runs, arguments.corner)

    # stress and edges with A high and B far below it
    folder = os.path.join(base, "stress")
    result = run(folder, arguments.corner, arguments.cell, {"va": arguments.va, "vb": arguments.vb})
    files = [(open(os.path.join(folder, "bootsw.spice")).read(), "bootsw.spice"),
             (open(os.path.join(folder, "bench.sp")).read(), "bench.sp")]
    devices, _ = oxide.flatten(*oxide.parse(files))
    waves = oxide.read_raw(os.path.join(folder, "stress.raw"))
    print(f"gate peak {result['gmax']:.3f} V, rise {result['rise_ns']:.3f} ns, fall {result['fall_ns']:.3f} ns, "
          f"A after turn-off down to {result['a_min']:.3f} V, bottom plate down to {result['cbot_min']:.3f} V")
    for name, drain, gate, source in devices:
        vg = waves[gate]
        vgs = max(abs(vg - (waves[source] if source != "0" else 0 * vg)))
        vgd = max(abs(vg - (waves[drain] if drain != "0" else 0 * vg)))
        print(f"  {name:10s} VGS {vgs:.3f} V  VGD {vgd:.3f} V")
    value, name, kind = oxide.worst(devices, waves)
    print(f"worst {kind} {value:.3f} V at {name}")

    # on-resistance with a probe current out of B
    levels = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
    ron = []
    for level in levels:
        r = run(os.path.join(base, f"ron{level}"), arguments.corner, arguments.cell,
                {"va": level, "vb": level, "iprobe": PROBE})
        ron.append((r["va_on"] - r["vb_on"]) / PROBE)
    print("on-resistance " + " ".join(f"{v:.1f}:{r:.0f}" for v, r in zip(levels, ron)) +
          f" ohm, spread {max(ron) - min(ron):.0f} ohm")


if __name__ == "__main__":
    main()
