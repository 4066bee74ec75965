#!/usr/bin/env python3
"""Design-time runs of the comparator: trip point, delay, recovery, noise and current."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from kit import CORNERS, PDK_ROOT, diffusion, header  # noqa: E402

ROOT = os.path.dirname(HERE)
CELLS = os.path.join(ROOT, "cells")
CELL = os.environ.get("CMP_CELL", os.path.join(CELLS, "cmp.spice"))
RUNS = os.environ.get("CMP_RUNS", os.path.join(tempfile.gettempdir(), "cmp_runs"))

# bench bias per unit device, 10 uA by definition; other values model the reference over temperature
IBIAS = os.environ.get("CMP_IBIAS", "10u")


def fixture(corner, e2):
    """Supply, bench bias and the comparator with its rampctl-sized load."""
    vdd = CORNERS[corner]["vdd"]
    return f"""{header(corner)}
.include {CELL}
VDD vdd 0 {vdd}
VSS vss 0 0

* bench bias, ideal current into unit devices
IBP vbp 0 {IBIAS}
XMBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u {diffusion(4)}
IBN vdd vbn {IBIAS}
XMBN vbn vbn vss vss sg13_lv_nmos w=1u l=1u {diffusion(1)}

VE2 e2 0 {vdd if e2 else 0}
XCMP xp xn e2 vbp vbn det vdd vss cmp
CDET det 0 5f
"""


def differential_inputs(cm, vd_expr):
    return f"""VCM cm 0 {cm}
EP xp cm vd 0 0.5
EN xn cm vd 0 -0.5
VDIFF vd 0 {vd_expr}
"""


def run(name, text):
    os.makedirs(RUNS, exist_ok=True)
    shutil.copy(os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), RUNS)
    path = os.path.join(RUNS, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT)
    result = subprocess.run(["ngspice", "-b", path], cwd=RUNS, env=env,
                            capture_output=True, text=True, timeout=1800)
    with open(os.path.join(RUNS, name + ".log"), "w") as f:
        f.write(result.stdout + result.stderr)
    return result.stdout + result.stderr


def measures(log, names):
    values = {}
    for n in names:
        m = re.search(rf"^{n}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
        if m is None:
            raise RuntimeError(f"measure {n} failed, see log")
        values[n] = float(m.group(1))
    return values


def trip(corner, cm, e2):
    """Static trip point from a fine DC sweep of the differential input."""
    vdd = CORNERS[corner]["vdd"]
    text = f"* cmp trip point\n{fixture(corner, e2)}{differential_inputs(cm, 0)}" + f"""
.control
set num_threads=1
save v(det)
dc VDIFF -10m 30m 0.01m
meas dc vtrip when v(det)={vdd / 2} rise=1
.endc
.end
"""
    return measures(run(f"trip_{corner}_{cm}_{e2}", text), ["vtrip"])["vtrip"]


def ramp_delay(corner, cm, e2, slope_mv_ns, falling, threshold):
    """Delay from the crossing of the static threshold to DET, for a ramp through a 1 pF coupling."""
    vdd = CORNERS[corner]["vdd"]
    span = 0.12 if slope_mv_ns > 20 else 0.04
    start = -span if not falling else span
    t_ramp = 2 * span / (slope_mv_ns * 1e6)
    end = -start
    stim = f"""VCM cm 0 {cm}
VRAMP ramp 0 pwl(0 {start} 2n {start} {2e-9 + t_ramp} {end})
EP op cm ramp 0 {0.5 * 2.0}
EN on cm ramp 0 {-0.5 * 2.0}
CCP op xp 1p
CCN on xn 1p
CGP xp 0 1p
CGN xn 0 1p
RBP xp cm 100meg
RBN xn cm 100meg
"""
    edge = "fall" if falling else "rise"
    text = f"* cmp ramp delay\n{fixture(corner, e2)}{stim}" + f"""
.option method=gear reltol=1e-4
.ic v(xp)={cm + start / 2} v(xn)={cm - start / 2}
.control
set num_threads=1
save v(xp) v(xn) v(det) v(xcmp.o1p) v(xcmp.o1n) v(xcmp.o2p) v(xcmp.o2n) v(xcmp.o3) v(xcmp.d3)
tran 2p {2e-9 + t_ramp + 1e-9}
let vdiff = v(xp) - v(xn)
let v1 = v(xcmp.o1p) - v(xcmp.o1n)
let v2 = v(xcmp.o2p) - v(xcmp.o2n)
let v3 = v(xcmp.d3) - v(xcmp.o3)
meas tran tcross when vdiff={threshold} {'fall' if falling else 'rise'}=1
meas tran t1 when v1=0 cross=last
meas tran t2 when v2=0 cross=last
meas tran t3 when v3=0 cross=last
meas tran tdet when v(det)={vdd / 2} {edge}=1
meas tran va find vdiff at={{tcross - 0.2e-9}}
meas tran vb find vdiff at={{tcross + 0.2e-9}}
.endc
.end
"""
    log = run(f"ramp_{corner}_{cm}_{e2}_{slope_mv_ns}_{edge}", text)
    m = measures(log, ["tcross", "tdet", "va", "vb"])
    try:
        s = measures(log, ["t1", "t2", "t3"])
        print("  stage crossings after input (ns): " + " ".join(f"{(s[k] - m['tcross']) * 1e9:.3f}" for k in ("t1", "t2", "t3")))
    except RuntimeError:
        pass
    return m["tdet"] - m["tcross"], (m["vb"] - m["va"]) / 0.4e-9


def recovery(corner, e2, from_p, from_n, to_vd, cm=0.35, hold=10e-9):
    """Time from the end of a release edge to DET showing the new sign."""
    vdd = CORNERS[corner]["vdd"]
    t1 = hold
    t2 = hold + 100e-12
    stim = f"""VXP xp 0 pwl(0 {from_p} {t1} {from_p} {t2} {cm + to_vd / 2})
VXN xn 0 pwl(0 {from_n} {t1} {from_n} {t2} {cm - to_vd / 2})
"""
    edge = "rise" if to_vd > 0 else "fall"
    text = f"* cmp overdrive recovery\n{fixture(corner, e2)}{stim}" + f"""
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(det) v(xp) v(xn)
tran 2p {t2 + 4e-9}
meas tran tdet when v(det)={vdd / 2} {edge}=1 from={t1}
.endc
.end
"""
    log = run(f"rec_{corner}_{e2}_{from_p}_{from_n}_{to_vd}", text)
    return measures(log, ["tdet"])["tdet"] - t2


def noise(corner, cm, e2, vtrip, fmin=1e3, fmax=1e11):
    """Output noise at DET over the whole band, referred to the input by the DC gain."""
    text = f"* cmp noise\n{fixture(corner, e2)}{differential_inputs(cm, vtrip)}" + f"""
.control
set num_threads=1
op
print v(xcmp.o3) v(det)
ac dec 20 1e3 1e11
let gain = abs(v(det))
meas ac gdc find gain at=1e4
noise v(det) VDIFF dec 50 {fmin} {fmax}
setplot noise2
print onoise_total
.endc
.end
"""
    # the AC source drives the differential input
    text = text.replace(f"VDIFF vd 0 {vtrip}", f"VDIFF vd 0 dc {vtrip} ac 1")
    log = run(f"noise_{corner}_{cm}_{e2}", text)
    m = measures(log, ["gdc", "onoise_total"])
    return m["onoise_total"] / m["gdc"], m["gdc"]


def current(corner, e2):
    """Idle supply current of the comparator alone, from a transient."""
    text = f"* cmp current\n{fixture(corner, e2)}{differential_inputs(0.35, -0.05)}" + """
.control
set num_threads=1
save i(VDD) i(IBN) v(det)
tran 10p 20n
meas tran itotal avg i(VDD) from=10n to=20n
.endc
.end
"""
    m = measures(run(f"current_{corner}_{e2}", text), ["itotal"])
    # the bench bias draws IBIAS through IBN and IBIAS through the diode at VBP
    return -m["itotal"] - 2 * float(IBIAS.rstrip("u")) * 1e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", nargs="+")
    parser.add_argument("--corner", default="tt")
    a = parser.parse_args()
    c = a.corner
    if "trip" in a.what:
        for e2 in (0, 1):
            for cm in (0.30, 0.35, 0.40):
                print(f"trip {c} cm={cm} e2={e2}: {trip(c, cm, e2) * 1e3:.4f} mV", flush=True)
    if "delay" in a.what:
        t0 = trip(c, 0.35, 0)
        t1 = trip(c, 0.35, 1)
        d, s = ramp_delay(c, 0.35, 0, 70, False, t0)
        print(f"delay {c} coarse rising: {d * 1e9:.3f} ns at {s * 1e-6:.1f} mV/ns", flush=True)
        d, s = ramp_delay(c, 0.35, 1, 9, True, t1)
        print(f"delay {c} fine falling: {d * 1e9:.3f} ns at {s * 1e-6:.1f} mV/ns", flush=True)
    if "recovery" in a.what:
        cases = ((0.345, 0.355, 0.01), (0.355, 0.345, -0.01), (0.05, 0.65, 0.01), (0.65, 0.05, -0.01),
                 (0.2, 0.5, 0.01), (0.5, 0.2, -0.01), (0.35, 0.65, 0.01), (0.35, 0.05, -0.01))
        for fp, fn, to in cases:
            t = recovery(c, 0, fp, fn, to)
            print(f"recovery {c} from {fp}/{fn} to {to * 1e3:+.0f} mV: {t * 1e9:.3f} ns", flush=True)
    if "wrongway" in a.what:
        # DAC step first: X sits 0.18 V the wrong way until the preset pulls it back below the
        # threshold; the time to a valid DET bounds how soon after that the ramp may start
        for over in (0.02, 0.18, 0.30):
            for back in (-0.01, -0.05):
                t = recovery(c, 0, 0.35 + over / 2, 0.35 - over / 2, back, hold=3e-9)
                print(f"wrongway {c} held {over * 1e3:+.0f} mV, back to {back * 1e3:+.0f} mV: DET valid {t * 1e9:.3f} ns", flush=True)
    if "noise" in a.what:
        for e2 in (0, 1):
            vt = trip(c, 0.35, e2)
            n, g = noise(c, 0.35, e2, vt)
            print(f"noise {c} e2={e2}: {n * 1e6:.1f} uV rms, gain to DET {g:.0f}", flush=True)
    if "current" in a.what:
        for e2 in (0, 1):
            print(f"current {c} e2={e2}: {current(c, e2) * 1e6:.1f} uA", flush=True)


if __name__ == "__main__":
    main()
