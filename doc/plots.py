#!/usr/bin/env python3
"""Curves and results tables of doc/datasheet.md, from one sign-off run's own outputs."""

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import adcmeas  # noqa: E402
import adcrun  # noqa: E402

CORNERS = ("tt", "slow", "fast")
WAVES = ("outd", "xd", "e1", "e2", "det", "start", "fh", "fl")
TRANSFER_VIN = 0.127
DRAWN_LABEL = "extracted core, rest schematic"

# block of each instance of adc, for its supply pin and for its reference pins
SUPPLY_BLOCKS = {
    "xcmp": "comparator",
    "xrmp": "ramp sources",
    "xctl": "ramp control",
    "xbias": "bias",
    "xsda": "sub-ADCs and ladder",
    "xsdb": "sub-ADCs and ladder",
    "xdrv": "switch driver and bootstrap switches",
    "xcore": "switch driver and bootstrap switches",
    "xmda": "switch driver and bootstrap switches",
    "xmdb": "switch driver and bootstrap switches",
}
REFERENCE_BLOCKS = {
    "xlad": "sub-ADCs and ladder",
    "xcore": "reference charge",
    "xmda": "reference charge",
    "xmdb": "reference charge",
}
BLOCK_ORDER = ("comparator", "ramp sources", "ramp control", "bias", "sub-ADCs and ladder",
               "switch driver and bootstrap switches", "reference charge")
NETS = ("vdd", "vrefp", "vrefn", "vcm")


class InputError(ValueError):
    pass


# readers

def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})") from None


def read_waves(path, names=WAVES):
    """Time in s and one array a vector from an ngspice wrdata file, which writes the time before every vector."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        cells = line.split()
        if not cells:
            continue
        if len(cells) != 2 * len(names):
            raise InputError(f"{path}:{number}: {len(cells)} columns, expected {2 * len(names)}")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise InputError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise InputError(f"{path}:{number}: not a finite number")
        rows.append(values)
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two rows")
    data = np.array(rows)
    time = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], time):
            raise InputError(f"{path}: the time column of {names[k]} differs from the first")
    if np.any(np.diff(time) <= 0):
        raise InputError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def bench_result(path, name):
    """The value of the one 'result NAME VALUE' line that a converter bench printed."""
    found = re.findall(rf"^result {re.escape(name)} (\S+)\s*$", read_text(path), flags=re.M)
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} lines 'result {name}', expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise InputError(f"{path}: result {name} is {found[0]!r}") from None
    if not math.isfinite(value):
        raise InputError(f"{path}: result {name} is not finite")
    return value


def deck_parameter(path, name):
    """A number given as NAME=VALUE on the .param lines of a deck or header, in plain units."""
    found = []
    for line in read_text(path).splitlines():
        if line.lower().startswith(".param"):
            found += re.findall(rf"(?:^|\s){re.escape(name)}=(\S+)", line)
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} .param values of {name}, expected one")
    try:
        return float(found[0])
    except ValueError:
        raise InputError(f"{path}: .param {name}={found[0]} is not a plain number") from None


def log_figures(path, names):
    """Figures printed as 'name = number' in a bench's log, each exactly once."""
    text = read_text(path)
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise InputError(f"{path}: {len(found)} lines '{name} = ', expected one")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise InputError(f"{path}: {name} = {found[0]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise InputError(f"{path}: {name} is not finite")
    return figures


def table(path, columns):
    try:
        return adcmeas.read_table(path, columns)
    except ValueError as error:
        raise InputError(str(error)) from None


# transfer

def crossing(time, values, level, rising, after):
    """First time after `after` at which values cross level in the given direction, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values > level
    for k in np.nonzero(time >= after)[0]:
        if k == 0:
            continue
        if above[k] == rising and above[k - 1] != rising:
            t0, t1, v0, v1 = time[k - 1], time[k], values[k - 1], values[k]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise InputError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def transfer_timing(time, waves, start, vdd, fine_end):
    """Ramp start, coarse end and fine end of one transfer, in ns from the phase edge, and the spare."""
    half = vdd / 2
    ramp = crossing(time, waves["start"], half, True, start)
    coarse_on = crossing(time, waves["e1"], half, True, start)
    coarse_end = crossing(time, waves["e1"], half, False, coarse_on)
    fine = crossing(time, waves["e2"], half, False, coarse_end)
    if abs(fine - fine_end) > 0.05e-9:
        raise InputError(f"E2 falls at {fine * 1e9:.3f} ns in the waves, the bench printed {fine_end * 1e9:.3f} ns")
    return {
        "ramp_start_ns": (ramp - start) * 1e9,
        "coarse_end_ns": (coarse_end - start) * 1e9,
        "fine_end_ns": (fine_end - start) * 1e9,
        "spare_ns": adcmeas.spare_time(fine_end * 1e9, start * 1e9),
    }


def transfer_inputs(adc):
    folder = os.path.join(adc, "spec", "transfer", "tt", "point0")
    vin = deck_parameter(os.path.join(folder, "point.sp"), "vin")
    if abs(vin - TRANSFER_VIN) > 1e-6:
        raise InputError(f"{folder}: point0 is {vin} V, expected {TRANSFER_VIN} V")
    vdd = deck_parameter(os.path.join(adc, "spec", "transfer", "tt", "header.spice"), "vdd")
    start = float(adcrun.timing("transfer", 40.0)["tphase"].rstrip("n")) * 1e-9
    time, waves = read_waves(os.path.join(folder, "waves.txt"))
    fine_end = bench_result(os.path.join(folder, "point.log"), "e2_end")
    return time, waves, start, vdd, fine_end


# residue

def residue_points(held, vout, digits, transfers, vref):
    """Deviation of every transfer from 2 held - D vref in mV, with its group's constant removed.

    The constants are those of adcmeas.grouped_residue_deviation, as the residue row removes them.
    """
    try:
        offsets, worst = adcmeas.grouped_residue_deviation(held, vout, digits, transfers, vref=vref)
    except ValueError as error:
        raise InputError(str(error)) from None
    held = np.asarray(held, dtype=float)
    error = 1e3 * (np.asarray(vout, dtype=float) - (2 * held - np.asarray(digits, dtype=float) * np.asarray(vref)))
    groups = np.array([adcmeas.transfer_group(t) for t in transfers])
    deviation = error - np.array([offsets[g] for g in groups])
    return deviation, groups, offsets, worst


def residue_corner(adc, corner):
    path = os.path.join(adc, "spec", "dc", corner, "residue.txt")
    data = table(path, ["vin", "transfer", "held", "digit", "vout", "vref"])
    deviation, groups, offsets, worst = residue_points(data["held"], data["vout"], data["digit"],
                                                       data["transfer"], data["vref"])
    missing = [g for g in ("first", "mdac_a", "mdac_b") if g not in offsets]
    if missing:
        raise InputError(f"{path}: no transfer of group {missing}")
    return data["held"], deviation, groups, offsets, worst


# model

def read_linearity(path):
    data = table(path, ["code", "dnl_lsb", "inl_lsb"])
    code = data["code"]
    if np.any(code != np.round(code)) or np.any(code < 0) or np.any(code > 1023):
        raise InputError(f"{path}: codes must be integers 0..1023")
    if np.any(np.diff(code) <= 0):
        raise InputError(f"{path}: codes must increase")
    return code, data["dnl_lsb"], data["inl_lsb"]


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def first_tt_run(model):
    """The tt run of the model bench: its folder tt, or else its first mismatch sample at tt."""
    try:
        names = os.listdir(model)
    except OSError as error:
        raise InputError(f"{model}: cannot list ({error.strerror})") from None
    if "tt" in names:
        return os.path.join(model, "tt")
    samples = [(int(m.group(1)), n) for n in names if (m := re.fullmatch(r"tt_sample_(\d+)", n))]
    if not samples:
        raise InputError(f"{model}: no tt run")
    return os.path.join(model, min(samples)[1])


def read_spectrum(folder):
    data = table(os.path.join(folder, "spectrum.txt"), ["frequency_hz", "power_dbfs"])
    frequency = data["frequency_hz"]
    if np.any(frequency < 0) or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{folder}/spectrum.txt: frequencies must be non-negative and increase")
    logs = [name for name in ("run.log", "command.log") if os.path.exists(os.path.join(folder, name))]
    if not logs:
        raise InputError(f"{folder}: no run.log or command.log")
    figures = log_figures(os.path.join(folder, logs[0]), ["sndr_db", "sfdr_db", "enob"])
    return frequency, data["power_dbfs"], figures


# power

POWER_KEYS = ("commit", "corner", "vin_v", "code", "cpu_s", "vdd_v")


def read_power_split(path):
    """Run facts, the currents the sources delivered and the currents drawn by block pins.

    The table holds one 'KEY VALUE' line for each of POWER_KEYS, the header
    'name net mean_current_a', a source row for each net and a row for each block pin.
    """
    lines = [(n, line.split()) for n, line in enumerate(read_text(path).splitlines(), 1)
             if line.strip() and not line.startswith("#")]
    info = {}
    while lines and lines[0][1] != ["name", "net", "mean_current_a"]:
        number, cells = lines.pop(0)
        if len(cells) != 2 or cells[0] not in POWER_KEYS or cells[0] in info:
            raise InputError(f"{path}:{number}: expected one of {POWER_KEYS} once, with one value")
        info[cells[0]] = cells[1]
    if not lines:
        raise InputError(f"{path}: no header 'name net mean_current_a'")
    missing = [key for key in POWER_KEYS if key not in info]
    if missing:
        raise InputError(f"{path}: no line for {missing}")
    for key in ("vin_v", "cpu_s", "vdd_v"):
        info[key] = parse_number(info[key], path, key)
    vdd = info["vdd_v"]
    sources, pins = {}, {}
    for number, cells in lines[1:]:
        if len(cells) != 3:
            raise InputError(f"{path}:{number}: expected 'NAME NET AMPS'")
        name, net, value = cells[0], cells[1], parse_number(cells[2], path, number)
        if net not in NETS:
            raise InputError(f"{path}:{number}: net {net} is none of {NETS}")
        if name == "source":
            if net in sources:
                raise InputError(f"{path}:{number}: source {net} listed twice")
            sources[net] = value
        else:
            if name in pins:
                raise InputError(f"{path}:{number}: {name} listed twice")
            pins[name] = (net, value)
    missing = [net for net in NETS if net not in sources]
    if missing:
        raise InputError(f"{path}: no source row for {missing}")
    return info, sources, pins


def parse_number(cell, path, number):
    try:
        value = float(cell)
    except ValueError:
        raise InputError(f"{path}:{number}: not a number: {cell!r}") from None
    if not math.isfinite(value):
        raise InputError(f"{path}:{number}: not finite: {cell!r}")
    return value


def power_shares(info, sources, pins):
    """Power of each block in mW, and the total as the power row counts it.

    Every source's current counts at the supply by its magnitude, so a pin's share on a net is
    its current with the sign of that net's source current. The pins of a net must add up to
    its source, or the split missed a block.
    """
    vdd = info["vdd_v"]
    shares = {block: 0.0 for block in BLOCK_ORDER}
    totals = {net: 0.0 for net in NETS}
    for name, (net, current) in pins.items():
        instance = name.split(":")[0]
        blocks = SUPPLY_BLOCKS if net == "vdd" else REFERENCE_BLOCKS
        if instance not in blocks:
            raise InputError(f"pin {name} on {net} belongs to no block of the split")
        totals[net] += current
        shares[blocks[instance]] += 1e3 * vdd * math.copysign(1.0, sources[net]) * current
    for net in NETS:
        gap = abs(totals[net] - sources[net])
        if gap > max(0.01 * abs(sources[net]), 1e-8):
            raise InputError(f"the pins on {net} draw {totals[net]:.4g} A, its source delivers {sources[net]:.4g} A")
    try:
        total = adcmeas.power(vdd, {net: sources[net] for net in NETS})
    except ValueError as error:
        raise InputError(str(error)) from None
    return shares, total


# results table

def limit_text(spec):
    parts = []
    if "statistic" in spec:
        parts.append(spec["statistic"])
    if "min" in spec and "max" in spec:
        parts.append(f"{spec['min']:g} to {spec['max']:g}")
    elif "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    elif "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    else:
        raise InputError(f"row {spec.get('name')} has no limit")
    if "corners" in spec:
        parts.append(f"({', '.join(spec['corners'])} only)")
    if "samples" in spec:
        parts.append(f"over {spec['samples']} samples at tt")
    if spec.get("stretch"):
        parts.append("(stretch)")
    return " ".join(parts)


def load_config(path):
    """Rows and benches of a configuration with its includes, and the cells that have a layout."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None
    parts = [config]
    if "include" in config:
        parts.insert(0, load_config(os.path.join(ROOT, config["include"]))["raw"])
    specs, benches, drawn = [], {}, set()
    for part in parts:
        specs += part.get("spec", [])
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        for cell in part.get("cell", []):
            if "layout" in cell:
                drawn.add(cell["name"])
        if "layout" in part.get("library", {}):
            drawn.update(part["library"]["cells"])
    return {"raw": config, "specs": specs, "benches": benches, "drawn": drawn}


def read_values(path):
    """Figures of a run's spec/values.csv as {(row, corner): (value, unit, netlist, where)}.

    A row over mismatch samples ('tt sample 3') is gathered under its corner with value a dict of
    {sample: figure} and where 'tt sample'."""
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise InputError(f"{path}: header is {reader.fieldnames}, expected row,where,value,unit,netlist")
    values = {}
    for number, record in enumerate(reader, 2):
        if None in record or any(v is None for v in record.values()):
            raise InputError(f"{path}:{number}: wrong number of cells")
        where = record["where"]
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?(,.*)?", where.strip())
        if not match or match.group(1) not in CORNERS:
            raise InputError(f"{path}:{number}: corner {where!r} is none of {CORNERS}")
        corner, sample = match.group(1), match.group(2)
        if sample is not None and match.group(3):
            raise InputError(f"{path}:{number}: a sample with a statistic: {where!r}")
        key = (record["row"], corner)
        value = parse_number(record["value"], path, number)
        if sample is None:
            if key in values:
                raise InputError(f"{path}:{number}: {key} listed twice")
            values[key] = (value, record["unit"], record["netlist"], where)
            continue
        old = values.setdefault(key, ({}, record["unit"], record["netlist"], f"{corner} sample"))
        if not isinstance(old[0], dict) or int(sample) in old[0]:
            raise InputError(f"{path}:{number}: {key} sample {sample} listed twice or beside a single figure")
        if old[1:3] != (record["unit"], record["netlist"]):
            raise InputError(f"{path}:{number}: samples of {key} differ in unit or netlist")
        old[0][int(sample)] = value
    return values


def worst_sample(spec, samples):
    """The worst of a row's samples against its limit: the least for a 'min', the greatest for a 'max'."""
    if "min" in spec and "max" not in spec:
        return min(samples.values())
    if "max" in spec and "min" not in spec:
        return max(samples.values())
    raise InputError(f"row {spec['name']}: samples, but not one limit to find their worst against")


def read_report(path):
    """Spec items of a run's report.json by name, and the cells it simulated from their schematic."""
    try:
        report = json.loads(read_text(path))
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec["notes"]
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path}: no readable spec check ({error})") from None
    schematic = set()
    for note in notes:
        match = re.match(r"^([\w, ]+): simulated from the SPICE netlist", note)
        if match:
            schematic.update(name.strip() for name in match.group(1).split(","))
    return items, schematic


def bench_blocks(bench):
    """The project's blocks that a bench simulates: a command's cell list, or a deck's instances."""
    if "cell" in bench:
        cells = bench["cell"]
        return set([cells] if isinstance(cells, str) else cells)
    if "deck" not in bench:
        return set()
    project = {name[:-6] for name in os.listdir(os.path.join(ROOT, "cells")) if name.endswith(".spice")}
    blocks = set()
    for line in read_text(os.path.join(ROOT, bench["deck"])).splitlines():
        words = line.split()
        if len(words) > 1 and words[0][0] in "xX" and words[-1] in project:
            blocks.add(words[-1])
    return blocks


def netlist_label(spec, netlist, blocks, drawn, schematic):
    """Which views a row's figures were simulated on, from the run's own record."""
    match = re.search(r"\(([^()]*)\)\s*$", spec.get("about", ""))
    if netlist == "configured":
        if not match:
            raise InputError(f"row {spec['name']}: no view in its description")
        return match.group(1)
    if match and match.group(1).startswith("model"):
        # a model row: its parameters come from block runs on the views named after it
        return f"{match.group(1)}, parameters from " + netlist_label({"name": spec["name"]}, netlist, blocks,
                                                                        drawn, schematic)
    if netlist not in ("schematic", "layout"):
        raise InputError(f"row {spec['name']}: unknown netlist {netlist!r}")
    extracted = (blocks & drawn) - schematic
    if netlist == "layout" and not extracted:
        raise InputError(f"row {spec['name']}: marked layout, but no drawn block in its bench")
    if not extracted:
        return "schematic"
    if blocks - extracted:
        return DRAWN_LABEL
    return "extracted"


def status_text(spec, item, measured):
    if item is None:
        if spec.get("stretch"):
            return "stretch, measured" if measured else "stretch, not run"
        raise InputError(f"row {spec['name']}: no item in report.json")
    if item["status"] == "pass":
        return "met"
    if item["status"] == "fail":
        return "open (signoff/pending)" if item.get("pending") else "missed"
    raise InputError(f"row {spec['name']}: status {item['status']!r}")


def format_value(value):
    return f"{value:.4g}"


def results_rows(config, values, items, schematic, label, source):
    rows = []
    names = {spec["name"] for spec in config["specs"]}
    for row, _ in values:
        if row not in names:
            raise InputError(f"{source}: row {row} is in no configuration read")
    for spec in config["specs"]:
        name = spec["name"]
        bench = config["benches"].get(spec["figure"].split(".")[0])
        blocks = bench_blocks(bench) if bench else set()
        corners = spec.get("corners", ["tt"] if "samples" in spec else CORNERS)
        cells, views, unit = [], set(), spec.get("unit", "")
        for corner in CORNERS:
            if corner not in corners:
                cells.append("")
                continue
            record = values.get((name, corner))
            if record is None:
                cells.append("not run")
                continue
            value, value_unit, netlist, where = record
            if value_unit != unit:
                raise InputError(f"{source}: row {name} in {value_unit!r}, its configuration says {unit!r}")
            if isinstance(value, dict):
                text = (f"{format_value(worst_sample(spec, value))} (worst of {len(value)} samples, "
                        f"{format_value(min(value.values()))} to {format_value(max(value.values()))})")
            else:
                text = format_value(value)
            if "," in where:
                text += f" ({where.split(',', 1)[1].strip()})"
            cells.append(text)
            views.add(netlist_label(spec, netlist, blocks, config["drawn"], schematic))
        measured = any(c not in ("", "not run") for c in cells)
        if len(views) > 1:
            raise InputError(f"row {name}: corners simulated on different views {sorted(views)}")
        view = views.pop() if views else ""
        status = status_text(spec, items.get(name), measured)
        run = label if measured else ""
        rows.append(f"| {name} | {limit_text(spec)} | {unit} | {' | '.join(cells)} | {view} | {run} | {status} |")
    return rows


def printed_figures(adc):
    """Figures the dc bench prints beside its rows, at each corner, as Markdown rows."""
    names = [("offset_lsb", "dc offset removed", "LSB"),
             ("power_mw", "power (the row holds at tt only)", "mW"),
             ("offset_first_mv", "residue constant, first transfer", "mV"),
             ("offset_a_mv", "residue constant, MDAC A", "mV"),
             ("offset_b_mv", "residue constant, MDAC B", "mV")]
    figures = {}
    for corner in CORNERS:
        log = os.path.join(adc, "spec", "dc", corner, "command.log")
        figures[corner] = log_figures(log, [name for name, _, _ in names])
    rows = []
    for name, text, unit in names:
        cells = " | ".join(format_value(figures[corner][name]) for corner in CORNERS)
        rows.append(f"| {text} | {unit} | {cells} |")
    return rows


def results_table(adc, core, label, named):
    """The results table in Markdown, every row of both configurations at tt, slow and fast."""
    lines = [f"Generated by doc/plots.py from run {named} of signoff/adc.toml and signoff/core.toml. "
             "Every figure in the tables comes from that run.", "",
             "| row | limit | unit | tt | slow | fast | simulated on | run | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for folder, config_path in ((adc, "signoff/adc.toml"), (core, "signoff/core.toml")):
        config = load_config(os.path.join(ROOT, config_path))
        values = read_values(os.path.join(folder, "spec", "values.csv"))
        items, schematic = read_report(os.path.join(folder, "report.json"))
        lines += results_rows(config, values, items, schematic, label, folder)
    lines += ["", f"Figures that the benches print beside their rows in the same run ({DRAWN_LABEL}):", "",
              "| figure | unit | tt | slow | fast |", "|---|---|---|---|---|"]
    lines += printed_figures(adc)
    return "\n".join(lines)


def replace_block(text, name, body):
    """Text with the block between the two marker comments of name replaced by body."""
    begin, end = f"<!-- plots.py {name} begin -->", f"<!-- plots.py {name} end -->"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise InputError(f"the datasheet needs one '{begin}' before one '{end}'")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


# figures

def save(figure, path, footer, stand_in=False):
    import matplotlib.pyplot as plt

    figure.text(0.01, 0.005, footer, fontsize=6, color="0.35", ha="left", va="bottom")
    if stand_in:
        figure.text(0.5, 0.5, "STAND-IN\nnot model output", fontsize=30, color="red", alpha=0.35,
                    ha="center", va="center", rotation=20)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    figure.savefig(path, dpi=90, metadata={"Software": "doc/plots.py"})
    plt.close(figure)
    size = os.path.getsize(path)
    if size > 100_000:
        raise InputError(f"{path}: {size} bytes, over the 100 kB a figure may take")
    print(f"plots: wrote {path} ({size // 1000} kB)")


def draw_transfer(time, waves, start, timing, path, footer):
    import matplotlib.pyplot as plt

    chosen = (time >= start) & (time <= start + 40e-9)
    t = (time[chosen] - start) * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True,
                                         gridspec_kw={"height_ratios": [2.2, 1]})
    top.plot(t, waves["outd"][chosen], label="OUTP - OUTN", color="C0")
    top.plot(t, waves["xd"][chosen], label="XP - XN", color="C3")
    top.set_ylabel("differential (V)")
    top.grid(alpha=0.3)
    for k, name in enumerate(("start", "e1", "e2")):
        bottom.plot(t, waves[name][chosen] + 1.5 * (2 - k), label=name.upper(), color=f"C{k + 1}")
    bottom.set_yticks([])
    bottom.set_xlabel("time from the T1 edge (ns)")
    bottom.legend(loc="upper right", fontsize=7, ncol=3)
    for axes in (top, bottom):
        axes.axvline(timing["fine_end_ns"], color="k", linestyle="--", linewidth=0.8)
    top.annotate(f"fine phase ends {timing['fine_end_ns']:.2f} ns, spare {timing['spare_ns']:.2f} ns",
                 (timing["fine_end_ns"], top.get_ylim()[0]), xytext=(4, 6), textcoords="offset points", fontsize=7)
    top.legend(loc="upper right", fontsize=7)
    top.set_title("First transfer T1 from +0.127 V at tt", fontsize=10)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, footer)


def draw_residue(corners, path, footer):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    markers = {"first": "o", "mdac_a": "^", "mdac_b": "s"}
    # every conversion has exactly one first transfer
    conversions = max(int(np.sum(groups == "first")) for _, _, groups, _, _ in corners.values())
    for k, (corner, (held, deviation, groups, offsets, worst)) in enumerate(corners.items()):
        for group, marker in markers.items():
            chosen = groups == group
            axes.plot(held[chosen] * 1e3, deviation[chosen], marker, color=f"C{k}", markersize=3.5,
                      label=f"{corner}: {worst:.3f} mV; removed: first {offsets['first']:+.2f}, "
                            f"A {offsets['mdac_a']:+.2f}, B {offsets['mdac_b']:+.2f} mV" if group == "first" else None)
    for level in (0.5, -0.5):
        axes.axhline(level, color="k", linestyle="--", linewidth=0.8)
    axes.text(axes.get_xlim()[1], 0.5, "limit ", ha="right", va="bottom", fontsize=7)
    axes.set_xlabel("level held by the transferring capacitor (mV, differential)")
    axes.set_ylabel("residue error, constant removed (mV)")
    axes.set_title(f"Every transfer of {conversions} conversions a corner (o first transfer, ^ MDAC A, s MDAC B)", fontsize=9)
    axes.legend(fontsize=6.5, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, footer)


def draw_power(shares, total, path, footer, title):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.0))
    names = list(BLOCK_ORDER)[::-1]
    values = [shares[n] for n in names]
    axes.barh([n.replace(" and ", " and\n") for n in names], values, color="C0")
    for k, value in enumerate(values):
        axes.text(value, k, f" {value * 1e3:.0f} uW", va="center", fontsize=7)
    axes.set_xlabel("power (mW)")
    axes.set_xlim(0, max(values) * 1.25)
    axes.set_title(f"{title}, total {total:.3f} mW", fontsize=9)
    axes.tick_params(axis="y", labelsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, footer)


def draw_linearity(code, dnl, inl, path, footer, title, stand_in):
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.8), sharex=True)
    top.plot(code, dnl, linewidth=0.7)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(code, inl, linewidth=0.7, color="C1")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.set_title(f"{title}: DNL {worst_magnitude(dnl):+.2f} LSB, INL {worst_magnitude(inl):+.2f} LSB", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, footer, stand_in)


def draw_spectrum(frequency, power, figures, path, footer, title, stand_in):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(frequency / 1e6, power, linewidth=0.7)
    # the noise floor and every spur stay in view; a near-empty DC bin would squash them
    axes.set_ylim(max(float(np.min(power)), float(np.median(power)) - 40.0) - 5.0, 5.0)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.grid(alpha=0.3)
    axes.set_title(f"{title}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB, "
                   f"ENOB {figures['enob']:.2f}", fontsize=9)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, path, footer, stand_in)


# main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--adc", default="build/signoff/adc", help="run folder of signoff/adc.toml")
    parser.add_argument("--core", default="build/signoff/core", help="run folder of signoff/core.toml")
    parser.add_argument("--label", required=True, help="the run's name in the README")
    parser.add_argument("--commit", default="", help="the commit that the run was made at")
    parser.add_argument("--linearity", default="build/model/linearity.txt", help="model-linearity output")
    parser.add_argument("--records-commit", default="", help="the commit at which make model-records ran")
    parser.add_argument("--model", default=None, help="the model bench's run folders (default ADC/spec/model)")
    parser.add_argument("--power", default="design/power_split.txt", help="table of design/power_split.py")
    parser.add_argument("--stand-in", default=None,
                        help="folder of typed-in stand-ins for the model's outputs; their figures go to build/")
    parser.add_argument("--out", default="doc", help="folder of the figures")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    arguments = parser.parse_args()

    label = arguments.label
    named = f"{label} (commit {arguments.commit})" if arguments.commit else label
    drawn_footer = f"doc/plots.py, run {named}, transistors: core (cmp, rampctl, ramp) extracted, other blocks schematic"

    # read every input first, so a bad one stops the script before any file is written
    transfer = transfer_inputs(arguments.adc)
    timing = transfer_timing(*transfer)
    residues = {corner: residue_corner(arguments.adc, corner) for corner in CORNERS}
    power_path = arguments.power
    power_info, sources, pins = read_power_split(power_path)
    shares, total = power_shares(power_info, sources, pins)
    results = results_table(arguments.adc, arguments.core, label, named)

    if arguments.stand_in:
        model_origin = f"STAND-IN typed-in values from {arguments.stand_in}, not model output"
        records_origin = model_origin
        linearity = read_linearity(os.path.join(arguments.stand_in, "linearity.txt"))
        spectrum = read_spectrum(first_tt_run(os.path.join(arguments.stand_in, "model")))
        model_out = os.path.join("build", "datasheet")
    else:
        model_origin = f"model, run {named}"
        linearity = read_linearity(arguments.linearity)
        records_origin = ("model, `make model-records` at tt with nominal parameters"
                          + (f", commit {arguments.records_commit}" if arguments.records_commit else ""))
        spectrum_run = first_tt_run(arguments.model or os.path.join(arguments.adc, "spec", "model"))
        spectrum = read_spectrum(spectrum_run)
        model_out = arguments.out
    datasheet = read_text(arguments.datasheet)

    # figures
    time, waves, start, _, _ = transfer
    draw_transfer(time, waves, start, timing, os.path.join(arguments.out, "transfer.png"), drawn_footer)
    draw_residue(residues, os.path.join(arguments.out, "residue.png"), drawn_footer)
    draw_power(shares, total, os.path.join(arguments.out, "power.png"),
               f"doc/plots.py from {power_path}, commit {power_info['commit']}, transistors: {DRAWN_LABEL}",
               f"Power by block at {power_info['corner']}, one conversion from {power_info['vin_v']:+.3f} V")
    model_title = "STAND-IN, not model output" if arguments.stand_in else "Model at tt"
    draw_linearity(*linearity, os.path.join(model_out, "model-linearity.png"),
                   f"doc/plots.py, {records_origin}", model_title, bool(arguments.stand_in))
    draw_spectrum(*spectrum, os.path.join(model_out, "model-spectrum.png"),
                  f"doc/plots.py, {model_origin}", model_title, bool(arguments.stand_in))

    # generated blocks of the datasheet
    transfer_text = (
        f"Generated by doc/plots.py from run {named}, transfer bench at tt, input +0.127 V ({DRAWN_LABEL}).\n\n"
        "| step, from the rising edge of T1 | time |\n|---|---|\n"
        f"| ramp start (START) | {timing['ramp_start_ns']:.2f} ns |\n"
        f"| coarse phase E1 ends | {timing['coarse_end_ns']:.2f} ns |\n"
        f"| fine phase E2 ends | {timing['fine_end_ns']:.2f} ns |\n"
        f"| spare in the 40 ns phase | {timing['spare_ns']:.2f} ns |\n\n"
        "![First transfer at tt](transfer.png)")
    share_rows = "\n".join(f"| {block} | {shares[block] * 1e3:.1f} uW | {100 * shares[block] / total:.1f} % |"
                           for block in BLOCK_ORDER)
    power_text = (f"Generated by doc/plots.py from {power_path}, which `make power-split` wrote at commit "
                  f"{power_info['commit']}: one conversion at {power_info['corner']} from "
                  f"{power_info['vin_v']:+.3f} V (code {power_info['code']}), {DRAWN_LABEL}, "
                  f"{power_info['cpu_s']:.0f} s of CPU.\n\n"
                  f"| block | power | share |\n|---|---|---|\n{share_rows}\n| total | {total * 1e3:.1f} uW | |\n\n"
                  "![Power by block](power.png)")
    if arguments.stand_in:
        model_text = ("The model's linearity and spectrum are not drawn yet: the model bench has not run "
                      "(signoff/pending). doc/plots.py draws them from its outputs once they exist.")
    else:
        sample = os.path.relpath(spectrum_run, arguments.model or os.path.join(arguments.adc, "spec", "model"))
        model_text = (f"Generated by doc/plots.py from the model's outputs: the linearity of {records_origin}, "
                      f"and the model bench's {sample} of run {named}.\n\n"
                      "![Model linearity](model-linearity.png)\n\n![Model spectrum](model-spectrum.png)")
    for name, body in (("results", results), ("transfer", transfer_text), ("power", power_text),
                       ("model", model_text)):
        datasheet = replace_block(datasheet, name, body)
    with open(arguments.datasheet, "w", encoding="utf-8") as handle:
        handle.write(datasheet)
    print(f"plots: wrote the generated blocks of {arguments.datasheet}")
    return 0


if __name__ == "__main__":
    import matplotlib

    matplotlib.use("Agg")
    try:
        sys.exit(main())
    except (InputError, OSError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
