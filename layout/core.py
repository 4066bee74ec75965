"""Layout of the drawn core (cmp, rampctl, ramp): kit PCells in hand-placed rows, wired by gdstk."""
import json
import os
import subprocess
import sys
import tempfile

# Device tables. MOS: kind, total w (um), l (um), drawn fingers, fingers per placed unit, "d g s b".
# rppd: kind, w, total l, series segments, "a b". DUM* entries are dummies, the rest are schematic
# instances, and a resize is an edit of one line here.
DEVICES = {
    "cmp": {
        "XMT1": ("pmos", 48, 1, 6, 2, "S1 VBP VDD VDD"),
        "XM1A": ("pmos", 40, 0.13, 8, 2, "O1N XP S1 S1"),
        "XM1B": ("pmos", 40, 0.13, 8, 2, "O1P XN S1 S1"),
        "XR1A": ("rppd", 0.5, 11.3, 2, "O1P VSS"),
        "XR1B": ("rppd", 0.5, 11.3, 2, "O1N VSS"),
        "XMC1": ("nmos", 1, 0.13, 1, 1, "O1P O1P O1N VSS"),
        "XMC2": ("nmos", 1, 0.13, 1, 1, "O1N O1N O1P VSS"),
        "XMSW": ("nmos", 1, 0.13, 1, 1, "O1P E2 NSH VSS"),
        "XMSH": ("nmos", 1.2, 1, 1, 1, "NSH VBN VSS VSS"),
        "XMT2": ("pmos", 24, 1, 4, 2, "S2 VBP VDD VDD"),
        "XM2A": ("pmos", 6, 0.13, 2, 2, "O2N O1P S2 S2"),
        "XM2B": ("pmos", 6, 0.13, 2, 2, "O2P O1N S2 S2"),
        "XR2A": ("rppd", 0.5, 18.5, 2, "O2P VSS"),
        "XR2B": ("rppd", 0.5, 18.5, 2, "O2N VSS"),
        "XMT3": ("pmos", 24, 1, 4, 2, "S3 VBP VDD VDD"),
        "XM3A": ("pmos", 4, 0.13, 2, 2, "O3 O2P S3 S3"),
        "XM3B": ("pmos", 4, 0.13, 2, 2, "D3 O2N S3 S3"),
        "XMN3A": ("nmos", 2, 0.5, 1, 1, "O3 D3 VSS VSS"),
        "XMN3B": ("nmos", 2, 0.5, 1, 1, "D3 D3 VSS VSS"),
        "XR3": ("rppd", 0.5, 100, 10, "O3 D3"),
        "XMDP": ("pmos", 0.6, 0.13, 1, 1, "DET O3 VDD VDD"),
        "XMDN": ("nmos", 2, 0.13, 1, 1, "DET O3 VSS VSS"),
        "DUMT": ("pmos", 8, 1, 1, 1, "VDD VDD VDD VDD"),
        "DUM1": ("pmos", 5, 0.13, 1, 1, "S1 S1 S1 S1"),
        "DUM2": ("pmos", 3, 0.13, 1, 1, "S2 S2 S2 S2"),
        "DUM3": ("pmos", 2, 0.13, 1, 1, "S3 S3 S3 S3"),
        "DUMD": ("pmos", 0.6, 0.13, 1, 1, "VDD VDD VDD VDD"),
        "DUMN": ("nmos", 1, 0.13, 1, 1, "VSS VSS VSS VSS"),
        "DUMS": ("nmos", 1.2, 1, 1, 1, "VSS VSS VSS VSS"),
        "DUMR": ("rppd", 0.5, 5.65, 1, "VSS VSS"),
    },
    "rampctl": {
        "XMSP": ("pmos", 0.5, 0.13, 1, 1, "STARTN START VDD VDD"),
        "XMSN": ("nmos", 0.5, 0.13, 1, 1, "STARTN START VSS VSS"),
        "XMAP1": ("pmos", 0.5, 0.13, 1, 1, "AN START VDD VDD"),
        "XMAP2": ("pmos", 0.5, 0.13, 1, 1, "AP DET VDD VDD"),
        "XMAP3": ("pmos", 0.5, 0.13, 1, 1, "AN A AP VDD"),
        "XMAN1": ("nmos", 1.5, 0.13, 1, 1, "AM START VSS VSS"),
        "XMAN2": ("nmos", 1.5, 0.13, 1, 1, "AN DET AM VSS"),
        "XMAN3": ("nmos", 0.5, 0.13, 1, 1, "AN A AM VSS"),
        "XMAIP": ("pmos", 0.5, 0.13, 1, 1, "A AN VDD VDD"),
        "XMAIN": ("nmos", 0.5, 0.13, 1, 1, "A AN VSS VSS"),
        "XMBP1": ("pmos", 1.5, 0.13, 1, 1, "BP AN VDD VDD"),
        "XMBP2": ("pmos", 1.5, 0.13, 1, 1, "B DET BP VDD"),
        "XMBP3": ("pmos", 0.5, 0.13, 1, 1, "B BN BP VDD"),
        "XMBN1": ("nmos", 0.5, 0.13, 1, 1, "B AN VSS VSS"),
        "XMBN2": ("nmos", 0.5, 0.13, 1, 1, "BM DET VSS VSS"),
        "XMBN3": ("nmos", 0.5, 0.13, 1, 1, "B BN BM VSS"),
        "XMBIP": ("pmos", 0.5, 0.13, 1, 1, "BN B VDD VDD"),
        "XMBIN": ("nmos", 0.5, 0.13, 1, 1, "BN B VSS VSS"),
        "XME1P1": ("pmos", 2, 0.13, 1, 1, "E1M1 STARTN VDD VDD"),
        "XME1P2": ("pmos", 2, 0.13, 1, 1, "E1M2 A E1M1 VDD"),
        "XME1P3": ("pmos", 2, 0.13, 1, 1, "E1 DET E1M2 VDD"),
        "XME1N1": ("nmos", 0.5, 0.13, 1, 1, "E1 STARTN VSS VSS"),
        "XME1N2": ("nmos", 0.5, 0.13, 1, 1, "E1 A VSS VSS"),
        "XME1N3": ("nmos", 1, 0.13, 1, 1, "E1 DET VSS VSS"),
        "XME2P1": ("pmos", 3, 0.13, 1, 1, "E2M AN VDD VDD"),
        "XME2P2": ("pmos", 3, 0.13, 1, 1, "E2 B E2M VDD"),
        "XME2N1": ("nmos", 0.5, 0.13, 1, 1, "E2 AN VSS VSS"),
        "XME2N2": ("nmos", 1.5, 0.13, 1, 1, "E2 B VSS VSS"),
    },
    "ramp": {
        "XI1P": ("pmos", 1, 0.13, 1, 1, "E1N E1 VDD VDD"),
        "XI1N": ("nmos", 0.5, 0.13, 1, 1, "E1N E1 VSS VSS"),
        "XI2P": ("pmos", 3, 0.13, 1, 1, "E2N E2 VDD VDD"),
        "XI2N": ("nmos", 1.5, 0.13, 1, 1, "E2N E2 VSS VSS"),
        "XI3P": ("pmos", 1, 0.13, 1, 1, "E2D E2N VDD VDD"),
        "XI3N": ("nmos", 0.5, 0.13, 1, 1, "E2D E2N VSS VSS"),
        "XMP1": ("pmos", 41.6, 1, 8, 1, "P1S VBP VDD VDD"),
        "XCP1": ("pmos", 64, 0.5, 8, 1, "P1D VBPC P1S VDD"),
        "XSP1": ("pmos", 4, 0.13, 1, 1, "P1D E1N OUTP VDD"),
        "XDP1": ("pmos", 4, 0.13, 1, 1, "P1D E1 VSS VDD"),
        "XMN1": ("nmos", 8, 1, 8, 1, "N1S VBN VSS VSS"),
        "XCN1": ("nmos", 32, 0.5, 8, 1, "N1D VBNC N1S VSS"),
        "XSN1": ("nmos", 2, 0.13, 1, 1, "OUTN E1 N1D VSS"),
        "XDN1": ("nmos", 2, 0.13, 1, 1, "VDD E1N N1D VSS"),
        "XMN2": ("nmos", 1, 1, 1, 1, "N2S VBN VSS VSS"),
        "XCN2": ("nmos", 4, 0.5, 1, 1, "N2D VBNC N2S VSS"),
        "XSN2": ("nmos", 2, 0.13, 1, 1, "OUTP E2 N2D VSS"),
        "XDN2": ("nmos", 2, 0.13, 1, 1, "VDD E2N N2D VSS"),
        "XMP2": ("pmos", 5.2, 1, 1, 1, "P2S VBP VDD VDD"),
        "XCP2": ("pmos", 8, 0.5, 1, 1, "P2D VBPC P2S VDD"),
        "XSP2": ("pmos", 4, 0.13, 1, 1, "P2D E2N OUTN VDD"),
        "XDP2": ("pmos", 4, 0.13, 1, 1, "P2D E2D VSS VDD"),
        "DUMP": ("pmos", 8, 0.5, 1, 1, "VDD VDD VDD VDD"),
        "DUMF": ("pmos", 5.2, 1, 1, 1, "VDD VDD VDD VDD"),
        "DUMS": ("pmos", 4, 0.13, 1, 1, "VDD VDD VDD VDD"),
        "DUMN": ("nmos", 1, 1, 1, 1, "VSS VSS VSS VSS"),
        "DUMC": ("nmos", 4, 0.5, 1, 1, "VSS VSS VSS VSS"),
        "DUMW": ("nmos", 2, 0.13, 1, 1, "VSS VSS VSS VSS"),
    },
}

# Rows from the bottom. An "up" row has its d/s tracks below and its gate tracks and ties above,
# a "down" row the reverse. Each segment is a tie kind, its net, and the units from left to
# right; a device listed n times is drawn as n units, a resistor's units are its segments, and
# "+n" leaves n um free.
ROWS = {
    "cmp": [
        ("down", ("ntap", "VDD", "DUMT XMT1 XMT1 XMT1 XMT2 XMT2 XMT3 XMT3 DUMT")),
        ("up", ("ntap", "S1", "DUM1 XM1A XM1B XM1B XM1A XM1A XM1B XM1B XM1A DUM1"),
               ("ntap", "S2", "DUM2 XM2A XM2B DUM2"),
               ("ntap", "S3", "DUM3 XM3A XM3B DUM3"),
               ("ntap", "VDD", "XMDP DUMD")),
        ("down", ("ptap", "VSS", "DUMN XMC1 XMC2 DUMN XMSW XMSH DUMS +14 DUMN XMN3A XMN3B XMDN DUMN")),
        ("up", ("ptap", "VSS", "DUMR XR1A XR1B XR1B XR1A DUMR XR2A XR2B XR2B XR2A DUMR "
                               "XR3 XR3 XR3 XR3 XR3 XR3 XR3 XR3 XR3 XR3 DUMR")),
    ],
    "rampctl": [
        ("up", ("ptap", "VSS", "XMSN XMAN1 XMAN2 XMAN3 XMAIN XMBN1 XMBN2 XMBN3 XMBIN "
                               "XME1N1 XME1N2 XME1N3 XME2N1 XME2N2")),
        ("up", ("ntap", "VDD", "XMSP XMAP1 XMAP2 XMAP3 XMAIP XMBP1 XMBP2 XMBP3 XMBIP "
                               "XME1P1 XME1P2 XME1P3 XME2P1 XME2P2")),
    ],
    "ramp": [
        ("up", ("ptap", "VSS", "DUMN XMN1 XMN1 XMN1 XMN1 XMN2 XMN1 XMN1 XMN1 XMN1 DUMN")),
        ("up", ("ptap", "VSS", "DUMC XCN1 XCN1 XCN1 XCN1 XCN2 XCN1 XCN1 XCN1 XCN1 DUMC")),
        ("up", ("ptap", "VSS", "DUMW XSN1 XDN1 XSN2 XDN2 XI1N XI2N XI3N DUMW")),
        ("down", ("ntap", "VDD", "DUMS XSP1 XDP1 XSP2 XDP2 XI1P XI2P XI3P DUMS")),
        ("up", ("ntap", "VDD", "DUMP XCP1 XCP1 XCP1 XCP1 XCP2 XCP1 XCP1 XCP1 XCP1 DUMP")),
        ("up", ("ntap", "VDD", "DUMF XMP1 XMP1 XMP1 XMP1 XMP2 XMP1 XMP1 XMP1 XMP1 DUMF")),
    ],
}

# Track pairs kept at least one lane apart. A fine source's drain swings by an amount that depends
# on the OUT level when E2 ends, after the crossing, and its coupling to OUT is then not corrected.
APART = [{"OUTP", "N2D"}, {"OUTN", "P2D"}]

PORTS = {
    "cmp": "XP XN E2 VBP VBN DET VDD VSS",
    "rampctl": "DET START E1 E2 VDD VSS",
    "ramp": "OUTP OUTN E1 E2 VBP VBN VBPC VBNC VDD VSS",
}

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
PIN = {METAL2: (10, 2), METAL3: (30, 2)}

# pitches and clearances (um)
TRACK = 0.5
SPINE = 0.6
WIRE = 0.26
UNIT_GAP = {"nmos": 0.34, "pmos": 0.34, "rppd": 0.5}
WELL_GAP = 1.9
SEGMENT_GAP = 3.0

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PCELL_DIR = os.path.join(ROOT, "build", "pcells")
GDS_DIR = os.path.join(ROOT, "build", "gds")


def unit_name(kind, w, l, ng):
    return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def unit_of(device):
    kind, w, l, count = device[:4]
    if kind == "rppd":
        return kind, w, round(l / count, 4), 1
    return kind, round(w / count * device[4], 4), l, device[4]


def make_pcells(units):
    """Runs inside KLayout: writes each unit PCell flat into its own GDS file, one at a time."""
    import pya

    for kind, w, l, ng in units:
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        params = {"w": f"{w:g}u", "l": f"{l:g}u"}
        if kind != "rppd":
            params["ng"] = str(ng)
        pcell = layout.create_cell(kind, "SG13_dev", params)
        top = layout.create_cell(unit_name(kind, w, l, ng))
        top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        top.flatten(-1, True)
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(top.cell_index())
        layout.write(os.path.join(PCELL_DIR, top.name + ".gds"), options)


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(v / 0.005) * 0.005 for v in (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via1(cell, x, y):
    box(cell, METAL1, x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def read_unit(kind, w, l, ng):
    """Loads a unit PCell, adds a gate contact to a MOS, and finds its d/s pins and gate pin."""
    name = unit_name(kind, w, l, ng)
    cell = gdstk.read_gds(os.path.join(PCELL_DIR, name + ".gds")).top_level()[0]
    metal = sorted((p.bounding_box() for p in cell.polygons
                    if (p.layer, p.datatype) == METAL1), key=lambda b: (b[0][0], b[0][1]))
    if kind == "rppd":
        low, high = sorted(metal, key=lambda b: b[0][1])
        body = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (28, 0)][0]
        x = (low[0][0] + low[1][0]) / 2
        return dict(cell=cell, left=body[0][0], right=body[1][0], top=high[1][1],
                    bottom=[(x, low[0][1])], gate=(x, high[0][1]), foot=0.9, strip=WIRE)

    strips = []
    for b in metal:
        if not strips or abs(b[0][0] - strips[-1][0][0]) > 1e-3:
            strips.append(b)
    activ = max((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == ACTIV),
                key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
    gates = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in
                    (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == GATPOLY)})
    top = activ[1][1]
    centre = (gates[0][0] + gates[-1][1]) / 2

    # gate strap and contact above the channel
    x0, x1 = min(gates[0][0], centre - 0.15), max(gates[-1][1], centre + 0.15)
    box(cell, GATPOLY, x0, top + 0.1, x1, top + 0.55)
    for g0, g1 in gates:
        box(cell, GATPOLY, g0, top, g1, top + 0.2)
    box(cell, CONT, centre - 0.08, top + 0.3, centre + 0.08, top + 0.46)
    box(cell, METAL1, centre - WIRE / 2, top + 0.25, centre + WIRE / 2, top + 0.51)
    bottom = [((b[0][0] + b[1][0]) / 2, 0.0) for b in strips]
    return dict(cell=cell, left=activ[0][0], right=activ[1][0], top=top + 0.55,
                bottom=bottom, gate=(centre, top + 0.25), foot=0.6, strip=0.16)


def draw(name):
    devices = DEVICES[name]
    top = gdstk.Cell(name)
    library = gdstk.Library(name)
    library.add(top)
    units = {}
    for device in devices.values():
        key = unit_of(device)
        if key not in units:
            units[key] = read_unit(*key)
            library.add(units[key]["cell"])

    # units from left to right, segment by segment; "sd" pins carry d/s or one resistor end,
    # the "gate" pin the gate or the other end
    rows = ROWS[name]
    placed, segments, uses = [], [], {}
    for row, (_, *row_segments) in enumerate(rows):
        x = 0.0
        for tie, tie_net, text in row_segments:
            first = x
            for device_name in text.split():
                if device_name.startswith("+"):
                    x += float(device_name)
                    continue
                device = devices[device_name]
                kind, nets = device[0], device[-1].split()
                unit = units[unit_of(device)]
                index = uses.get(device_name, 0)
                uses[device_name] = index + 1
                if kind == "rppd":
                    chain = [nets[0]] + [f"{device_name}_{k}" for k in range(1, device[3])] + [nets[1]]
                    k = index % device[3]
                    sd, gate = [chain[k + k % 2]], chain[k + 1 - k % 2]
                else:
                    sd = [nets[2] if k % 2 == 0 else nets[0] for k in range(len(unit["bottom"]))]
                    gate = nets[1]
                x -= unit["left"]
                placed.append(dict(row=row, x=x, unit=unit, sd=sd, gate=gate, tie=tie_net))
                x += unit["right"] + UNIT_GAP[kind]
            segments.append(dict(row=row, tie=tie, net=tie_net, x0=first - 0.2,
                                 x1=x - UNIT_GAP[kind] + 0.2))
            x += SEGMENT_GAP
    for device_name, device in devices.items():
        wanted = device[3] if device[0] == "rppd" else device[3] // device[4]
        if not device_name.startswith("DUM") and uses.get(device_name, 0) != wanted:
            sys.exit(f"{name}: {device_name} is placed {uses.get(device_name, 0)} times, not {wanted}")

    # pins: d/s pins face one channel of their row, the gate pin the other, where a gate on
    # the tie net goes straight to the tie strip
    pins = []
    for item in placed:
        for net, (px, py) in zip(item["sd"], item["unit"]["bottom"]):
            pins.append(dict(item=item, net=net, x=item["x"] + px, py=py, side="sd"))
        px, py = item["unit"]["gate"]
        side = "tie" if item["gate"] == item["tie"] else "gate"
        pins.append(dict(item=item, net=item["gate"], x=item["x"] + px, py=py, side=side))

    # channels in order of height: an "up" row has d/s below and gates and ties above
    def channel(row, side):
        return 2 * row + ((side == "sd") == (rows[row][0] == "down"))

    where = {}
    for pin in pins:
        if pin["side"] != "tie":
            where.setdefault(pin["net"], set()).add(channel(pin["item"]["row"], pin["side"]))
    for segment in segments:
        where.setdefault(segment["net"], set()).add(channel(segment["row"], "gate"))

    # spines on Metal3 join the channels of a net, each beside the middle of its pins and moved
    # sideways in SPINE steps off any spine whose channels it shares; a tie net's spine lands
    # on its tie strips where a row holds several
    spine_x = {}
    middle = {net: sorted(p["x"] for p in pins if p["net"] == net) for net in where}
    middle = {net: xs[len(xs) // 2] + 0.3 if xs else 0.0 for net, xs in middle.items()}
    for net in sorted((n for n in where if len(where[n]) > 1), key=lambda n: middle[n]):
        low, high = min(where[net]), max(where[net])
        strips = [(s["x0"] + 0.3, s["x1"] - 0.3) for s in segments
                  if s["net"] == net and len(rows[s["row"]]) > 2]
        for step in range(400):
            sx = round((middle[net] + (step + 1) // 2 * SPINE * (1 if step % 2 else -1)) / 0.005) * 0.005
            if all(lo <= sx <= hi for lo, hi in strips) and all(
                    abs(sx - ox) >= SPINE - 1e-6 or high < min(where[other]) or max(where[other]) < low
                    for other, ox in spine_x.items()):
                spine_x[net] = sx
                break
        else:
            sys.exit(f"{name}: no place for the spine of {net}")

    # tracks on Metal2: nets whose runs do not overlap share a level of their channel
    runs = {}
    for pin in pins:
        if pin["side"] != "tie":
            key = (channel(pin["item"]["row"], pin["side"]), pin["net"])
            lo, hi = runs.get(key, (pin["x"], pin["x"]))
            runs[key] = (min(lo, pin["x"]), max(hi, pin["x"]))
    for (index, net), (lo, hi) in runs.items():
        if net in spine_x:
            runs[(index, net)] = (min(lo, spine_x[net]), max(hi, spine_x[net]))
    level, levels = {}, [0] * (2 * len(rows))
    ends, laid = {}, []
    for (index, net), (lo, hi) in sorted(runs.items(), key=lambda r: (r[0][0], r[1][0])):
        lane = 0
        while ends.get((index, lane), -1e9) + 0.75 > lo or any(
                other_index == index and abs(other_lane - lane) < 2 and {net, other} in APART
                and lo < other_hi + 1.0 and other_lo < hi + 1.0
                for other_index, other_lane, other_lo, other_hi, other in laid):
            lane += 1
        ends[(index, lane)] = max(hi, lo + 0.3)
        laid.append((index, lane, lo, hi, net))
        level[(index, net)] = lane
        levels[index] = max(levels[index], lane + 1)

    # rows stacked from the bottom
    origin, tie_y, track_y = [], [], {}
    y, well_top = 0.0, None
    for row, (orientation, *row_segments) in enumerate(rows):
        in_row = [item for item in placed if item["row"] == row]
        height = max(item["unit"]["top"] for item in in_row)
        foot = max(item["unit"]["foot"] for item in in_row)
        wells = any(tie == "ntap" for tie, _, _ in row_segments)
        sd, gate = levels[channel(row, "sd")], levels[channel(row, "gate")]
        if orientation == "up":
            sd_first = y + 0.5
            y = sd_first + max(sd - 1, 0) * TRACK + foot
            if wells and well_top is not None:
                y = max(y, well_top + WELL_GAP + 0.31)
            origin.append(y)
            gate_first = y + height + 0.5
            tie_y.append(gate_first + gate * TRACK + 0.3)
            y = tie_y[-1] + 0.5
            well_top = y if wells else None
        else:
            tie = y + 0.5
            if wells and well_top is not None:
                tie = max(tie, well_top + WELL_GAP + 0.5)
            tie_y.append(tie)
            gate_first = tie + 0.8
            origin.append(gate_first + max(gate - 1, 0) * TRACK + 0.5 + height)
            sd_first = origin[-1] + foot
            y = sd_first + max(sd - 1, 0) * TRACK
            well_top = origin[-1] + 0.31 if wells else None
        for (index, net), lane in level.items():
            if index == channel(row, "sd"):
                track_y[(index, net)] = sd_first + lane * TRACK
            elif index == channel(row, "gate"):
                track_y[(index, net)] = gate_first + lane * TRACK

    # units, and a run of Metal1 from each pin to its track or tie
    for item in placed:
        flip = rows[item["row"]][0] == "down"
        top.add(gdstk.Reference(item["unit"]["cell"], (item["x"], origin[item["row"]]), x_reflection=flip))
    for pin in pins:
        row = pin["item"]["row"]
        py = origin[row] + (-1 if rows[row][0] == "down" else 1) * pin["py"]
        if pin["side"] == "tie":
            ty = tie_y[row]
        else:
            ty = track_y[(channel(row, pin["side"]), pin["net"])]
        width = pin["item"]["unit"]["strip"] if pin["side"] == "sd" else WIRE
        box(top, METAL1, pin["x"] - width / 2, min(py, ty), pin["x"] + width / 2, max(py, ty))
        if pin["side"] != "tie":
            via1(top, pin["x"], ty)
    for (index, net), (lo, hi) in runs.items():
        ty = track_y[(index, net)]
        box(top, METAL2, lo - 0.15, ty - WIRE / 2, max(hi + 0.15, lo + 0.45), ty + WIRE / 2)
        if net in spine_x:
            box(top, VIA2, spine_x[net] - 0.095, ty - 0.095, spine_x[net] + 0.095, ty + 0.095)

    # ties: a contacted strip of Activ on Metal1 and Metal2 for each segment, in its well; one
    # alone in its row runs out to its spine on Metal2
    for segment in segments:
        row, x0, x1, ty = segment["row"], segment["x0"], segment["x1"], tie_y[segment["row"]]
        box(top, ACTIV, x0, ty - 0.2, x1, ty + 0.2)
        box(top, METAL1, x0, ty - 0.15, x1, ty + 0.15)
        if segment["tie"] == "ptap":
            box(top, PSD, x0 - 0.18, ty - 0.38, x1 + 0.18, ty + 0.38)
        elif rows[row][0] == "up":
            box(top, NWELL, x0 - 0.3, origin[row] - 0.31, x1 + 0.3, ty + 0.5)
        else:
            box(top, NWELL, x0 - 0.3, ty - 0.5, x1 + 0.3, origin[row] + 0.31)
        count = int((x1 - x0 - 0.3) / 0.5)
        for k in range(count + 1):
            cx = round((x0 + 0.23 + k * (x1 - x0 - 0.46) / max(count, 1)) / 0.005) * 0.005
            box(top, CONT, cx - 0.08, ty - 0.08, cx + 0.08, ty + 0.08)
        for k in range(int(x1 - x0 - 0.5) + 1):
            box(top, VIA1, x0 + 0.2 + k * 1.0, ty - 0.095, x0 + 0.39 + k * 1.0, ty + 0.095)
        x0, x1 = x0 + 0.05, x1 - 0.05
        if segment["net"] in spine_x:
            sx = spine_x[segment["net"]]
            box(top, VIA2, sx - 0.095, ty - 0.095, sx + 0.095, ty + 0.095)
            if len(rows[row]) == 2:
                x0, x1 = min(x0, sx - 0.15), max(x1, sx + 0.15)
        box(top, METAL2, x0, ty - 0.15, x1, ty + 0.15)

    # spines from the lowest to the highest track or tie of their net
    for net, sx in spine_x.items():
        ys = [ty for (index, other), ty in track_y.items() if other == net]
        ys += [tie_y[s["row"]] for s in segments if s["net"] == net]
        box(top, METAL3, sx - WIRE / 2, min(ys) - 0.15, sx + WIRE / 2, max(ys) + 0.15)

    # port labels
    for net in PORTS[name].split():
        key = next(k for k in sorted(track_y) if k[1] == net)
        if net in spine_x:
            layer, x, yl = METAL3, spine_x[net], track_y[key]
        else:
            layer, x, yl = METAL2, runs[key][0], track_y[key]
        pin = PIN[layer]
        box(top, pin, x - 0.1, yl - 0.1, x + 0.1, yl + 0.1)
        top.add(gdstk.Label(net, (x, yl), layer=pin[0], texttype=pin[1]))

    os.makedirs(GDS_DIR, exist_ok=True)
    library.write_gds(os.path.join(GDS_DIR, name + ".gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{name}: {len(placed)} units, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__" and "CORE_PCELLS" in os.environ:
    make_pcells(json.loads(os.environ["CORE_PCELLS"]))
elif __name__ == "__main__":
    import gdstk

    # unit PCells from the kit, made one at a time in one KLayout run
    os.makedirs(PCELL_DIR, exist_ok=True)
    for stale in os.listdir(PCELL_DIR):
        os.remove(os.path.join(PCELL_DIR, stale))
    units = sorted({unit_of(d) for cell in DEVICES.values() for d in cell.values()})
    klayout = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
    # The kit's PCell library writes a preprocessed module under a fixed name in the temporary
    # folder and removes it after loading, so two builds at once (the planted faults) would race
    # on it: each KLayout run gets a folder of its own.
    with tempfile.TemporaryDirectory(prefix="core_pcells_") as private:
        env = dict(os.environ, KLAYOUT_PATH=klayout, CORE_PCELLS=json.dumps(units), TMPDIR=private)
        subprocess.run(["klayout", "-zz", "-r", os.path.abspath(__file__)], env=env, check=True)
    missing = [u for u in units if not os.path.exists(os.path.join(PCELL_DIR, unit_name(*u) + ".gds"))]
    if missing:
        sys.exit(f"KLayout wrote no PCell for {missing}")

    for cell_name in sys.argv[1:] or DEVICES:
        draw(cell_name)
