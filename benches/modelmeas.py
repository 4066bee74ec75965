"""Figures of the real-number model: its parameters from the block simulations, its spectrum and
linearity, and its residue against the transistors'."""

import math
import re

import numpy as np


SLOT = re.compile(
    r"^slot (?P<slot>\d+) (?:mdac (?P<mdac>[AB]) )?digit (?P<digit>-?\d+) ideal (?P<ideal>\S+) V error (?P<error>\S+) mV, "
    r"X off by (?P<xerr>\S+) mV, .*held (?P<held>\S+) V, reference (?P<vref>\S+) V$", re.M)
RESULT = re.compile(r"^result (\S+) (\S+)$", re.M)


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite")
    return number


def results(log, names):
    """The 'result NAME VALUE' lines of a deck's log; every name asked for must be there."""
    found = {m.group(1): m.group(2) for m in RESULT.finditer(log)}
    values = {}
    for name in names:
        if name not in found:
            raise ValueError(f"no result {name} in the log")
        values[name] = _finite(found[name], name)
    return values


def core_slots(log, count=6):
    """Slot lines of the core bench: MDAC, digit, held level, reference, residue and X error, in
    volts. A line without an MDAC is a first transfer of MDAC A."""
    slots = []
    for m in SLOT.finditer(log):
        digit = int(m.group("digit"))
        if digit not in (-1, 0, 1):
            raise ValueError(f"slot {m.group('slot')}: digit {digit}")
        ideal = _finite(m.group("ideal"), "ideal")
        error = _finite(m.group("error"), "error") * 1e-3
        slots.append({
            "mdac": m.group("mdac") or "A",
            "digit": digit,
            "held": _finite(m.group("held"), "held"),
            "vref": _finite(m.group("vref"), "reference"),
            "vout": ideal + error,
            "x_error": _finite(m.group("xerr"), "X error") * 1e-3,
        })
    if len(slots) != count:
        raise ValueError(f"core bench: {len(slots)} slot lines where {count} were expected")
    return slots


def capacitor_ratio(c_positive, c_negative, cf_positive, cf_negative):
    """C/CF of a differential MDAC: the mean of the two halves' ratios."""
    values = [_finite(v, "capacitance") for v in (c_positive, c_negative, cf_positive, cf_negative)]
    if min(values) <= 0:
        raise ValueError("capacitance: not positive")
    return (values[0] / values[2] + values[1] / values[3]) / 2


def core_fit(slots, ratio_a, ratio_b):
    """Offsets and gain error of the residue from the core bench's transfers.

    Each slot's residue is compared with the charge balance (1 + r) v - r D VREF of its own
    capacitors. The first transfers (MDAC A's slots) must have digits of both signs; their errors
    are fitted as offset + gain_error * ideal. MDAC B's slots are later transfers, and their
    constant is the mean error left once the gain error is applied. MDAC A's later transfers pass
    the same X links and X node, so their constant is MDAC B's scaled by (1 + rA) / (1 + rB).
    """
    ratio_a = _finite(ratio_a, "ratio A")
    ratio_b = _finite(ratio_b, "ratio B")
    first = [s for s in slots if s.get("mdac", "A") == "A"]
    later = [s for s in slots if s.get("mdac") == "B"]
    if not first or not later:
        raise ValueError("core fit: needs first transfers and MDAC B transfers")
    if not ({1, -1} <= {s["digit"] for s in first}):
        raise ValueError("core fit: the first transfers need digits of both signs")

    ideal = np.array([(1 + ratio_a) * s["held"] - ratio_a * s["digit"] * s["vref"] for s in first])
    error = np.array([s["vout"] for s in first]) - ideal
    if np.ptp(ideal) < 0.1:
        raise ValueError("core fit: the slots span less than 0.1 V of residue")
    design = np.column_stack([np.ones_like(ideal), ideal])
    (offset, gain_error), *_ = np.linalg.lstsq(design, error, rcond=None)

    ideal_b = np.array([(1 + ratio_b) * s["held"] - ratio_b * s["digit"] * s["vref"] for s in later])
    offset_b = float(np.mean(np.array([s["vout"] for s in later]) - (1 + gain_error) * ideal_b))
    return {"offset_first": float(offset), "gain_error": float(gain_error),
            "offset_b": offset_b, "offset_a": offset_b * (1 + ratio_a) / (1 + ratio_b)}


def noise_gain(ratio, cx, cf):
    """X's error reaches OUT as (C + CF + Cx)/CF."""
    cf = _finite(cf, "CF")
    if cf <= 0:
        raise ValueError("CF: not positive")
    return 1 + _finite(ratio, "ratio") + _finite(cx, "Cx") / cf


def transfer_noise(comparator_rms, gain, hold_rms):
    """rms noise added to each residue: the comparator's through the noise gain, and the kT/C
    that the next capacitor keeps as it samples OUT."""
    comparator_rms = _finite(comparator_rms, "comparator noise")
    hold_rms = _finite(hold_rms, "hold noise")
    if comparator_rms < 0 or hold_rms < 0:
        raise ValueError("noise: negative")
    return math.hypot(comparator_rms * _finite(gain, "noise gain"), hold_rms)


def spectrum(codes, cycles, bits=10):
    """SNDR, SFDR and ENOB of a coherent sine record, and its one-sided spectrum in dBFS."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if codes.ndim != 1 or count < 64:
        raise ValueError("spectrum: fewer than 64 codes")
    if not np.all(np.isfinite(codes)) or codes.min() < 0 or codes.max() > 2 ** bits - 1:
        raise ValueError("spectrum: a code outside the range")
    if int(cycles) != cycles or not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise ValueError("spectrum: cycles must be a whole number below half the record, prime to it")
    cycles = int(cycles)

    bins = np.abs(np.fft.rfft(codes - codes.mean())) ** 2 / count ** 2
    bins[1:-1] *= 2
    bins[0] = 0.0
    full_scale = (2 ** bits / 2) ** 2 / 2
    signal = bins[cycles]
    if signal <= 0:
        raise ValueError("spectrum: no signal")
    others = np.delete(bins, [0, cycles])
    noise = others.sum()
    sndr = 10 * math.log10(signal / noise)
    sfdr = 10 * math.log10(signal / others.max())
    frequencies = np.arange(bins.size) / count
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(np.maximum(bins, 1e-30) / full_scale)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02,
            "signal_dbfs": 10 * math.log10(signal / full_scale),
            "frequency": frequencies, "power_dbfs": dbfs}


def linearity(codes, bits=10):
    """DNL and INL in LSB from the code histogram of a slow full-scale ramp.

    The two end codes hold the overrange and are left out.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("linearity: no codes")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > 2 ** bits - 1:
        raise ValueError("linearity: codes must be whole numbers within the range")
    counts = np.bincount(codes, minlength=2 ** bits)[1:-1].astype(float)
    if counts.sum() < 8 * counts.size:
        raise ValueError("linearity: fewer than 8 codes a bin on average")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= (inl.max() + inl.min()) / 2
    return np.arange(1, 2 ** bits - 1), dnl, inl


def residue_error_lsb(model, transistors, vref=0.5, bits=10):
    """Largest difference between two residue records, in LSB of 2 VREF / 2^bits with VREF the
    nominal reference, not the one measured at the pins."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.ndim != 1 or model.size == 0 or model.shape != transistors.shape:
        raise ValueError("residue records: empty or of unequal length")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ValueError("residue records: not finite")
    vref = _finite(vref, "VREF")
    if vref <= 0:
        raise ValueError("VREF: not positive")
    lsb = 2 * vref / 2 ** bits
    return float(np.max(np.abs(model - transistors)) / lsb)
