#!/usr/bin/env python3
"""Edge-order bench: one run of benches/order.sp, gaps between the sampling switches' edges."""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import adcrun  # noqa: E402
import modelrun  # noqa: E402
import ordermeas  # noqa: E402
import startstate  # noqa: E402

# rising edges of the deck's clock: S to T1, T1 to T2 (odd to even), T2 to T3 (even to odd)
EDGES = {"s": 60e-9, "odd": 100e-9, "even": 140e-9}


def sides(gate, plate):
    return [(gate, f"{plate}p", "vrefn"), (gate, f"{plate}n", "vrefn")]


# sampling switches on each sampled node, and what is released after them in order
ORDER = {
    "s": (sides("xrst", "x") + sides("tra", "xmda.top"),
          [("input", ["xcore.xinp.g", "xcore.xinn.g"]), ("link", ["xmda.xolp.g", "xmda.xoln.g"]),
           ("clock", "cka")]),
    "odd": (sides("trb", "xmdb.top"),
            [("link", ["xmdb.xolp.g", "xmdb.xoln.g"]), ("clock", "ckb")]),
    "even": (sides("tra", "xmda.top"),
             [("link", ["xmda.xolp.g", "xmda.xoln.g"]), ("clock", "cka")]),
}


def run(folder, minutes):
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, os.path.join(folder, ".spiceinit"))
    open(os.path.join(folder, "order.sp"), "w").write(modelrun.with_models(os.path.join(ROOT, "benches", "order.sp")))
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, "order.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "order.sp"], cwd=folder, env=env, stdout=log,
                                   stderr=subprocess.STDOUT)
        code, cpu = adcrun.wait_with_usage(process, 60 * minutes)
    output = open(os.path.join(folder, "order.log")).read()
    if code != 0:
        raise RuntimeError(f"{folder}: ngspice exited {code}")
    if re.search(r"^(Error|ERROR)|timestep too small|doAnalyses: TRAN", output, flags=re.M):
        raise RuntimeError(f"{folder}: ngspice reported an error, see order.log")
    startstate.check_operating_point(output, folder)
    startstate.check_start_levels(adcrun.parse_results(output), float(os.environ["SIGNOFF_VDD"]), folder)
    return cpu


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu = run(folder, 10.0)
    waves = ordermeas.load(os.path.join(folder, "edges.txt"))
    gaps = []
    for name, edge in EDGES.items():
        switches, chain = ORDER[name]
        edge_gaps, times = ordermeas.edge_gaps(waves, edge, switches, chain, vdd)
        print(f"edge {name}: " + ", ".join(f"{label} {1e12 * t:.1f} ps" for label, t in times)
              + " from the rising edge")
        for label, gap in edge_gaps:
            print(f"{name}_{label}_gap_ps = {1e12 * gap:.1f}")
            gaps.append(gap)
    print(f"cpu_s = {cpu:.1f}")
    print(f"gap_min_ps = {1e12 * min(gaps):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"orderrun: {error}", file=sys.stderr)
        sys.exit(1)
