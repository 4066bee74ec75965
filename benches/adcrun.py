#!/usr/bin/env python3
"""Whole-converter benches: each input point is one single-threaded ngspice run of benches/adc_tb.sp,
and the points of a bench run side by side."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import adcmeas  # noqa: E402
import oxide  # noqa: E402
import startstate  # noqa: E402

PARENTS = ["cells/mdac.spice", "cells/mdac_core.spice", "cells/adc.spice", "rtl/seq.spice"]

# differential inputs in volts
POINTS = {
    # One set of conversions gives the codes, the power and every transfer's residue. The ends
    # (+-0.481 V, 19 mV in from full scale) start first residues near +-0.46 V, the outer half of
    # the residue range, and +-0.123 and +-0.127 V sit just on either side of each threshold with
    # +0.125 V exactly on one; -0.31, +0.011 and +0.31 V fill the gaps of the code error's range.
    "dc": [-0.481, -0.31, -0.127, -0.123, 0.011, 0.123, 0.125, 0.127, 0.31, 0.481],
    # just above +VREF/4 (digit +1, residue near its preset), just below it, full scale, and just
    # below -VREF/4 (digit -1, the longest coarse ramp, from the -VREF - 150 mV preset to about +VREF/2)
    "transfer": [0.127, 0.123, 0.495, -0.127],
}

# The transfer bench's full-scale point also records every thin-oxide MOS's terminals: the boosted
# gates of the input switches and OUT links peak there, in S and T1.
FULL_SCALE = 0.495


def timing(bench, period_ns, readout=True):
    """Deck parameters for one conversion: reset from power-up, S from the first rising edge, T1..T9, next S.

    Without readout the run ends just after T9's transfer reading, with no code or power measured.
    """
    t = period_ns
    s_start = t / 2
    params = {
        "tclk": f"{t}n",
        # reset released halfway to the first edge, start state read half a nanosecond before it
        "trelease": f"{t / 4}n",
        "tstate": f"{s_start - 0.5}n",
        "tphase": f"{s_start + t}n",
        "tres": f"{s_start + 2 * t - 1}n",
        "tcode": f"{s_start + 10 * t + t / 2 + 2}n",
        "tpow0": f"{s_start}n",
        "tpow1": f"{s_start + 10 * t}n",
        "tstop": f"{s_start + 2 * t + 0.5}n" if bench == "transfer" else f"{s_start + 10 * t + t / 2 + 5}n",
        "whole": "0" if bench == "transfer" else "1",
    }
    if not readout:
        params["tstop"] = f"{s_start + 10 * t + 0.5}n"
    params["readout"] = "1" if readout else "0"
    return params


def deck_text(vin, params, saves=()):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = open(os.path.join(ROOT, "benches", "adc_tb.sp")).read()
    if saves:
        body = with_oxide_raw(body, saves)
    lines = body.splitlines()
    title, rest = lines[0], lines[1:]
    includes = [f".include {header}", f".include {netlist}"]
    for parent in PARENTS:
        includes.append(f".include {os.path.join(ROOT, parent)}")
    values = " ".join(f"{k}={v}" for k, v in params.items())
    text = "\n".join(rest)
    text, found = re.subn(r"^\.param vin=.*$", f".param vin={vin} {values}", text, count=1, flags=re.M)
    if not found:
        raise RuntimeError("benches/adc_tb.sp has no '.param vin=' line to set the point")
    return "\n".join([title] + includes + [text]) + "\n"


def with_oxide_raw(body, saves):
    """The deck with the given save lines added and every saved vector written to oxide.raw after the transient."""
    lines = body.splitlines()
    found = [i for i, line in enumerate(lines) if re.match(r"tran\s", line)]
    if len(found) != 1:
        raise RuntimeError(f"benches/adc_tb.sp has {len(found)} 'tran' lines, needs exactly one")
    i = found[0]
    return "\n".join(lines[:i] + list(saves) + [lines[i], "write oxide.raw"] + lines[i + 1:]) + "\n"


def oxide_devices():
    """Thin-oxide MOS of the converter under the bench's top instance, and the thick-oxide count."""
    files = [(open(os.environ["SIGNOFF_NETLIST"]).read(), os.environ["SIGNOFF_NETLIST"])]
    for parent in PARENTS:
        files.append((open(os.path.join(ROOT, parent)).read(), parent))
    files.append((open(os.path.join(ROOT, "benches", "adc_tb.sp")).read(), "benches/adc_tb.sp"))
    return oxide.flatten(*oxide.parse(files))


IMAGE = "$ROOT/build/rtl/cyclic_seq.vvp"


def seq_copy(folder):
    """seq.spice names the sequencer image under $ROOT, which ngspice does not expand.

    ngspice also folds d_cosim's sim_args to lower case, so a project path with capitals would
    name no file: the image is linked into the run folder and named relative to it.
    """
    image = os.path.join(folder, "cyclic_seq.vvp")
    if not os.path.lexists(image):
        os.symlink(os.path.join(ROOT, "build", "rtl", "cyclic_seq.vvp"), image)
    text = open(os.path.join(ROOT, "rtl", "seq.spice")).read()
    if IMAGE not in text:
        raise RuntimeError(f"rtl/seq.spice does not name the sequencer image as {IMAGE}")
    text = text.replace(IMAGE, "./cyclic_seq.vvp").replace("$ROOT", ROOT)
    path = os.path.join(folder, "seq.spice")
    open(path, "w").write(text)
    return path


def wait_with_usage(process, seconds):
    """Exit code and CPU seconds of a child, which is killed after the given wall time."""
    deadline = time.monotonic() + seconds
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            raise subprocess.TimeoutExpired(process.args, seconds)
        time.sleep(0.5)


def parse_results(output):
    """The 'result NAME VALUE' lines of a run's log, as text."""
    return {match.group(1): match.group(2) for match in re.finditer(r"^result (\S+) (\S+)$", output, flags=re.M)}


def run_point(folder, vin, params, minutes, saves=()):
    os.makedirs(folder, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, os.path.join(folder, ".spiceinit"))
    # a raw file left by an earlier run in the same folder must not stand in for this one's
    raw = os.path.join(folder, "oxide.raw")
    if os.path.exists(raw):
        os.remove(raw)
    text = deck_text(vin, params, saves).replace(os.path.join(ROOT, "rtl/seq.spice"), seq_copy(folder))
    deck = os.path.join(folder, "point.sp")
    open(deck, "w").write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, "point.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "point.sp"], cwd=folder, env=env, stdout=log,
                                   stderr=subprocess.STDOUT)
        code, cpu = wait_with_usage(process, 60 * minutes)
    output = open(os.path.join(folder, "point.log")).read()
    results = dict(parse_results(output), cpu_s=f"{cpu}")
    if code != 0:
        raise RuntimeError(f"{folder}: ngspice exited {code}")
    if re.search(r"^(Error|ERROR)|timestep too small|doAnalyses: TRAN", output, flags=re.M):
        raise RuntimeError(f"{folder}: ngspice reported an error, see point.log")
    startstate.check_operating_point(output, folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    startstate.check_start_levels(results, vdd, folder)
    return results


def number(results, name, folder):
    text = results.get(name)
    if text is None:
        raise RuntimeError(f"{folder}: no result {name}")
    try:
        return float(text)
    except ValueError:
        raise RuntimeError(f"{folder}: result {name} is {text!r}") from None


def logic_level(level, vdd, name):
    """True or False for a level within 20% of a rail; anything between is an error."""
    if 0.2 * vdd < level < 0.8 * vdd:
        raise RuntimeError(f"{name} at {level:.3f} V is no logic level")
    return level > vdd / 2


def code_of(results, folder, vdd):
    """CODE[9:0] read from the bit levels bit9 .. bit0, which must be read while VALID is high."""
    code = 0
    for k in range(10):
        code |= logic_level(number(results, f"bit{k}", folder), vdd, f"{folder}: CODE{k}") << k
    if not logic_level(number(results, "valid", folder), vdd, f"{folder}: VALID"):
        raise RuntimeError(f"{folder}: VALID is not high when CODE is read")
    return code


def digit_of(results, folder, vdd, transfer):
    """Frozen digit of transfer 1..9 from FH and FL: +1 for both high, -1 for both low, 0 otherwise (FH without FL too)."""
    high = logic_level(number(results, f"fh{transfer}", folder), vdd, f"{folder}: FH{transfer}")
    low = logic_level(number(results, f"fl{transfer}", folder), vdd, f"{folder}: FL{transfer}")
    if high and low:
        return 1
    if not (high or low):
        return -1
    return 0


def drawn(results, folder, name):
    """Mean current a source delivers into the circuit; ngspice gives it as negative."""
    return -number(results, name, folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(POINTS))
    parser.add_argument("--period-ns", type=float, default=40.0)
    # under sign-off several benches share the cores, so one point may take three times its own time
    parser.add_argument("--minutes", type=float, default=85.0, help="time limit of one run")
    # sign-off counts a command bench as one core and runs several at once, so each takes at most four,
    # and no more than the cores this process may run on (a CI machine may have only two)
    parser.add_argument("--jobs", type=int, default=min(4, len(os.sched_getaffinity(0))))
    parser.add_argument("--vin", type=float, nargs="+", help="design runs: these inputs in volts in place of the bench's")
    arguments = parser.parse_args()

    out = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    points = arguments.vin or POINTS[arguments.bench]
    params = timing(arguments.bench, arguments.period_ns)

    # the oxide check runs on the transfer bench's full-scale point only, so it adds no conversion
    devices, thick = oxide_devices() if arguments.bench == "transfer" else ([], 0)
    saves = oxide.save_lines(oxide.nodes_of(devices)) if devices else []
    checked = [arguments.bench == "transfer" and v == FULL_SCALE for v in points]

    folders = [os.path.join(out, f"point{i}") for i in range(len(points))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(arguments.jobs, len(points))) as pool:
        futures = [pool.submit(run_point, f, v, params, arguments.minutes, saves if c else ())
                   for f, v, c in zip(folders, points, checked)]
        results = [future.result() for future in futures]

    # CPU of the single-threaded ngspice runs, for the run table; no row reads it
    seconds = [number(r, "cpu_s", f) for r, f in zip(results, folders)]
    print(f"cpu_point_s = {sum(seconds) / len(seconds):.1f}")
    print(f"cpu_bench_s = {sum(seconds):.1f}")

    if arguments.bench == "dc":
        codes = [code_of(r, f, vdd) for r, f in zip(results, folders)]
        with open(os.path.join(out, "dc.txt"), "w") as table:
            table.write("vin code\n")
            for v, c in zip(points, codes):
                table.write(f"{v} {c}\n")
        # mean over the points of the current each source delivers
        currents = {}
        for name in ("i_vdd", "i_vrefp", "i_vrefn", "i_vcom"):
            values = [drawn(r, f, name) for r, f in zip(results, folders)]
            currents[name] = sum(values) / len(values)
        with open(os.path.join(out, "power.txt"), "w") as table:
            table.write(f"vdd_v {vdd}\nname mean_current_a\n")
            for name, value in currents.items():
                table.write(f"{name} {value}\n")
        for v, c in zip(points, codes):
            print(f"point vin {v:+.4f} V code {c}")

        # every transfer of the same conversions, for the residue row
        with open(os.path.join(out, "residue.txt"), "w") as table:
            table.write("vin transfer held digit vout vref\n")
            for v, r, f in zip(points, results, folders):
                for k in range(1, 10):
                    held = number(r, f"held{k}", f)
                    digit = digit_of(r, f, vdd, k)
                    vout = number(r, f"vout{k}", f)
                    pins = number(r, f"vref{k}", f)
                    table.write(f"{v} {k} {held} {digit} {vout} {pins}\n")
                    error = 1e3 * (vout - (2 * held - digit * pins))
                    print(f"point vin {v:+.4f} V T{k} held {held:+.5f} V digit {digit:+d} "
                          f"residue {vout:+.5f} V error {error:+.3f} mV")
        post = [sys.executable, os.path.join(ROOT, "benches", "post_dc.py"), "--points", str(len(points)),
                "--transfers", str(9 * len(points))]
    else:
        start = float(params["tphase"].rstrip("n"))
        names = ["spare_ns", "spare_below_ns", "spare_full_ns", "spare_long_ns"]
        for name, v, r, f in zip(names, points, results, folders):
            end = number(r, "e2_end", f) * 1e9
            spare = adcmeas.spare_time(end, start, period_ns=arguments.period_ns)
            print(f"point vin {v:+.4f} V fine phase ends {end - start:.2f} ns into T1")
            print(f"{name} = {spare:.3f}")
        # lowest level of either X pin in T1: below about 0.1 V the off switches at X start to leak
        lowest = min(min(number(r, "xp_min", f), number(r, "xn_min", f)) for r, f in zip(results, folders))
        print(f"x_min_v = {lowest:.4f}")

        # largest gate-oxide stress at full scale; a design run without that point prints none
        for f, c in zip(folders, checked):
            if c:
                waves = oxide.read_raw(os.path.join(f, "oxide.raw"))
                value, device, kind = oxide.worst(devices, waves)
                print(f"oxide check: {len(devices)} thin-oxide MOS, {thick} thick-oxide MOS left out")
                print(f"oxide worst {kind} {value:.4f} V at {device}")
                print(f"oxide_max_v = {value:.4f}")
        return 0

    done = subprocess.run(post, env=dict(os.environ, SIGNOFF_DIR=out), capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    return done.returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"adcrun: {error}", file=sys.stderr)
        sys.exit(1)
