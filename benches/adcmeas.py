"""Figures of the converter benches, computed from the tables that the decks write."""

import math
import os
from collections.abc import Mapping

import numpy as np


def _vector(values, name):
    if values is None:
        raise ValueError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a one-dimensional sequence")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def _scalar(value, name, positive=False):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{name}: missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: NaN or infinity")
    if positive and number <= 0:
        raise ValueError(f"{name}: must be positive, got {number}")
    return number


def _same_length(**vectors):
    lengths = {name: len(array) for name, array in vectors.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"length mismatch: {lengths}")


def _centre(errors):
    """Remove the midpoint of the largest and smallest error.

    The midpoint is the one constant that leaves the smallest worst-case
    error, so the figure reports only what no offset can remove (gain error,
    nonlinearity, a wrong digit). A mean would move with how the test points
    happen to fall on the code steps.
    """
    offset = 0.5 * (float(np.max(errors)) + float(np.min(errors)))
    worst = float(np.max(np.abs(errors - offset)))
    return offset, worst


def code_error(vin, codes, vref=0.5, bits=10):
    """Offset and largest remaining code error, in LSB.

    vin is the differential input in volts and codes the offset-binary output.
    One LSB is 2 vref / 2**bits. The ideal code of an input is the real number
    (vin + vref) / LSB - 0.5, so an ideal rounding converter has its code
    transitions at integer + 0.5 LSB and -vref maps to -0.5. The error of a
    point is code - ideal. The offset returned is the midpoint of the largest
    and smallest error, and the second value is the largest absolute error
    after removing it.
    """
    vin = _vector(vin, "vin")
    codes = _vector(codes, "codes")
    _same_length(vin=vin, codes=codes)
    vref = _scalar(vref, "vref", positive=True)
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits < 1:
        raise ValueError(f"bits: expected a positive integer, got {bits!r}")

    full = 2 ** int(bits)
    if np.any(codes != np.round(codes)):
        raise ValueError("codes: not integers")
    if np.any(codes < 0) or np.any(codes > full - 1):
        raise ValueError(f"codes: outside 0..{full - 1}")

    lsb = 2.0 * vref / full
    ideal = (vin + vref) / lsb - 0.5
    return _centre(codes - ideal)


def _reference(vref, count):
    """One positive reference, or one per row, as a vector of count values."""
    if np.ndim(vref) == 0:
        return np.full(count, _scalar(vref, "vref", positive=True))
    values = _vector(vref, "vref")
    _same_length(vref=values, rows=np.zeros(count))
    if np.any(values <= 0):
        raise ValueError("vref: must be positive")
    return values


def residue_deviation(vin, vout, digits, vref=0.5):
    """Offset and largest deviation of the residue from 2 vin - D vref, in mV.

    vin and vout are differential volts and digits the decision D of the
    transfer (-1, 0 or +1). vref is one reference for every row, or one per
    row (the reference at the converter's pins during that transfer). The
    offset is the midpoint of the largest and smallest deviation, as in
    code_error.
    """
    vin = _vector(vin, "vin")
    vout = _vector(vout, "vout")
    digits = _vector(digits, "digits")
    _same_length(vin=vin, vout=vout, digits=digits)
    vref = _reference(vref, len(vin))
    if not np.all(np.isin(digits, (-1.0, 0.0, 1.0))):
        raise ValueError("digits: expected -1, 0 or +1")

    deviation_mv = 1e3 * (vout - (2.0 * vin - digits * vref))
    return _centre(deviation_mv)


def transfer_group(transfer):
    """Residue group of transfer T1..T9: the first transfer, MDAC A's later ones or MDAC B's.

    The first transfer carries about 2.1 times the end error of X, because C1 and CF were both
    sampled with X reset, and every later transfer about once, so each group has its own constant.
    """
    number = _scalar(transfer, "transfer")
    if number != round(number) or not 1 <= number <= 9:
        raise ValueError(f"transfer: expected 1..9, got {transfer!r}")
    if number == 1:
        return "first"
    return "mdac_a" if int(number) % 2 else "mdac_b"


def grouped_residue_deviation(held, vout, digits, transfers, vref=0.5):
    """Offset of each residue group and the largest deviation left once each is removed, in mV.

    held is the differential level the transferring capacitor held, vout the differential OUT at
    the end of the transfer, digits its frozen decision, transfers the phase number 1..9 and vref
    the reference, one value or one per row. The offsets are returned as a dict keyed by transfer_group, with only the groups present.
    """
    held = _vector(held, "held")
    vout = _vector(vout, "vout")
    digits = _vector(digits, "digits")
    transfers = _vector(transfers, "transfers")
    _same_length(held=held, vout=vout, digits=digits, transfers=transfers)
    vref = _reference(vref, len(held))
    labels = np.array([transfer_group(t) for t in transfers])

    offsets = {}
    worst = 0.0
    for label in ("first", "mdac_a", "mdac_b"):
        chosen = labels == label
        if not np.any(chosen):
            continue
        offsets[label], deviation = residue_deviation(held[chosen], vout[chosen], digits[chosen], vref=vref[chosen])
        worst = max(worst, deviation)
    return offsets, worst


def spare_time(t_end_fine_ns, t_phase_start_ns, period_ns=40.0):
    """Time left in the phase after the fine phase ends, in ns.

    A fine phase that ends after the phase does gives a negative spare. A
    missing end time means the fine phase never ended and is an error.
    """
    end = _scalar(t_end_fine_ns, "t_end_fine_ns")
    start = _scalar(t_phase_start_ns, "t_phase_start_ns")
    period = _scalar(period_ns, "period_ns", positive=True)
    if end <= start:
        raise ValueError(f"fine phase ends at {end} ns, not after the phase start at {start} ns")
    return start + period - end


def power(vdd, currents):
    """Mean power in mW, with every source's current counted at the supply.

    currents maps a source name to its mean current in A, positive when drawn
    from the source. Charge returned to a reference still had to be supplied
    by it, so every current counts by its magnitude.
    """
    vdd = _scalar(vdd, "vdd", positive=True)
    if not isinstance(currents, Mapping):
        raise ValueError("currents: expected a mapping of source name to current")
    if not currents:
        raise ValueError("currents: empty")
    total = 0.0
    for name, current in currents.items():
        total += abs(_scalar(current, f"current of {name}"))
    return 1e3 * vdd * total


def _lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    return [(number, cells) for number, cells in lines if cells]


def _number(cell, path, number):
    try:
        value = float(cell)
    except ValueError:
        raise ValueError(f"{path}:{number}: not a number: {cell!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{path}:{number}: not a finite number: {cell!r}")
    return value


def read_table(path, columns):
    """Read a whitespace table whose first line names its columns.

    Returns a dict of numpy arrays for the requested columns. Every data row
    must have one numeric, finite cell per column, and the table must hold at
    least one row.
    """
    lines = _lines(path)
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0][1]
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column name in {header}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}, header is {header}")

    rows = []
    for number, cells in lines[1:]:
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} cells for {len(header)} columns")
        rows.append([_number(cell, path, number) for cell in cells])
    if not rows:
        raise ValueError(f"{path}: no data rows")

    data = np.array(rows)
    return {name: data[:, header.index(name)] for name in columns}


def read_power(path):
    """Read the supply voltage and the mean source currents.

    The first line is `vdd_v VOLTS`, the second the header
    `name mean_current_a`, then one row per source. Returns (vdd, currents).
    """
    lines = _lines(path)
    if not lines:
        raise ValueError(f"{path}: empty")
    number, cells = lines[0]
    if len(cells) != 2 or cells[0] != "vdd_v":
        raise ValueError(f"{path}:{number}: expected 'vdd_v VOLTS', got {' '.join(cells)!r}")
    vdd = _number(cells[1], path, number)

    if len(lines) < 2 or lines[1][1] != ["name", "mean_current_a"]:
        raise ValueError(f"{path}: expected the header 'name mean_current_a' after the vdd_v line")

    currents = {}
    for number, cells in lines[2:]:
        if len(cells) != 2:
            raise ValueError(f"{path}:{number}: expected 'NAME AMPS', got {' '.join(cells)!r}")
        name = cells[0]
        if name in currents:
            raise ValueError(f"{path}:{number}: source {name} listed twice")
        currents[name] = _number(cells[1], path, number)
    if not currents:
        raise ValueError(f"{path}: no sources")
    return vdd, currents


def environment_number(name, default=None):
    """A number from the environment; a missing one without a default, or a garbled one, is an error."""
    text = os.environ.get(name)
    if text is None:
        if default is None:
            raise ValueError(f"{name} is not set")
        return default
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{name} is not a number: {text!r}") from None
