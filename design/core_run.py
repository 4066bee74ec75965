#!/usr/bin/env python3
"""Runs benches/core.sp outside sign-off at one corner, with the cells of this checkout or of another folder."""

import argparse
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from kit import PDK_ROOT, header  # noqa: E402

ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import startstate  # noqa: E402
DRAWN = ["cmp", "rampctl", "ramp"]


def deck(corner, cells, bench, mismatch):
    lines = open(bench).read().splitlines()
    title, body = lines[0], "\n".join(lines[1:])
    includes = [f".include {os.path.join(cells, name + '.spice')}" for name in DRAWN]
    body = body.replace("$ROOT/cells/", os.path.join(ROOT, "cells") + "/")
    return "\n".join([title, header(corner, mismatch)] + includes + [body]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", default=os.path.join(ROOT, "cells"), help="folder with cmp, rampctl, ramp")
    parser.add_argument("--bench", default=os.path.join(ROOT, "benches", "core.sp"))
    parser.add_argument("--run", default=None, help="run folder")
    parser.add_argument("--seed", type=int, default=None, help="mismatch sample with this seed")
    parser.add_argument("--waves", nargs="*", default=None, help="write waves.txt with these extra nodes")
    arguments = parser.parse_args()

    folder = arguments.run or os.path.join(ROOT, "build", "core", arguments.corner)
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    text = deck(arguments.corner, arguments.cells, arguments.bench, arguments.seed is not None)
    if arguments.seed is not None:
        text = text.replace("set num_threads=1", f"set num_threads=1\nsetseed {arguments.seed}")
    if arguments.waves is not None:
        extra = " ".join(arguments.waves)
        nodes = "outp outn xp xn e1 e2 det start " + extra
        if extra:
            text = re.sub(r"^tran ", f"save {extra}\ntran ", text, count=1, flags=re.M)
        text = text.replace("\n.endc", f"\nwrdata waves.txt {nodes}\n.endc")
    open(os.path.join(folder, "core.sp"), "w").write(text)

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", "core.sp"], cwd=folder, env=env, capture_output=True, text=True)
    after = os.times()
    log = done.stdout + done.stderr
    open(os.path.join(folder, "core.log"), "w").write(log)
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    for line in log.splitlines():
        if line.startswith(("slot ", "core:")) or re.match(r"^\w+ = ", line):
            print(line)
    print(f"cpu_s = {cpu:.1f}")
    if done.returncode != 0 or re.search(r"^(Error|ERROR)|timestep too small", log, flags=re.M):
        print(f"ngspice failed, see {folder}/core.log")
        return 1
    try:
        startstate.check_operating_point(log, folder)
    except RuntimeError as error:
        print(error)
        return 1
    if "max_deviation_mv" not in log:
        print("no figure")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
