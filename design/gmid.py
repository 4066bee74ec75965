#!/usr/bin/env python3
"""gm/ID tables for sg13_lv NMOS and PMOS (W = 1 um, |VDS| = 0.3 V) at the three corners."""

import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import CORNERS, PDK_ROOT, diffusion, header  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
TABLES = os.path.join(HERE, "tables")
LENGTHS = [0.13, 0.25, 0.5, 1.0]
WIDTH = 1.0
VDS = 0.3
VGS_STEP = 0.01
VGS_MAX = 1.2
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]


def deck(kind, corner):
    # PMOS is swept with the source at the top rail so that vgs and vds stay positive magnitudes
    lines = [f"* gm/ID sweep {kind} {corner}", header(corner)]
    if kind == "nmos":
        lines += ["VD d 0 {VDS}".format(VDS=VDS), "VG g 0 0"]
        for i, l in enumerate(LENGTHS):
            lines.append(f"XM{i} d g 0 0 sg13_lv_nmos w={WIDTH}u l={l}u {diffusion(WIDTH)}")
    else:
        lines += ["VS s 0 {0}".format(VGS_MAX), f"VD s d {VDS}", "VG s g 0"]
        for i, l in enumerate(LENGTHS):
            lines.append(f"XM{i} d g s s sg13_lv_pmos w={WIDTH}u l={l}u {diffusion(WIDTH)}")
    device = f"sg13_lv_{kind}"
    saves = [f"@n.xm{i}.n{device}[{q}]" for i in range(len(LENGTHS)) for q in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(saves),
        f"dc VG 0 {VGS_MAX} {VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata sweep.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(kind, corner):
    work = tempfile.mkdtemp(prefix=f"gmid_{kind}_{corner}_")
    shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), work)
    with open(os.path.join(work, "sweep.sp"), "w") as f:
        f.write(deck(kind, corner))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=env,
                            capture_output=True, text=True)
    out = os.path.join(work, "sweep.txt")
    if result.returncode != 0 or not os.path.exists(out):
        raise RuntimeError(f"ngspice failed for {kind} {corner} in {work}")

    with open(out) as f:
        names = f.readline().split()
        data = [[float(x) for x in line.split()] for line in f if line.strip()]
    shutil.rmtree(work)

    rows = []
    for i, l in enumerate(LENGTHS):
        col = {q: names.index(f"@n.xm{i}.n{'sg13_lv_' + kind}[{q}]") for q in QUANTITIES}
        for r in data:
            vgs = r[0]
            ids = abs(r[col["ids"]])
            gm = abs(r[col["gm"]])
            gds = abs(r[col["gds"]])
            cgg = abs(r[col["cgg"]]) + abs(r[col["cgsol"]]) + abs(r[col["cgdol"]])
            if vgs <= 0 or ids <= 0:
                continue
            rows.append(dict(
                l_um=l, vgs=round(vgs, 4), id_per_um=ids / WIDTH, gm_id=gm / ids,
                gm_gds=gm / gds if gds > 0 else float("inf"),
                ft_hz=gm / (2 * math.pi * cgg) if cgg > 0 else 0.0))
    return kind, corner, rows


def write(kind, corner, rows):
    path = os.path.join(TABLES, f"{kind}_{corner}.csv")
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_hz"])
        for r in rows:
            w.writerow([r["l_um"], f"{r['vgs']:.3f}", f"{r['id_per_um']:.5e}",
                        f"{r['gm_id']:.4g}", f"{r['gm_gds']:.4g}", f"{r['ft_hz']:.4e}"])
    return path


def main():
    os.makedirs(TABLES, exist_ok=True)
    jobs = [(k, c) for c in CORNERS for k in ("nmos", "pmos")]
    # two ngspice runs at a time, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    count = sum(len(write(*r) and r[2]) for r in results)
    print(f"gmid: wrote {len(results)} tables ({count} rows) to {os.path.relpath(TABLES)}; "
          f"W={WIDTH} um, |VDS|={VDS} V, vgs is |VGS|, ft from gm and cgg plus overlaps")


if __name__ == "__main__":
    main()
