#!/usr/bin/env python3
# Core layout: integrator and cm_detect

import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"
SPICE = ROOT / "spice"

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
          "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "m3pin": (30, 2), "m3text": (30, 25),
          "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
          "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0)}

# Routing grid, um
# 0.3 um tracks enclose a via by 0.055 um. The 1.2 um pitch halves the coupling between neighbouring
# tracks against 0.6 um: at 0.6 um the C1 nodes reset into the held outputs by 24 mV (extracted).
TRACK = 0.3
TRACK_PITCH = 1.2
VIA = 0.19
# Metal1 pad under a Via1: 0.05 um endcaps on each side
VIA_PAD = 0.29
TOP_VIA = 0.42
# Space between devices of a row and between capacitor blocks, clear of Activ, Metal2 and Metal5 rules
DEVICE_GAP = 1.2
BLOCK_GAP = 2.4
# Step of the search for a clear spine column
SPINE_STEP = 0.3
# Largest run of devices between two ties; the kit's latch-up rules allow 20 um from a tie
TIE_SPACING = 30.0
# Metal5 space between columns with their own bottom plates
BOTTOM_GAP = 0.6
CHANNEL_MARGIN = 1.0

# Placement: rows from the bottom, each a list of instance names of the cell's schematic.
# "dummy:W" is a dummy transistor of finger width W with every terminal on vss; "ptap" and "ntap"
# are substrate and well ties. A name with "/2" is one half of a device drawn as two.
# The pair and replica row is common-centroid: replica halves outside, ABBA BAAB inside.
FLOORPLANS = {
    "integrator": {
        "rows": [
            ["ptap", "dummy:5.6:0.18", "xreplica/2", "xmp1", "xmn1", "xmn2", "xmp2", "ptap", "xmn3", "xmp3", "xmp4",
             "xmn4", "xreplica/2", "dummy:5.6:0.18", "ptap"],
            ["ptap", "xcp", "xtail", "xcn", "ptap", "xlinereplica", "xlineswitch", "xreplicaswitch", "xstepn",
             "xreplicareference", "ptap"],
            ["ntap", "xrc1p", "xrop", "xroshort", "ntap", "xron", "xrc1n", "xstepp", "xreplicadiode",
             "xreplicasource", "xlinesource", "xpark", "ntap"],
        ],
        # Capacitor blocks: columns of units, each column one top net ("dummy" on vss)
        "blocks": [
            [{"bottom": "vss", "rows": 4,
              "columns": ["dummy", "xc1p", "xc1n", "xc1n", "xc1p", "xc1p", "xc1n", "xc1n", "xc1p", "xc1p", "xc1n",
                          "dummy"]},
             {"bottom": "vss", "rows": 1, "columns": ["dummy", "xc2p", "xc2n", "dummy"]},
             {"bottom": "gate_n", "rows": 1, "columns": ["xneutralp"]},
             {"bottom": "gate_p", "rows": 1, "columns": ["xneutraln"]},
             {"bottom": "tail", "rows": 1, "columns": ["xboostp", "xboostn"]}],
            [{"bottom": "step", "rows": 4, "columns": ["xcb"] * 3},
             {"bottom": "cascode", "rows": 4, "columns": ["xcl"]},
             {"bottom": "vss", "rows": 4, "columns": ["xcf"]}],
        ],
    },
    "cm_detect": {
        # The sense node's stages, the set switch and the far-plate switches sit next to their
        # capacitors, so the sense node, the first stage and the kicked lines carry little wiring
        "rows": [
            ["ptap", "xfirstn", "xfirstfoot", "xfirsthold", "xset1", "xset2", "xsetkick.xreleasecascode",
             "xsetkick.xrelease", "xsecondn", "xsecondfoot", "ptap", "xpassnp", "xpassnn",
             "xfarkick.xreleasecascode", "xfarkick.xrelease", "ptap"],
            ["ntap", "xfirstload", "xsetmid", "xsetkick.xcharge", "xsecondload", "xsecondhold", "ntap", "xpasspp",
             "xpasspn", "xparkp", "xparkn", "xfarkick.xcharge", "ntap"],
        ],
        # Sense node's coupling and step capacitors as one matched group, common centroid in one row,
        # beside the kick plates of the set and far-plate lines
        "blocks": [
            [{"bottom": ["vss", "farp", "farn", "arm", "farn", "farp", "vss"], "rows": 1,
              "columns": ["dummy", "xcouplep", "xcouplen", "xstep", "xcouplen", "xcouplep", "dummy"]},
             {"bottom": "set_kick", "rows": 1, "columns": ["xsetkick.xkick"]},
             {"bottom": "far_kick", "rows": 1, "columns": ["xfarkick.xkick"]}],
        ],
        # Pack the rest in rows of about this width, um
        "auto_width": 60.0,
        # A tighter track pitch than the integrator's: the detect's logic nets are many, and at
        # 1.2 um their channels made the cell 430 um tall and each net 40 to 80 fF long.
        # The held outputs cross the detect on two tracks only, so they go without shields here.
        "pitch": 0.6,
        "order": ["row 0", "blocks 0", "row 1", "auto caps", "auto rows"],
    },
}


class LayoutError(Exception):
    pass


# Schematic reader

def parse_value(text):
    # Sizes in um; a count such as ng has no suffix
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1.0}
    match = re.fullmatch(r"([-+0-9.eE]+)([unp]?)", text)
    if not match:
        raise LayoutError(f"unreadable size {text}")
    return float(match.group(1)) * scale[match.group(2)]


def read_definitions(cell):
    """Every subcircuit of the cell's file: ports, default parameters and device lines."""
    lines = (SPICE / f"{cell}.sp").read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    definitions, current = {}, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            defaults = dict(word.split("=") for word in words[2:] if "=" in word)
            current = definitions[words[1]] = {"ports": ports, "defaults": defaults, "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return definitions


def expand(definitions, name, connections, params, prefix, devices):
    """Flatten one subcircuit into kit devices named by their instance path (xgate.xp)."""
    definition = definitions[name]
    nets = dict(zip(definition["ports"], connections))
    values = {**definition["defaults"], **params}
    for words in definition["lines"]:
        terminals = [word for word in words[1:] if "=" not in word]
        settings = dict(word.split("=") for word in words[1:] if "=" in word)
        # Substitute a parameter given as {name}
        settings = {key: values.get(value.strip("{}"), value) if value.startswith("{") else value
                    for key, value in settings.items()}
        model, pins = terminals[-1], terminals[:-1]
        local = [nets.get(pin, pin if prefix == "" else f"{prefix}{pin}") for pin in pins]
        instance = f"{prefix}{words[0]}"
        if model in definitions:
            expand(definitions, model, local, settings, f"{instance}.", devices)
        else:
            devices[instance] = {"model": model, "nets": local,
                                 **{key: parse_value(value) for key, value in settings.items()}}


def read_subckt(cell):
    definitions = read_definitions(cell)
    if cell not in definitions:
        raise LayoutError(f"no subcircuit {cell} in spice/{cell}.sp")
    ports = definitions[cell]["ports"]
    devices = {}
    expand(definitions, cell, ports, {}, "", devices)
    return ports, devices


# Kit devices, drawn by the kit's PCells in KLayout

def kit_library():
    import klayout.db as db
    sys.modules["pya"] = db
    python = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path += [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401
    return db


def draw_kit_cells(requests, path):
    db = kit_library()
    layout = db.Layout()
    # Place every variant in one holder cell, because KLayout writes unplaced variants only in part
    holder = layout.create_cell("kit_devices")
    names = {}
    for index, key in enumerate(sorted(requests)):
        kind, params = requests[key]
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None or cell.bbox().empty():
            raise LayoutError(f"the kit drew nothing for {kind} {params}")
        names[key] = cell.name
        holder.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(index * 100000, 0))))
    layout.write(str(path))
    return names


def mos_key(model, width, length, fingers):
    return ("nmos" if "nmos" in model else "pmos", round(width, 3), round(length, 3), fingers)


def cap_key(size):
    return ("cmim", round(size, 3))


# Geometry helpers

def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def shapes(library_cell, layer):
    number, kind = LAYERS[layer]
    return sorted(([tuple(point) for point in polygon.bounding_box()]
                   for polygon in library_cell.get_polygons(layer=number, datatype=kind)),
                  key=lambda box: (box[0][0], box[0][1]))


# Items of a row

class Mos:
    """A kit transistor with its gates joined by a poly bar below the fingers."""

    def __init__(self, kit, nets, polarity):
        self.kit, self.polarity = kit, polarity
        drain, gate, source = nets
        # The PCell draws some strips twice: keep one a position
        strips = {round((a[0] + b[0]) / 2, 3): (a[1], b[1]) for a, b in shapes(kit, "m1") if b[1] - a[1] > 0.2}
        self.strips = [(center, bottom, top) for center, (bottom, top) in sorted(strips.items())]
        self.polys = sorted({(round(a[0], 3), round(b[0], 3)) for a, b in shapes(kit, "poly")})
        (x0, y0), (x1, y1) = kit.bounding_box()
        self.left, self.right = min(x0, self.polys[0][0] - 0.1), max(x1, self.polys[-1][1] + 0.1)
        self.height = max(strip[2] for strip in self.strips)
        self.width = self.right - self.left
        # Alternate source and drain along the strips
        self.strip_nets = [source if k % 2 == 0 else drain for k in range(len(self.strips))]
        self.gate = gate

    def up_nets(self):
        return self.strip_nets[:2]

    def down_nets(self):
        return [self.gate]

    def draw(self, cell, x, y):
        dx = x - self.left
        cell.add(gdstk.Reference(self.kit, (dx, y)))
        # Join the drain strips on a Metal2 bar above the fingers and the source strips on a Metal3
        # bar across their tops, so that each net leaves the device on one wire
        top = y + self.height
        drains = [center + dx for k, (center, _, _) in enumerate(self.strips) if k % 2]
        sources = [center + dx for k, (center, _, _) in enumerate(self.strips) if not k % 2]
        cy = top - VIA_PAD / 2
        for x in drains + sources:
            rect(cell, "m1", x - VIA_PAD / 2, top - 0.36, x + VIA_PAD / 2, top)
            square(cell, "via1", x, cy, VIA)
        bar = top + 0.6
        for x in drains:
            rect(cell, "m2", x - 0.1, cy - 0.15, x + 0.1, bar + 0.15)
        rect(cell, "m2", min(drains) - 0.1, bar - 0.15, max(drains) + 0.1, bar + 0.15)
        for x in sources:
            rect(cell, "m2", x - VIA_PAD / 2, cy - 0.15, x + VIA_PAD / 2, cy + 0.35)
            square(cell, "via2", x, cy, VIA)
        rect(cell, "m3", min(sources) - 0.15, cy - 0.15, max(max(sources) + 0.15, min(sources) + 0.45), cy + 0.15)
        square(cell, "via3", sources[0], cy, VIA)
        ups = [(drains[0], bar, self.strip_nets[1], "m2"), (sources[0], cy, self.strip_nets[0], "m4")]
        # Join the gates below the active and contact them under each finger
        left = min((a + b) / 2 for a, b in self.polys) + dx
        right = max((a + b) / 2 for a, b in self.polys) + dx
        middle = (left + right) / 2
        # Enclose each contact by 0.07 of poly, and give the Metal1 bar its minimum area
        first, last = min(self.polys[0][0] + dx, left - 0.15), max(self.polys[-1][1] + dx, right + 0.15)
        rect(cell, "poly", first, y - 0.68, last, y - 0.1)
        for a, b in self.polys:
            square(cell, "cont", (a + b) / 2 + dx, y - 0.43, 0.16)
        rect(cell, "m1", min(left - 0.13, middle - 0.2), y - 0.56, max(right + 0.13, middle + 0.2), y - 0.30)
        square(cell, "via1", middle, y - 0.43, VIA)
        if self.polarity == "p":
            rect(cell, "psd", first - 0.2, y - 0.8, last + 0.2, y)
        return ups, [(middle, y - 0.43, self.gate, "m2")]


class Tap:
    """A substrate or well tie."""

    def __init__(self, kit, net):
        self.kit, self.net = kit, net
        (x0, y0), (x1, y1) = kit.bounding_box()
        self.left, self.width, self.height = x0, x1 - x0, y1

    def up_nets(self):
        return [self.net]

    def down_nets(self):
        return []

    def draw(self, cell, x, y):
        dx = x - self.left
        cell.add(gdstk.Reference(self.kit, (dx, y)))
        (x0, y0), (x1, y1) = self.kit.bounding_box()
        center, cy = dx + (x0 + x1) / 2, y + (y0 + y1) / 2
        square(cell, "via1", center, cy, VIA)
        return [(center, cy, self.net, "m2")], []


class CapBlock:
    """Unit MIM capacitors in columns; each column's top plates share a TopMetal1 strap.

    bottom is one net for the whole block, or a list with one bottom net a column, for a matched
    group whose columns share their top net and differ in their bottom plates."""

    def __init__(self, kit, size, columns, rows, bottom):
        self.kit, self.size, self.columns, self.rows = kit, size, columns, rows
        self.split = isinstance(bottom, list)
        self.bottoms = bottom if self.split else [bottom] * len(columns)
        # Abut the units' Metal5 plates, which the PCell draws 0.6 um beyond the MIM; split
        # bottoms keep Metal5's spacing between columns
        self.pitch = size + 1.2 + (BOTTOM_GAP if self.split else 0.0)
        self.left = -0.6
        self.width = self.pitch * (len(columns) - 1) + size + 1.2
        self.height = self.pitch * (rows - 1) + size + 1.2

    def up_nets(self):
        return self.columns

    def down_nets(self):
        return ordered(self.bottoms)

    def draw(self, cell, x, y):
        dx = x - self.left
        top_plate = shapes(self.kit, "tm1")[0]
        ups = []
        block_top = y + self.height
        for column, net in enumerate(self.columns):
            cx = dx + column * self.pitch
            for row in range(self.rows):
                cell.add(gdstk.Reference(self.kit, (cx, y + 0.6 + row * self.pitch)))
            # Fill the gaps between units of a column on Metal5, so its bottom plates are one piece
            rect(cell, "m5", cx - 0.6, y, cx + self.size + 0.6, block_top)
            # Take the column's strap above the block and down to Metal4
            center = cx + (top_plate[0][0] + top_plate[1][0]) / 2
            pad = block_top + 0.6 + 0.65
            # Widen the strap to TopMetal1's minimum width over a small unit's plate
            half = max(top_plate[1][0] - top_plate[0][0], 1.64) / 2
            rect(cell, "tm1", center - half, y + 0.6 + top_plate[0][1], center + half, pad + 0.7)
            square(cell, "m5", center, pad, 1.3)
            square(cell, "topvia1", center, pad, TOP_VIA)
            square(cell, "via4", center, pad, VIA)
            ups.append((center, pad, net, "m4"))
        # Take the bottom plates down to Metal4 through a tab, under the first column where they are
        # one piece and under every column where each column has its own
        tab = y - 0.8
        downs = []
        for column, net in enumerate(self.bottoms):
            if column and not self.split:
                break
            left = dx + column * self.pitch - 0.6
            rect(cell, "m5", left, tab - 0.5, left + 1.6, y)
            square(cell, "via4", left + 0.8, tab, VIA)
            downs.append((left + 0.8, tab, net, "m4"))
        return ups, downs


# Cell assembly

def dummy_size(name):
    """Finger width and length of a dummy named dummy:W or dummy:W:L, in um."""
    sizes = [float(value) for value in name.split(":")[1:]]
    return sizes[0], sizes[1] if len(sizes) > 1 else 0.13


def build_items(cell_name, devices, kit_cells):
    plan = FLOORPLANS[cell_name]
    used, rows = set(), []
    for names in plan["rows"]:
        items = []
        for name in names:
            if name in ("ptap", "ntap"):
                items.append(Tap(kit_cells[(name + "1",)], "vss" if name == "ptap" else "vdd"))
                continue
            if name.startswith("dummy:"):
                finger, length = dummy_size(name)
                items.append(Mos(kit_cells[mos_key("nmos", 2 * finger, length, 2)], ["vss"] * 3, "n"))
                continue
            base, _, parts = name.partition("/")
            device = devices[base]
            drain, gate, source, body = device["nets"]
            polarity = "n" if "nmos" in device["model"] else "p"
            if body != ("vss" if polarity == "n" else "vdd"):
                raise LayoutError(f"{cell_name} {base}: body on {body}, not on the row's tie")
            share = int(parts or 1)
            fingers = int(device.get("ng", 1)) // share
            kit = kit_cells[mos_key(device["model"], device["w"] / share, device["l"], fingers)]
            items.append(Mos(kit, [drain, gate, source], polarity))
            used.add(base)
        rows.append(items)
    block_rows = []
    for blocks in plan["blocks"]:
        items = []
        for block in blocks:
            columns, size = [], None
            split = isinstance(block["bottom"], list)
            for index, prefix in enumerate(block["columns"]):
                bottom = block["bottom"][index] if split else block["bottom"]
                if prefix == "dummy":
                    columns.append("vss")
                    if split and bottom != "vss":
                        raise LayoutError(f"{cell_name}: a dummy column's bottom plate must be on vss")
                    continue
                matches = sorted((name for name in devices if name.startswith(prefix) and name not in used
                                  and (name == prefix or re.fullmatch(re.escape(prefix) + r"\d+", name))),
                                 key=lambda name: int(re.sub(r"\D", "", name) or 0))
                taken = matches[:block["rows"]]
                if len(taken) != block["rows"]:
                    raise LayoutError(f"{cell_name}: {prefix} has {len(matches)} units left, not {block['rows']}")
                tops = {devices[name]["nets"][0] for name in taken}
                bottoms = {devices[name]["nets"][1] for name in taken}
                sizes = {devices[name]["w"] for name in taken}
                if len(tops) != 1 or bottoms != {bottom} or len(sizes) != 1:
                    raise LayoutError(f"{cell_name}: {prefix} units differ from the block's nets or size")
                used.update(taken)
                columns.append(tops.pop())
                size = sizes.pop()
            items.append(CapBlock(kit_cells[cap_key(size or 3.6)], size or 3.6, columns, block["rows"],
                                  block["bottom"]))
        block_rows.append(items)
    auto = {}
    if "auto_width" in plan:
        auto = auto_rows(plan["auto_width"], devices, used, kit_cells)
    missing = sorted(set(devices) - used)
    if missing:
        raise LayoutError(f"{cell_name}: not placed: {', '.join(missing)}")
    return rows, block_rows, auto


def pack(items, width, tie):
    """Split items into rows of at most width, each between two ties and with a tie at least
    every TIE_SPACING, for the latch-up rules."""
    rows, row, used, since_tie = [], [], 0.0, 0.0
    for item in items:
        if row and used + item.width > width:
            rows.append([tie(), *row, tie()])
            row, used, since_tie = [], 0.0, 0.0
        if row and since_tie + item.width > TIE_SPACING:
            row.append(tie())
            since_tie = 0.0
        row.append(item)
        used += item.width + DEVICE_GAP
        since_tie += item.width + DEVICE_GAP
    if row:
        rows.append([tie(), *row, tie()])
    return rows


def auto_rows(width, devices, used, kit_cells):
    """Rows for the devices that no row or block of the plan names, in netlist order."""
    groups = {"n": [], "p": [], "caps": []}
    for name, device in devices.items():
        if name in used:
            continue
        if device["model"] == "cap_cmim":
            top, bottom = device["nets"][:2]
            groups["caps"].append(CapBlock(kit_cells[cap_key(device["w"])], device["w"], [top], 1, bottom))
        else:
            drain, gate, source, body = device["nets"]
            polarity = "n" if "nmos" in device["model"] else "p"
            if body != ("vss" if polarity == "n" else "vdd"):
                raise LayoutError(f"{name}: body on {body}, not on the row's tie")
            kit = kit_cells[mos_key(device["model"], device["w"], device["l"], int(device.get("ng", 1)))]
            groups[polarity].append(Mos(kit, [drain, gate, source], polarity))
        used.add(name)
    # Pair each NMOS row with the PMOS row of the same gates, so that most nets stay in two rows
    pairs, start = [], {"n": 0, "p": 0}
    while start["n"] < len(groups["n"]) or start["p"] < len(groups["p"]):
        pair = {}
        for polarity in "np":
            used_width, end = 0.0, start[polarity]
            while end < len(groups[polarity]) and (end == start[polarity] or used_width + groups[polarity][end].width <= width):
                used_width += groups[polarity][end].width + DEVICE_GAP
                end += 1
            pair[polarity] = groups[polarity][start[polarity]:end]
            start[polarity] = end
        pairs.append(pair)
    rows = []
    for pair in pairs:
        if pair["n"]:
            rows += pack(pair["n"], 2 * width, lambda: Tap(kit_cells[("ptap1",)], "vss"))
        if pair["p"]:
            rows += pack(pair["p"], 2 * width, lambda: Tap(kit_cells[("ntap1",)], "vdd"))
    return {"rows": rows, "caps": [groups["caps"][k:k + 6] for k in range(0, len(groups["caps"]), 6)]}


def kit_requests(devices):
    requests = {("ptap1",): ("ptap1", {}), ("ntap1",): ("ntap1", {"w": "1u", "l": "1u"})}
    for cell_name, plan in FLOORPLANS.items():
        for names in plan["rows"]:
            for name in names:
                if name.startswith("dummy:"):
                    finger, length = dummy_size(name)
                    key = mos_key("nmos", 2 * finger, length, 2)
                    requests[key] = ("nmos", {"w": f"{key[1]:g}u", "l": f"{key[2]:g}u", "ng": "2"})
                base, _, parts = name.partition("/")
                if base not in devices[cell_name]:
                    continue
                device = devices[cell_name][base]
                share = int(parts or 1)
                fingers = int(device.get("ng", 1)) // share
                key = mos_key(device["model"], device["w"] / share, device["l"], fingers)
                requests[key] = (key[0], {"w": f"{key[1]:g}u", "l": f"{key[2]:g}u", "ng": str(fingers)})
        for name, device in devices[cell_name].items():
            if "mos" in device["model"]:
                fingers = int(device.get("ng", 1))
                key = mos_key(device["model"], device["w"], device["l"], fingers)
                requests[key] = (key[0], {"w": f"{key[1]:g}u", "l": f"{key[2]:g}u", "ng": str(fingers)})
            if device["model"] == "cap_cmim":
                key = cap_key(device["w"])
                requests[key] = ("cmim", {"w": f"{key[1]:g}u", "l": f"{key[1]:g}u"})
    return requests


def ordered(nets):
    return list(dict.fromkeys(nets))


def build_cell(cell_name, library, kit_cells, devices):
    """Place the rows from the bottom, each between a lower channel for gates and bottom plates
    and an upper channel for drains, sources, ties and top plates."""
    cell = library.new_cell(cell_name)
    pitch = FLOORPLANS[cell_name].get("pitch", TRACK_PITCH)
    rows, block_rows, auto = build_items(cell_name, devices, kit_cells)
    order = FLOORPLANS[cell_name].get("order")
    if order is None:
        sequence = rows + block_rows + auto.get("caps", []) + auto.get("rows", [])
    else:
        sequence = []
        for step in order:
            kind, index = step.split()
            if kind == "auto":
                sequence += auto[index]
            else:
                sequence.append((rows if kind == "row" else block_rows)[int(index)])
    channels, y = [], 0.0
    for items in sequence:
        down_nets = ordered(net for item in items for net in item.down_nets())
        up_nets = ordered(net for item in items for net in item.up_nets())
        lower = y + CHANNEL_MARGIN
        bottom = lower + len(down_nets) * pitch + CHANNEL_MARGIN
        height = max(item.height for item in items)
        x, ups, downs = 0.0, [], []
        for item in items:
            up, down = item.draw(cell, x, bottom)
            ups += up
            downs += down
            x += item.width + (BLOCK_GAP if isinstance(item, CapBlock) else DEVICE_GAP)
        row = {"bottom": bottom, "top": bottom + height, "right": x, "items": items}
        upper = row["top"] + CHANNEL_MARGIN + 0.7
        channels.append({"base": lower, "nets": down_nets, "terminals": downs, "row": row})
        channels.append({"base": upper, "nets": up_nets, "terminals": ups, "row": row})
        y = upper + len(up_nets) * pitch
    return cell, channels, y


def draw_well(cell, channel):
    row = channel["row"]
    if any(isinstance(item, Mos) and item.polarity == "p" for item in row["items"]):
        rect(cell, "nwell", -0.6, row["bottom"] - 1.0, row["right"] - DEVICE_GAP + 0.6, row["top"] + 0.5)


def local_spine(start, low, high, net, obstacles, left, right):
    """A column near start whose Metal4 keeps its spacing from every other net's wire between low and high."""
    clearance = TRACK + 0.3
    for step in range(int((right - left) / SPINE_STEP) + 1):
        for x in (start + step * SPINE_STEP, start - step * SPINE_STEP):
            if not left <= x <= right:
                continue
            # A wire of the same net may share the column exactly, never sit beside it
            if all(abs(x - other) >= clearance or bottom > high or top < low
                   or (owner == net and abs(x - other) < 0.001)
                   for other, bottom, top, owner in obstacles):
                return x
    return None


def route(cell, channels, ports, pitch=TRACK_PITCH):
    spans = {}
    track_y = {}
    for index, channel in enumerate(channels):
        for k, net in enumerate(channel["nets"]):
            track_y[index, net] = channel["base"] + (k + 0.5) * pitch
            spans.setdefault(net, []).append(index)
    # Run each net that spans channels on a Metal4 spine among its terminals, in the first column
    # clear of every other Metal4 wire over its height; vss, and a net with no clear column, take
    # the side nearer its terminals
    right = max(channel["row"]["right"] for channel in channels) + 1.0
    middle = right / 2
    obstacles = []
    for index, channel in enumerate(channels):
        for x, y, net, layer in channel["terminals"]:
            if layer == "m4":
                ty = track_y[index, net]
                obstacles.append((x, min(y, ty) - 0.3, max(y, ty) + 0.3, net))
    spine_x, sides = {}, {"left": 0, "right": 0}
    for net, indexes in sorted(spans.items(), key=lambda item: -len(item[1])):
        if len(indexes) < 2:
            continue
        xs = sorted(x for index in indexes for x, _, n, _ in channels[index]["terminals"] if n == net)
        low = min(track_y[index, net] for index in indexes) - 0.3
        high = max(track_y[index, net] for index in indexes) + 0.3
        if net != "vss":
            found = local_spine(xs[len(xs) // 2], low, high, net, obstacles, 0.0, right - 1.0)
            if found is not None:
                spine_x[net] = found
                obstacles.append((found, low, high, net))
                continue
        if net != "vss" and sum(xs) / len(xs) < middle:
            spine_x[net] = -1.2 - sides["left"] * pitch
            sides["left"] += 1
        else:
            spine_x[net] = right + sides["right"] * pitch
            sides["right"] += 1
    for index, channel in enumerate(channels):
        for net in channel["nets"]:
            ty = track_y[index, net]
            xs = [x for x, _, n, _ in channel["terminals"] if n == net]
            if net in spine_x:
                xs.append(spine_x[net])
                square(cell, "via3", spine_x[net], ty, VIA)
            # Give a one-terminal track Metal3's minimum area
            left, right = min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.6)
            rect(cell, "m3", left, ty - TRACK / 2, right, ty + TRACK / 2)
        for x, y, net, layer in channel["terminals"]:
            ty = track_y[index, net]
            rect(cell, layer, x - TRACK / 2 + (0.05 if layer == "m2" else 0), min(y, ty) - 0.15,
                 x + TRACK / 2 - (0.05 if layer == "m2" else 0), max(y, ty) + 0.15)
            square(cell, "via2" if layer == "m2" else "via3", x, ty, VIA)
    # Shield the output tracks from their neighbours with vss tracks, so the held outputs couple to
    # the rail and not to the C1 nodes, the source or the line as these reset. Other tracks stay
    # unshielded, because a shield's capacitance on the line lowers beta3.
    if "vss" not in spine_x:
        raise LayoutError("vss has no spine for the shields")
    shields = []
    for index, channel in enumerate(channels if pitch >= 2 * TRACK + 0.42 else []):
        for k in range(len(channel["nets"]) - 1):
            if not {"outp", "outn"} & set(channel["nets"][k:k + 2]):
                continue
            ty = channel["base"] + (k + 1) * pitch
            rect(cell, "m3", -0.6, ty - TRACK / 2, spine_x["vss"] + 0.2, ty + TRACK / 2)
            square(cell, "via3", spine_x["vss"], ty, VIA)
            shields.append(ty)
    for net, x in spine_x.items():
        ys = [track_y[index, net] for index in spans[net]] + (shields if net == "vss" else [])
        rect(cell, "m4", x - TRACK / 2, min(ys) - 0.15, x + TRACK / 2, max(ys) + 0.15)
    # Label each port on its first track
    for port in ports:
        if port not in spans:
            raise LayoutError(f"port {port} has no wire")
        index = spans[port][0]
        ty = track_y[index, port]
        xs = [x for x, _, n, _ in channels[index]["terminals"] if n == port]
        x = min(xs)
        rect(cell, "m3pin", x - 0.2, ty - TRACK / 2, x + 0.2, ty + TRACK / 2)
        cell.add(gdstk.Label(port, (x + 0.2, ty), layer=LAYERS["m3text"][0], texttype=LAYERS["m3text"][1]))


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    schematics = {name: read_subckt(name) for name in FLOORPLANS}
    devices = {name: schematic[1] for name, schematic in schematics.items()}
    print("drawing the kit's devices", flush=True)
    requests = kit_requests(devices)
    names = draw_kit_cells(requests, OUT / "devices.gds")
    kit_library_gds = gdstk.read_gds(str(OUT / "devices.gds"))
    by_name = {cell.name: cell for cell in kit_library_gds.cells}
    kit_cells = {key: by_name[name] for key, name in names.items()}
    for cell_name, (ports, cell_devices) in schematics.items():
        print(f"placing and wiring {cell_name}", flush=True)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell, channels, top = build_cell(cell_name, library, kit_cells, cell_devices)
        for channel in channels[::2]:
            draw_well(cell, channel)
        route(cell, channels, ports, FLOORPLANS[cell_name].get("pitch", TRACK_PITCH))
        for kit in cell.dependencies(True):
            if kit.name != "$$$CONTEXT_INFO$$$":
                library.add(kit)
        path = OUT / f"{cell_name}.gds"
        library.write_gds(str(path))
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"  wrote {path.relative_to(ROOT)}: {x1 - x0:.1f} um by {y1 - y0:.1f} um", flush=True)


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        sys.exit(f"layout: {error}")
