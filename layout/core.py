# tdsense core layout

import math
import os
import re
import sys
from fnmatch import fnmatchcase

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = globals().get("gds", os.path.join(ROOT, "build", "gds", "core.gds"))
PNG = globals().get("png", os.path.join(ROOT, "doc", "core_layout.png"))
NETLISTS = ["spice/core.spice", "build/xschem/transconductor.spice", "build/xschem/demodulator.spice"]
TOP = "core"

# device groups, the first match wins
GROUPS = [
    ("chopper", "mirror", ["xtransconductor/XM1", "xtransconductor/XM4", "xtransconductor/XM3", "xtransconductor/XM2"]),
    ("pair", "centroid", ["xtransconductor/XM5", "xtransconductor/XM6"]),
    ("pair copies", "mirror", ["xtransconductor/XM15", "xtransconductor/XM19", "xtransconductor/XM20",
                               "xtransconductor/XM16"]),
    ("nmos cascodes", "interdigit", ["xtransconductor/XM7", "xtransconductor/XM8"]),
    ("pmos cascodes", "interdigit", ["xtransconductor/XM9", "xtransconductor/XM10"]),
    ("fixed sources", "interdigit", ["xtransconductor/XM11", "xtransconductor/XM12"]),
    ("cmfb sources", "interdigit", ["xtransconductor/XM13", "xtransconductor/XM14"]),
    ("cmfb", "row", ["xtransconductor/XM21", "xtransconductor/XM22", "xtransconductor/XM23", "xtransconductor/XM24",
                     "xtransconductor/XM25", "xtransconductor/XM26"]),
    ("demodulator", "mirror", ["xdemodulator/XM1", "xdemodulator/XM4", "xdemodulator/XM3", "xdemodulator/XM2"]),
    ("output swap", "mirror", ["xdemodulator/XM5", "xdemodulator/XM8", "xdemodulator/XM7", "xdemodulator/XM6"]),
    ("output swap pmos", "mirror", ["xdemodulator/XM9", "xdemodulator/XM12", "xdemodulator/XM11",
                                    "xdemodulator/XM10"]),
    ("chop driver", "row", ["xtransconductor/XMC*"]),
    ("ph driver", "row", ["xdemodulator/XMP*"]),
    ("swap driver", "row", ["xdemodulator/XMS*"]),
    ("bias", "row", ["xtransconductor/*"]),
]
CLOCKED = ["chop driver", "ph driver", "swap driver"]

# Rows from the bottom edge up. The outputs op and on meet at the border of the NWell, and the poly
# resistors go to the NMOS rows, which sit on the substrate.
FLOORPLAN = [
    ("nmos", ["chopper"]), ("nmos", ["pair"]), ("nmos", ["pair copies"]), ("nmos", ["cmfb", "bias"]),
    ("nmos", ["chop driver", "ph driver"]), ("nmos", ["swap driver"]), ("nmos", ["demodulator", "output swap"]),
    ("nmos", ["nmos cascodes"]), ("pmos", ["pmos cascodes"]), ("pmos", ["chop driver", "ph driver", "output swap pmos"]),
    ("pmos", ["swap driver"]), ("pmos", ["cmfb sources"]),
    ("pmos", ["fixed sources"]), ("pmos", ["cmfb", "bias"]),
]

# nets with a role in the drawing
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}
BODY = {"nmos": "vss", "pmos": "vdd", "rppd": "vss"}
INPUTS = ["etfp", "etfn"]
FIRST_TRUNKS = ["etfp", "etfn", "xtransconductor/gate_l", "xtransconductor/gate_r", "op", "on"]
PROBED = ["op", "on", "xtransconductor/cmfb"]

# sizes in um
GRID = 0.005
MAX_ROW = 48.0
MIN_SLOT = 1.2
UNIT_GAP = 0.6
STRAP_GAP = 0.4
STRAP = 0.36
VIA_PAD = 0.29
LINE_SPACE = 0.31
PITCH = VIA_PAD + LINE_SPACE
SUPPLY_LINE = 0.8
SUPPLY_TRUNK = 2.0
MARGIN = 0.6
RING_MARGIN = 4.0
PTAP_HEIGHT = 0.78
NTAP_HEIGHT = 1.0
NTAP_INSET = 1.5
WELL_GAP = 1.2

# cost of a neighbouring trunk per shared row, in um of detour
NEIGHBOUR_COST = 1.0
CLOCK_COST = 10.0

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "via3": (49, 0), "metal4": (50, 0), "metal4 pin": (50, 2), "metal3 text": (30, 25),
          "metal4 text": (50, 25)}


def fail(message):
    print(f"core.py: {message}", file=sys.stderr)
    sys.exit(1)


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        fail(f"cannot read the size {text!r}")
    scale = {"": 1e6, "f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}[match.group(2)]
    return round(float(match.group(1)) * scale, 4)


# Netlists

def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        print(f"core.py: reading {path}")
        lines = []
        with open(os.path.join(ROOT, path)) as handle:
            for raw in handle:
                raw = raw.strip()
                if raw.startswith("+") and lines:
                    lines[-1] += " " + raw[1:]
                else:
                    lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = subcircuits[words[1]] = {"ports": ports, "elements": []}
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                current["elements"].append(words)
    return subcircuits


def flatten(subcircuits, name, nets, prefix, devices):
    for words in subcircuits[name]["elements"]:
        element = prefix + words[0]
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model, nodes = nodes[-1], [nets.get(node, prefix + node) for node in nodes[:-1]]
        if model in subcircuits:
            flatten(subcircuits, model, dict(zip(subcircuits[model]["ports"], nodes)), element + "/", devices)
            continue
        if model not in MODELS:
            fail(f"cannot place {element}: model {model} is not drawn by this script")
        if params.get("m", "1") != "1":
            fail(f"cannot place {element}: m = {params['m']}, draw the copies as instances")
        kind = MODELS[model]
        device = {"name": element, "kind": kind, "w": microns(params["w"]), "l": microns(params["l"])}
        if kind == "rppd":
            device.update(a=nodes[0], b=nodes[1], body=nodes[2], ng=1)
        else:
            device.update(d=nodes[0], g=nodes[1], s=nodes[2], body=nodes[3], ng=int(params.get("ng", "1")))
        if device["body"] != BODY[kind]:
            fail(f"cannot place {element}: its body is {device['body']}, not {BODY[kind]}")
        devices.append(device)


# Groups and rows

def unit(device, kind, finger, length, fingers, nets, mirrored=False):
    return {"device": device, "kind": kind, "finger": finger, "l": length, "ng": fingers,
            "nets": nets, "mirrored": mirrored}


def device_units(device, count, mirrored=False):
    if device["kind"] == "rppd":
        return [unit(device["name"], "rppd", device["w"], device["l"], 1, {"a": device["a"], "b": device["b"]})]
    if device["ng"] % count:
        fail(f"cannot place {device['name']}: {device['ng']} fingers do not split into {count} units")
    nets = {terminal: device[terminal] for terminal in "dgs"}
    return [unit(device["name"], device["kind"], device["w"] / device["ng"], device["l"],
                 device["ng"] // count, nets, mirrored) for _ in range(count)]


def dummy(device):
    body = BODY[device["kind"]]
    return unit(None, device["kind"], device["w"] / device["ng"], device["l"], 1, {"d": body, "g": body, "s": body})


def arrange(arrangement, members, name):
    """Rows of units for one group, each with a flag that says whether it may be wrapped."""
    if not members:
        return []
    if arrangement == "row":
        return [([u for device in members for u in device_units(device, 1)], True)]
    if arrangement == "mirror":
        return [([u for index, device in enumerate(members)
                  for u in device_units(device, 1, mirrored=2 * index >= len(members))], True)]
    if len(members) != 2:
        fail(f"group {name} needs two devices, has {[device['name'] for device in members]}")
    first, second = members
    if (first["ng"], first["w"], first["l"]) != (second["ng"], second["w"], second["l"]):
        fail(f"cannot place {second['name']}: its size differs from {first['name']} in group {name}")
    if arrangement == "interdigit":
        count = first["ng"] // 2 if first["ng"] % 2 == 0 else first["ng"]
        a, b = device_units(first, count), device_units(second, count)
        return [([u for i in range(count) for u in ((a[i], b[i]) if i % 2 == 0 else (b[i], a[i]))], True)]

    # split the pair into a common centroid of two rows, with dummies at the ends
    count = 4 if first["ng"] % 4 == 0 else 2 if first["ng"] % 2 == 0 else 0
    if not count:
        fail(f"cannot place {first['name']}: {first['ng']} fingers give no common centroid")
    a, b = device_units(first, count), device_units(second, count)
    rows = []
    for row, pattern in enumerate(["ABBA", "BAAB"] if count == 4 else ["AB", "BA"]):
        picked = {"A": iter(a[row * count // 2:]), "B": iter(b[row * count // 2:])}
        units = [dict(next(picked[letter]), mirrored=2 * i >= len(pattern)) for i, letter in enumerate(pattern)]
        rows.append(([dummy(first)] + units + [dummy(first)], False))
    return rows


def floorplan(devices):
    members = {name: [] for name, _, _ in GROUPS}
    for device in devices:
        for name, _, patterns in GROUPS:
            if any(fnmatchcase(device["name"], pattern) for pattern in patterns):
                members[name].append(device)
                break
        else:
            fail(f"cannot place {device['name']}: no group takes it")

    # order each group as listed, or by device number
    for name, arrangement, patterns in GROUPS:
        if arrangement == "row":
            members[name].sort(key=lambda device: [int(part) if part.isdigit() else part
                                                   for part in re.split(r"(\d+)", device["name"])])
            continue
        found = [device["name"] for device in members[name]]
        for pattern in patterns:
            if pattern not in found:
                fail(f"group {name} lacks {pattern}")
        members[name].sort(key=lambda device: patterns.index(device["name"]))

    rows = []
    for region, entry in FLOORPLAN:
        kinds = ("nmos", "rppd") if region == "nmos" else ("pmos",)
        long_row = []
        for name in entry:
            arrangement = next(kind for group, kind, _ in GROUPS if group == name)
            chosen = [device for device in members[name] if device["kind"] in kinds]
            for units, wraps in arrange(arrangement, chosen, name):
                for u in units:
                    u["group"] = name
                if wraps:
                    long_row += units
                else:
                    rows.append((region, units))
        if long_row:
            rows += [(region, chunk) for chunk in wrap(long_row)]
    placed = {u["device"] for _, units in rows for u in units}
    for device in devices:
        if device["name"] not in placed:
            fail(f"cannot place {device['name']}: no row takes group members of kind {device['kind']}")
    return rows


def wrap(units):
    widths = [unit_cell(u)["width"] for u in units]
    total = sum(widths) + UNIT_GAP * (len(units) - 1)
    target = total / math.ceil(total / MAX_ROW)
    rows, width = [], 0.0
    for spec, size in zip(units, widths):
        width += UNIT_GAP + size
        if not rows or width > MAX_ROW or width - size / 2 > target:
            rows.append([])
            width = size
        rows[-1].append(spec)
    return rows


# Unit cells

CELLS = {}


def layer(name):
    return layout.layer(*LAYERS[name])


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer(name)).insert(pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                             snap(max(x0, x1)), snap(max(y0, y1))))


def shapes(cell, name):
    return [shape.dbbox() for shape in cell.shapes(layer(name)).each() if not shape.is_text()]


def distinct(boxes):
    seen = {}
    for item in boxes:
        seen.setdefault(round(item.left, 3), item)
    return [seen[key] for key in sorted(seen)]


def unit_cell(spec):
    key = (spec["kind"], spec["finger"], spec["l"], spec["ng"])
    if key not in CELLS:
        CELLS[key] = resistor_cell(*key[1:3]) if spec["kind"] == "rppd" else mos_cell(*key)
    return CELLS[key]


def mos_cell(kind, finger, length, fingers):
    device = layout.create_cell(kind, "SG13_dev", {"w": f"{finger * fingers:.4f}u", "l": f"{length:.4f}u",
                                                   "ng": fingers})
    active = pya.DBox()
    for item in shapes(device, "activ"):
        active += item
    width = snap(max(active.width(), MIN_SLOT) + GRID)
    dx = snap((width - active.width()) / 2 - active.left)
    cell = layout.create_cell(f"core_{kind}_{finger:g}_{length:g}_{fingers}")
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(dx, 0)))
    drain = active.top + STRAP_GAP
    source = active.bottom - STRAP_GAP - STRAP
    gate = source - STRAP_GAP - STRAP

    # strap drains up and sources down
    for index, column in enumerate(distinct(shapes(device, "metal1"))):
        if index % 2:
            box(cell, "metal1", column.left + dx, column.top, column.right + dx, drain + STRAP / 2)
        else:
            box(cell, "metal1", column.left + dx, column.bottom, column.right + dx, source + STRAP / 2)
    box(cell, "metal1", 0, drain, width, drain + STRAP)
    box(cell, "metal1", 0, source, width, source + STRAP)

    # join the gates on a poly strap below the source strap
    polys = distinct(shapes(device, "poly"))
    for item in polys:
        box(cell, "poly", item.left + dx, item.bottom, item.right + dx, gate + STRAP / 2)
        middle = snap(item.center().x + dx)
        box(cell, "cont", middle - 0.08, gate + STRAP / 2 - 0.08, middle + 0.08, gate + STRAP / 2 + 0.08)
    box(cell, "poly", polys[0].left + dx - 0.1, gate, polys[-1].right + dx + 0.1, gate + STRAP)
    box(cell, "metal1", 0, gate, width, gate + STRAP)
    return {"cell": cell, "width": width, "bottom": gate, "top": drain + STRAP, "active": active.top,
            "pins": {"s": (0.3, source + STRAP / 2, "down"), "g": (width - 0.3, gate + STRAP / 2, "down"),
                     "d": (snap(width / 2), drain + STRAP / 2, "up")}}


def resistor_cell(width, length):
    count = math.ceil(length / (MAX_ROW - 2.0))
    piece = math.floor(length / count / GRID) * GRID
    lengths = [piece] * (count - 1) + [round(length - piece * (count - 1), 4)]
    pitch = snap(width + 0.9)
    cell = layout.create_cell(f"core_rppd_{width:g}_{length:g}")

    # lay the segments along the row, since each segment end adds its contact resistance
    pads = []
    for index, segment in enumerate(lengths):
        device = layout.create_cell("rppd", "SG13_dev", {"w": f"{width:.4f}u", "l": f"{segment:.4f}u", "b": 0})
        turn = pya.DTrans(pya.DTrans.R270, pya.DVector(0.65, index * pitch + width))
        cell.insert(pya.DCellInstArray(device.cell_index(), turn))
        ends = sorted(shapes(device, "metal1"), key=lambda item: item.bottom)
        pads.append([turn * item for item in (ends[0], ends[-1])])

    # chain the segments at alternate ends
    for index in range(count - 1):
        lower, upper = pads[index][index % 2 == 0], pads[index + 1][index % 2 == 0]
        box(cell, "metal1", lower.left, lower.bottom, upper.right, upper.top)
    first, last = pads[0][0], pads[-1][count % 2]
    frame = cell.dbbox()
    return {"cell": cell, "width": snap(frame.right + 0.2), "bottom": frame.bottom, "top": frame.top,
            "active": frame.top,
            "pins": {"a": (snap(first.center().x), snap(first.center().y), "down"),
                     "b": (snap(last.center().x), snap(last.center().y), "up" if count > 1 else "down")}}


# Routing

def via(cell, cut, lower, upper, x, y):
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for name in (lower, upper):
        box(cell, name, x - VIA_PAD / 2, y - VIA_PAD / 2, x + VIA_PAD / 2, y + VIA_PAD / 2)


def stack(cell, x, y):
    via(cell, "via1", "metal1", "metal2", x, y)
    via(cell, "via2", "metal2", "metal3", x, y)
    via(cell, "via3", "metal3", "metal4", x, y)

    # widen the lone pads to the minimum metal area
    for name in ("metal2", "metal3"):
        box(cell, name, x - PITCH / 2, y - VIA_PAD / 2, x + PITCH / 2, y + VIA_PAD / 2)


def line_width(net):
    return SUPPLY_LINE if net in BODY.values() else VIA_PAD


def pack(intervals):
    """Left-edge packing of (left, right, net) into lines: each net's line, the line count and the intervals."""
    ends, lines = [], {}
    for left, right, net in sorted(intervals):
        for index, end in enumerate(ends):
            if end + LINE_SPACE <= left:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = right
        lines[net] = index
    return lines, len(ends), intervals


def stacked(channel):
    """Distance of each net's line from the row side of a channel, and the channel's metal height."""
    if channel is None:
        return {}, 0.0
    assignment, count, _ = channel
    widths = [max(line_width(net) for net, line in assignment.items() if line == index) for index in range(count)]
    edges = [sum(widths[:index]) + LINE_SPACE * index for index in range(count)]
    return {net: edges[line] + widths[line] / 2 for net, line in assignment.items()}, edges[-1] + widths[-1]


def tap(cell, kind, x0, x1, y):
    name, height = ("ptap1", PTAP_HEIGHT) if kind == "p" else ("ntap1", NTAP_HEIGHT)
    device = layout.create_cell(name, "SG13_dev", {"w": f"{snap(x1 - x0):.3f}u", "l": f"{height:.2f}u"})
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x0), snap(y))))
    return snap(y + height / 2), height


def place(rows):
    """Units of every row centred on the axis, and the pins that their straps offer."""
    pins, placed = [], []
    for index, (_, units) in enumerate(rows):
        cells = [unit_cell(u) for u in units]
        x = snap(-(sum(c["width"] for c in cells) + UNIT_GAP * (len(cells) - 1)) / 2)
        for spec, geometry in zip(units, cells):
            placed.append((index, x, spec, geometry))
            for terminal, (px, py, side) in geometry["pins"].items():
                px = geometry["width"] - px if spec["mirrored"] else px
                pins.append({"net": spec["nets"][terminal], "x": snap(x + px), "y": py, "row": index, "side": side})
            x = snap(x + geometry["width"] + UNIT_GAP)
    return pins, placed


def assign_trunks(rows, pins, channels, ports, supply, reach):
    """One trunk slot for each net that spans channels or is a port; quiet nets choose first."""
    spread = {}
    for (row, _), nets in channels.items():
        for net in nets:
            spread.setdefault(net, set()).add(row)
    clocked = {net for _, units in rows for u in units if u["group"] in CLOCKED for net in u["nets"].values()}
    needed = [net for net in spread if net not in supply and (len(channels_of(channels, net)) > 1 or net in ports)]
    needed.sort(key=lambda net: (net in clocked, FIRST_TRUNKS.index(net) if net in FIRST_TRUNKS else 99, net))
    free = [snap(k * PITCH) for k in range(-int(reach / PITCH), int(reach / PITCH) + 1)]
    neighbours, trunks = {}, dict(supply)
    for net in needed:
        if not free:
            fail(f"no room for the trunk of {net}")
        xs = [pin["x"] for pin in pins if pin["net"] == net]
        wanted = sum(xs) / len(xs)
        span = set(range(min(spread[net]), max(spread[net]) + 1))

        # Pay for each row shared with a neighbouring trunk, much more when one of them is clocked.
        def cost(slot):
            price = abs(slot - wanted)
            for side in (snap(slot - PITCH), snap(slot + PITCH)):
                if side in neighbours:
                    other, other_span = neighbours[side]
                    rate = NEIGHBOUR_COST if (other in clocked) == (net in clocked) else CLOCK_COST
                    price += rate * len(span & other_span)
            return price, slot

        x = min(free, key=cost)
        free.remove(x)
        neighbours[x] = (net, span)
        trunks[net] = [x]
    return trunks


def channels_of(channels, net):
    return [key for key, nets in channels.items() if net in nets]


def build(ports, devices):
    rows = floorplan(devices)
    print(f"core.py: {len(devices)} devices in {len(rows)} rows")
    top = layout.create_cell(TOP)
    half = max(sum(unit_cell(u)["width"] for u in units) + UNIT_GAP * (len(units) - 1) for _, units in rows) / 2
    x0, x1 = snap(-half - RING_MARGIN), snap(half + RING_MARGIN)
    supply = {"vss": [snap(x0 - PTAP_HEIGHT / 2), snap(x1 + PTAP_HEIGHT / 2)], "vdd": [x0 + 2.3, x1 - 2.3]}
    strip_span = {"p": (x0, x1), "n": (x0 + NTAP_INSET, x1 - NTAP_INSET)}
    pins, placed = place(rows)

    # give nets in several channels, and every port, a vertical trunk
    channels = {}
    for pin in pins:
        channels.setdefault((pin["row"], pin["side"]), {}).setdefault(pin["net"], []).append(pin["x"])
    trunks = assign_trunks(rows, pins, channels, ports, supply, x1 - RING_MARGIN + 0.2)

    # pack each channel's nets into lines that reach their trunks
    lines = {}
    for key, nets in channels.items():
        intervals = []
        for net, xs in nets.items():
            xs = xs + trunks.get(net, [])
            middle, half_length = (min(xs) + max(xs)) / 2, max(max(xs) - min(xs) + VIA_PAD, PITCH) / 2
            intervals.append((snap(middle - half_length), snap(middle + half_length), net))
        lines[key] = pack(intervals)

    # stack channels, rows and tap strips from the bottom edge up
    y = 0.0
    strips, wells = [], []
    origin, line_y = {}, {}

    def strip(kind):
        nonlocal y
        middle, height = tap(top, kind, *strip_span[kind], y)
        strips.append((kind, middle))
        y += height

    def separate(below, above):
        nonlocal y
        if below == above:
            strip("p" if below == "nmos" else "n")
            return
        if below == "pmos":
            strip("n")
            y += NTAP_INSET - 1.0
            wells[-1].append(snap(y))
            y += WELL_GAP
        strip("p")
        if above == "pmos":
            y += WELL_GAP
            wells.append([snap(y)])
            y += NTAP_INSET - 1.0
            strip("n")

    regions = [None] + [region for region, _ in rows] + [None]
    for index, (region, units) in enumerate(rows):
        separate(regions[index], region)
        cells = [unit_cell(u) for u in units]
        offsets, height = stacked(lines.get((index, "down")))
        y += MARGIN + height
        for net, offset in offsets.items():
            line_y[(index, "down", net)] = snap(y - offset)
        y += MARGIN
        origin[index] = snap(y - min(c["bottom"] for c in cells))
        y = origin[index] + max(c["top"] for c in cells) + MARGIN
        offsets, height = stacked(lines.get((index, "up")))
        for net, offset in offsets.items():
            line_y[(index, "up", net)] = snap(y + offset)
        y += height + MARGIN
    separate(rows[-1][0], None)
    height = snap(y)

    # close the guard ring at the sides
    for left in (x0 - PTAP_HEIGHT, x1):
        device = layout.create_cell("ptap1", "SG13_dev", {"w": f"{PTAP_HEIGHT:.2f}u", "l": f"{height:.3f}u"})
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(left), 0)))

    # place the units, then cover wells and PMOS implants
    for index, x, spec, geometry in placed:
        turn = pya.DTrans.M90 if spec["mirrored"] else pya.DTrans.R0
        shift = pya.DVector(x + geometry["width"] if spec["mirrored"] else x, origin[index])
        top.insert(pya.DCellInstArray(geometry["cell"].cell_index(), pya.DTrans(turn, shift)))
    for bottom, top_edge in wells:
        box(top, "nwell", x0 + 1.0, bottom, x1 - 1.0, top_edge)
    for index, (region, _) in enumerate(rows):
        if region == "pmos":
            row = [(x, geometry) for i, x, _, geometry in placed if i == index]
            tallest = max(geometry["active"] for _, geometry in row)
            box(top, "psd", row[0][0] - 0.3, origin[index] - 0.3,
                row[-1][0] + row[-1][1]["width"] + 0.3, origin[index] + tallest + 0.3)

    # jog from each strap to its net's line
    for pin in pins:
        y_pin = origin[pin["row"]] + pin["y"]
        y_line = line_y[(pin["row"], pin["side"], pin["net"])]
        via(top, "via1", "metal1", "metal2", pin["x"], y_pin)
        box(top, "metal2", pin["x"] - VIA_PAD / 2, y_pin, pin["x"] + VIA_PAD / 2, y_line)
        via(top, "via2", "metal2", "metal3", pin["x"], y_line)

    # draw the lines
    for (row, side), (_, _, intervals) in lines.items():
        for left, right, net in intervals:
            y_line, width = line_y[(row, side, net)], line_width(net)
            box(top, "metal3", left, y_line - width / 2, right, y_line + width / 2)

    # Run supply trunks over the whole height, inputs down to the bottom edge and every other port up to the top.
    for net, xs in trunks.items():
        ys = [value for (_, _, name), value in line_y.items() if name == net]
        low, high = min(ys), max(ys)
        if net in supply:
            low, high = 0.0, height
        elif net in INPUTS:
            low = 0.0
        elif net in ports:
            high = height
        width = SUPPLY_TRUNK if net in supply else VIA_PAD
        for x in xs:
            box(top, "metal4", x - width / 2, low, x + width / 2, high)
            for y_line in ys:
                via(top, "via3", "metal3", "metal4", x, y_line)
        if net in ports:
            end = low + 0.5 if net in INPUTS else high - 0.5
            top.shapes(layer("metal4 pin")).insert(pya.DBox(xs[0] - width / 2, end - 0.5, xs[0] + width / 2, end + 0.5))
            top.shapes(layer("metal4 pin")).insert(pya.DText(net, xs[0], end))

    # tie the tap strips to their supply trunks
    for kind, y_strip in strips:
        for x in supply["vss" if kind == "p" else "vdd"]:
            stack(top, x, y_strip)

    # name the probed inner nets as the extracted netlist does
    for net in PROBED:
        label = net.replace("/", "_")
        if net in trunks:
            y_line = min(value for (_, _, name), value in line_y.items() if name == net)
            top.shapes(layer("metal4 text")).insert(pya.DText(label, trunks[net][0], y_line))
        else:
            row, side, _ = next(key for key in line_y if key[2] == net)
            left = next(item[0] for item in lines[(row, side)][2] if item[2] == net)
            top.shapes(layer("metal3 text")).insert(pya.DText(label, left + VIA_PAD / 2, line_y[(row, side, net)]))

    for port in ports:
        if port not in trunks:
            fail(f"port {port} reaches no device")
    frame = top.dbbox()
    print(f"core.py: core is {frame.width():.1f} um by {frame.height():.1f} um, {len(pins)} jogs, "
          f"{len(trunks)} trunks")


def render(path):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 700, 1400)
    print(f"core.py: wrote {path}")


subcircuits = read_subcircuits(NETLISTS)
if TOP not in subcircuits:
    fail(f"no subcircuit {TOP} in {NETLISTS}")
devices = []
flatten(subcircuits, TOP, {port: port for port in subcircuits[TOP]["ports"]}, "", devices)
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
build(subcircuits[TOP]["ports"], devices)
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"core.py: wrote {GDS}")
render(PNG)
