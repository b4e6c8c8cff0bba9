#!/usr/bin/env python3
"""Core layout: the capacitor array and the 20 final inverters, drawn from the sizes in spice/."""
import argparse
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, VIA4, M5, CAPM, NWELL = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44), (64, 20)

# cut size, cut space, lower and upper enclosure
CUTS = {
    MCON: (0.17, 0.19, 0.0, 0.06),
    VIA1: (0.15, 0.17, 0.085, 0.085),
    VIA2: (0.20, 0.20, 0.085, 0.085),
    VIA3: (0.20, 0.20, 0.09, 0.09),
    VIA4: (0.80, 0.80, 0.19, 0.31),
}
STACK = [(M1, VIA1, M2), (M2, VIA2, M3), (M3, VIA3, M4), (M4, VIA4, M5)]

FINGERS_PER_ROW = 24
LINE = 3.0          # bottom-plate line width in a channel
CHANNEL = 0.3 + 3 * (LINE + 0.3)
ROW_GAP = 1.2       # keeps separate bottom plates 1.2 um apart (capm.2b)
TRACK = 4.0
RISER = 2.5
SHEET = {(69, 20): 0.125, (70, 20): 0.047, (71, 20): 0.047, (72, 20): 0.0285}  # typical ohm a square
TRACK_SPACE = 1.0
STRAP = 2.0         # plate-to-plate bridges
JOG = 4.0           # U-turn step between lanes, wide like the tracks (met3.3c)
GRID = 0.005
# Magic extracts a res_high_po_0p35 snake of n segments 4.16 - 0.13 (n - 1) um short (fitted on n = 2
# to 7), so the segments are drawn that much longer in total.
SNAKE_SHORT, SNAKE_SHORT_PER_BEND = 4.16, 0.13


# netlists

def spice_cards(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(path):
    found, name, params = {}, None, {}
    for line in spice_cards(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".param":
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[key] = value
        elif keyword == ".subckt":
            name = words[1]
            found[name] = {"ports": words[2:], "devices": []}
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] == "x":
            values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
            plain = [word for word in words[1:] if "=" not in word]
            device = {"name": words[0].lower(), "nodes": plain[:-1], "model": plain[-1]}
            device.update({key: number(value, params) for key, value in values.items()})
            found[name]["devices"].append(device)
    return found


def number(text, params):
    text = text.strip("{}'\"")
    for key, value in params.items():
        text = re.sub(rf"\b{key}\b", f"({value.strip('{}')})", text)
    return float(eval(text, {"__builtins__": {}}))


# geometry helpers

def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1):
    """Fill a box (the cut layer's own extent) with cuts, centred."""
    size, space = CUTS[layer][:2]
    counts = [max(1, int((extent + space) // (size + space))) for extent in (x1 - x0, y1 - y0)]
    spans = [count * size + (count - 1) * space for count in counts]
    left, bottom = snap(x0 + (x1 - x0 - spans[0]) / 2), snap(y0 + (y1 - y0 - spans[1]) / 2)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = left + i * (size + space), bottom + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def via(cell, lower, upper, x0, y0, x1, y1):
    """Cuts between two metals over a box, with both metals drawn around them."""
    for low, cut, high in STACK:
        if low == lower:
            size, _, enclose_low, enclose_high = CUTS[cut]
            cuts(cell, cut, x0, y0, x1, y1)
            box(cell, low, x0 - enclose_low, y0 - enclose_low, x1 + enclose_low, y1 + enclose_low)
            box(cell, high, x0 - enclose_high, y0 - enclose_high, x1 + enclose_high, y1 + enclose_high)
            lower = high
        if lower == upper:
            return


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=5))
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=16))


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


# device generation

def generate(devices, folder):
    """Draw every device once with Magic's generators, which are DRC-clean in batch."""
    folder.mkdir(parents=True, exist_ok=True)
    script = ["proc make {name kind params} {", "  load $name -silent", "  set p [sky130::${kind}_defaults]",
              "  foreach {k v} $params { dict set p $k $v }", "  sky130::${kind}_draw $p", "  save $name",
              "  gds write $name.gds", "}"]
    script += [f"make {name} {kind} {{{' '.join(f'{k} {v}' for k, v in params.items())}}}" for name, (kind, params) in devices.items()]
    (folder / "gen.tcl").write_text("\n".join(script + ["quit -noprompt", ""]))
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "gen.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "gen.tcl"], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    cells = {}
    for name in devices:
        library = gdstk.read_gds(str(folder / f"{name}.gds"))
        cells[name] = next(cell for cell in library.top_level() if cell.name == name)
    return cells


def tag(value):
    return f"{value:g}".replace(".", "p")


# final inverters

class Device:
    """A generated multi-finger MOSFET placed in a driver, with its terminals found from its metal."""

    def __init__(self, cell, x, y):
        (left, bottom), (right, top) = cell.bounding_box()
        self.dx, self.dy = x - left, y - bottom
        self.width, self.height = right - left, top - bottom
        metal = sorted(boxes(cell, M1), key=lambda b: b[0][0])
        tall = max(b[1][1] - b[0][1] for b in metal)
        self.columns = [self.shift(b) for b in metal if b[1][1] - b[0][1] > 0.5 * tall]
        self.gates = [self.shift(b) for b in metal if b[1][1] - b[0][1] <= 0.5 * tall]
        rings = [self.shift(b) for b in boxes(cell, LI) if b[1][1] - b[0][1] > 1.0]
        self.ring = max(rings, key=lambda b: b[0][0])

    def shift(self, b):
        return ((b[0][0] + self.dx, b[0][1] + self.dy), (b[1][0] + self.dx, b[1][1] + self.dy))


def draw_row(top, cell, x, y, drain_to_out, riser_x):
    """Place one row of fingers and strap it: drain bar to the riser, source bar and guard ring to the rail stack."""
    device = Device(cell, x, y)
    top.add(gdstk.Reference(cell, (device.dx, device.dy)))
    (_, y0), (_, y1) = device.columns[0]
    finger = y1 - y0
    bar = (finger - 0.6) / 2 if drain_to_out else finger - 0.2
    source = (y0 + 0.1, y0 + 0.1 + bar) if drain_to_out else (y0 + 0.1, y1 - 0.1)
    drain = (y1 - 0.1 - bar, y1 - 0.1)
    left = device.columns[0][0][0]
    right = device.ring[1][0]

    for n, ((cx0, _), (cx1, _)) in enumerate(device.columns):
        centre = (cx0 + cx1) / 2
        to_drain = drain_to_out and n % 2 == 1
        low, high = drain if to_drain else source
        box(top, M1, centre - 0.145, low, centre + 0.145, high)
        cuts(top, VIA1, centre - 0.075, low + 0.085, centre + 0.075, high - 0.085)
    box(top, M2, left - 0.1, source[0], right + 0.2, source[1])
    if drain_to_out:
        box(top, M2, left - 0.1, drain[0], riser_x + RISER, drain[1])
        via(top, M2, M4, riser_x + 0.1, drain[0] + 0.1, riser_x + RISER - 0.1, drain[1] - 0.1)

    # guard ring to the source bar
    (gx0, gy0), (gx1, gy1) = device.ring
    cuts(top, MCON, gx0, gy0 + 0.2, gx1, gy1 - 0.2)
    box(top, M1, gx0 - 0.06, gy0 + 0.14, gx1 + 0.06, gy1 - 0.14)
    cuts(top, VIA1, (gx0 + gx1) / 2 - 0.075, source[0] + 0.085, (gx0 + gx1) / 2 + 0.075, source[1] - 0.085)

    # rail stack over the source bar, up to met5
    middle, reach = (source[0] + source[1]) / 2, max(0.8, (source[1] - source[0]) / 2)
    cuts(top, VIA2, left, source[0] + 0.085, right - 0.3, source[1] - 0.085)
    box(top, M3, left - 0.1, middle - reach, right - 0.2, middle + reach)
    cuts(top, VIA3, left, middle - reach + 0.1, right - 0.3, middle + reach - 0.1)
    box(top, M4, left - 0.1, middle - reach, right - 0.2, middle + reach)
    cuts(top, VIA4, left + 0.2, middle - 0.4, right - 0.5, middle + 0.4)

    # gate pads joined above and below the fingers, out to the gate line on the left
    for side in (1, -1):
        pads = [b for b in device.gates if (b[0][1] > y1) == (side > 0)]
        if pads:
            gy0, gy1 = min(b[0][1] for b in pads), max(b[1][1] for b in pads)
            box(top, M1, x - 1.3, gy0, max(b[1][0] for b in pads), gy1)
            mid = (gy0 + gy1) / 2
            box(top, M1, x - 1.3, mid - 0.2, x - 0.8, mid + 0.2)
            cuts(top, VIA1, x - 1.125, mid - 0.075, x - 0.975, mid + 0.075)
    return device


def draw_driver(library, devices, rows, regions, name):
    """One final as its own cell: PMOS rows from the bottom, NMOS rows from regions['nmos'], gate line on the left, riser on the right."""
    cell = gdstk.Cell(name)
    library.add(cell)
    width = max(devices[row[0]].bounding_box()[1][0] - devices[row[0]].bounding_box()[0][0] for row in rows)
    riser_x = width + 0.8
    wells, levels = [], {"pfet": 0.0, "nfet": regions["nmos"]}
    for row, drain_to_out in rows:
        polarity = "pfet" if "pfet" in row else "nfet"
        placed = draw_row(cell, devices[row], 0.0, levels[polarity], drain_to_out, riser_x)
        if polarity == "pfet":
            wells.append((levels[polarity], levels[polarity] + placed.height))
        levels[polarity] += placed.height + 0.6
    if wells:
        box(cell, NWELL, 0.0, wells[0][0], width, wells[-1][1])

    # gate line, output riser, met5 rails
    top_gate = levels["nfet"]
    box(cell, M2, -1.25, -4.0, -0.85, top_gate)
    box(cell, M4, riser_x, 0.2, riser_x + RISER, regions["riser_top"])
    box(cell, M5, -0.2, -0.5, riser_x - 0.3, regions["pmos_top"] + 0.2)
    box(cell, M5, -0.2, regions["nmos"] - 0.3, riser_x - 0.3, regions["nmos_top"] + 0.3)
    return cell, width + 3.5 + RISER


# capacitor array

def in_cross(b, half):
    (x0, y0), (x1, y1) = b
    inside = x0 > -half[0] and x1 < half[0] and y0 > -half[1] and y1 < half[1]
    return inside and (max(abs(y0), abs(y1)) < STRAP / 2 - 0.065 or max(abs(x0), abs(x1)) < STRAP / 2 - 0.065)


def mim_unit(library, generated, name, strip, cross=False):
    """A unit from Magic's MIM, centred on its capm. The plain unit loses the bottom-plate contact strip."""
    source = generated
    cell = gdstk.Cell(name)
    library.add(cell)
    (cx0, cy0), (cx1, cy1) = boxes(source, CAPM)[0]
    ox, oy = (cx0 + cx1) / 2, (cy0 + cy1) / 2
    for polygon in source.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        layer = (polygon.layer, polygon.datatype)
        if layer == (235, 4):
            continue
        if not strip and (x0 > cx1 or layer == M3):
            continue
        cell.add(gdstk.rectangle((x0 - ox, y0 - oy), (x1 - ox, y1 - oy), layer=layer[0], datatype=layer[1]))
    half = ((cx1 - cx0) / 2, (cy1 - cy0) / 2)
    if not strip:
        box(cell, M3, -half[0] - 0.2, -half[1] - 0.2, half[0] + 0.2, half[1] + 0.2)
    if cross:
        # Magic counts met4 over the capm as overlap with the bottom plate, about 6 fF a unit on top of the
        # model's capacitance, so the top plate is contacted by a cross of met4 rather than a full sheet.
        plate = max(boxes(cell, M4), key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
        kept = [polygon for polygon in cell.polygons if not (
            (polygon.layer, polygon.datatype) == M4 and polygon.bounding_box() == plate
            or (polygon.layer, polygon.datatype) == VIA3 and polygon.bounding_box()[1][0] < half[0]
            and not in_cross(polygon.bounding_box(), half))]
        cell.remove(*cell.polygons)
        cell.add(*kept)
        (px0, py0), (px1, py1) = plate
        box(cell, M4, px0, -STRAP / 2, px1, STRAP / 2)
        box(cell, M4, -STRAP / 2, py0, STRAP / 2, py1)
    top = boxes(cell, M4)
    return cell, half, max(top, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1])), [b for b in top if b[0][0] > half[0]]


def draw(args):
    drivers = subcircuits(ROOT / "spice/driver.spice")
    array = subcircuits(ROOT / "spice/array.spice")["array"]["devices"]
    core = subcircuits(ROOT / "spice/core.spice")["core"]["devices"]
    caps = {d["name"]: d for d in array if "cap_mim" in d["model"]}
    resistors = {d["name"]: d for d in array if "res_high_po" in d["model"]}
    finals = {d["nodes"][1]: d for d in core if d["model"] in drivers}  # bottom plate net: final

    unit = caps["xu0a"]
    for name, cap in caps.items():
        if name.startswith(("xu", "xb", "xterm", "xsn")) and (cap["w"], cap["l"]) != (unit["w"], unit["l"]):
            raise SystemExit(f"{name} is not a unit capacitor")
    trims = {name: caps[f"xtrim{n}"] for n, name in enumerate(["n0", "n1", "n2"]) if f"xtrim{n}" in caps}
    order = ["n0", "n1", "n2", "rf"]
    for n, (node, cap) in enumerate(trims.items()):
        if cap["nodes"] != [order[n], order[n + 1]]:
            raise SystemExit(f"xtrim{n} must have its top plate on {order[n]} and its bottom plate on {order[n + 1]}")

    # devices to generate
    wanted, rows = {}, {}
    for kind, sub in drivers.items():
        rows[kind] = []
        for mos in sorted(sub["devices"], key=lambda d: "nfet" in d["model"]):
            nf = int(mos.get("nf", 1))
            count = math.ceil(nf / FINGERS_PER_ROW)
            for part in range(count):
                fingers = nf // count + (part < nf % count)
                params = {"w": f"{mos['w'] / nf:.4g}", "l": f"{mos['l']:.4g}", "nf": fingers, "guard": 1}
                name = f"{'pfet' if 'pfet' in mos['model'] else 'nfet'}_w{tag(mos['w'] / nf)}_l{tag(mos['l'])}_nf{fingers}"
                wanted[name] = (mos["model"], params)
                d, g, s, b = mos["nodes"]
                if g != "g" or b != s or s not in ("vddpa", "vss"):
                    raise SystemExit(f"{kind} {mos['name']}: expected gate g and source on its body rail")
                rows[kind].append((name, d == "out"))
    sizes = {("unit", unit["w"], unit["l"])} | {("trim", cap["w"], cap["l"]) for cap in trims.values()}
    for _, w, l in sizes:
        wanted[f"mim_w{tag(w)}_l{tag(l)}"] = ("sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l})
    resistor_length = {name: r["l"] for name, r in resistors.items()}
    segments, widest = {}, 3 * (unit["w"] + 0.4 + CHANNEL) + 4
    for name, length in resistor_length.items():
        count = max(1, math.ceil(length / widest))
        short = SNAKE_SHORT - SNAKE_SHORT_PER_BEND * (count - 1) if count > 1 else 0.0
        each = round((length + short) / count / 0.01) * 0.01
        segments[name] = (count, each)
        wanted[f"res_l{tag(each)}_nx{count}"] = ("sky130_fd_pr__res_high_po_0p35", {"l": f"{each:.2f}", "nx": count, "snake": 1, "guard": 0})

    folder = Path(args.out).parent / "gen"
    generated = generate(wanted, folder)
    library = gdstk.Library("sarcap", unit=1e-6, precision=1e-9)
    for name, cell in generated.items():
        if not name.startswith("mim"):
            library.add(cell)
    top = gdstk.Cell("core")
    library.add(top)

    plate_unit, half, unit_top, _ = mim_unit(library, generated[f"mim_w{tag(unit['w'])}_l{tag(unit['l'])}"], "unit", False, cross=True)
    dummy, _, dummy_top, dummy_strip = mim_unit(library, generated[f"mim_w{tag(unit['w'])}_l{tag(unit['l'])}"], "unit_dummy", True, cross=True)
    box(dummy, M4, dummy_top[1][0] - 0.5, -STRAP / 2, dummy_strip[0][1][0], STRAP / 2)
    trim_cells = {node: mim_unit(library, generated[f"mim_w{tag(cap['w'])}_l{tag(cap['l'])}"], f"trim_{node}", True)
                  for node, cap in trims.items()}

    plate = 2 * half[0] + 0.4
    pitch_x = plate + CHANNEL
    band = 12.0
    pitch_y = 2 * half[1] + 0.4 + ROW_GAP
    columns = 15
    rows_y = {-1: pitch_y, 0: 0.0, 1: -(pitch_y + band), 2: -2 * (pitch_y + band), 3: -2 * (pitch_y + band) - pitch_y}

    def X(c):
        return c * pitch_x

    def channel(j):
        """Left edge of the channel right of column j."""
        return X(j) + plate / 2

    def slot(j, which):
        return channel(j) + 0.3 + "LMR".index(which) * (LINE + 0.3)

    # placement: A units on row 0, their point-symmetric B units on row 2, the ladder on row 1
    ladder = ["xterm", "xb0", "xsn0a", "xsn0b", "trim:n0", "xb1", "xsn1a", "xsn1b", "trim:n1", "xb2", "xsn2a", "xsn2b", "trim:n2", "xb3", "dummy"]
    place = {}
    for k in range(15):
        place[f"xu{k}a"] = (0, k)
        place[f"xu{k}b"] = (2, 14 - k)
    for c, name in enumerate(ladder):
        place[name] = (1, c)
    for name in caps:
        if name not in place and not name.startswith("xtrim"):
            raise SystemExit(f"{name} has no place in the floorplan")

    def put(cell, r, c):
        top.add(gdstk.Reference(cell, (X(c), rows_y[r])))

    for name, (r, c) in place.items():
        if name == "dummy":
            put(dummy, r, c)
        elif name.startswith("trim:"):
            node = name[5:]
            if node in trim_cells:
                put(trim_cells[node][0], r, c)
        else:
            put(plate_unit, r, c)
    ring = [(r, c) for r in (-1, 3) for c in range(-1, columns + 1)] + [(r, c) for r in (0, 1, 2) for c in (-1, columns)]
    for r, c in ring:
        put(dummy, r, c)

    # dummy ring joined on met3 and met4
    for r in (-1, 3):
        for c in range(-1, columns):
            box(top, M3, X(c) + half[0], rows_y[r] - STRAP / 2, X(c + 1) - half[0], rows_y[r] + STRAP / 2)
            box(top, M4, X(c) + half[0] - 0.5, rows_y[r] - STRAP / 2, X(c + 1) - half[0] + 0.5, rows_y[r] + STRAP / 2)
    for c in (-1, columns):
        for r in (-1, 0, 1, 2):
            box(top, M3, X(c) - STRAP / 2, rows_y[r + 1] + half[1], X(c) + STRAP / 2, rows_y[r] - half[1])
            box(top, M4, X(c) - STRAP / 2, rows_y[r + 1] + half[1] - 0.5, X(c) + STRAP / 2, rows_y[r] - half[1] + 0.5)
    box(top, M3, X(columns - 1) + half[0], rows_y[1] - STRAP / 2, X(columns) - half[0], rows_y[1] + STRAP / 2)
    box(top, M4, X(columns - 1) + half[0] - 0.5, rows_y[1] - STRAP / 2, X(columns) - half[0] + 0.5, rows_y[1] + STRAP / 2)

    # top plates
    inner = unit_top[1][0] - 0.3
    for r in (0, 2):
        for c in range(columns - 1):
            box(top, M4, X(c) + inner, rows_y[r] - STRAP / 2, X(c + 1) - inner, rows_y[r] + STRAP / 2)
    tops = {name: caps[name]["nodes"][0] for name in caps}
    tops.update({f"trim:{node}": node for node in trim_cells})
    row = [tops.get(name) for name in ladder]
    for c in range(columns - 1):
        if row[c] and row[c] == row[c + 1]:
            right_edge = trim_cells[row[c]][2][1][0] - 0.3 if ladder[c].startswith("trim") else inner
            left_edge = inner if not ladder[c + 1].startswith("trim") else -trim_cells[row[c + 1]][2][0][0] - 0.3
            box(top, M4, X(c) + right_edge, rows_y[1] - STRAP / 2, X(c + 1) - left_edge, rows_y[1] + STRAP / 2)
    xb3 = ladder.index("xb3")
    for r_from, r_to in ((0, 1), (1, 2)):
        box(top, M4, X(xb3) - STRAP / 2, rows_y[r_to] + half[1] - 0.3, X(xb3) + STRAP / 2, rows_y[r_from] - half[1] + 0.3)

    # series-node bottom plates: met3 between plates, then from the trim's contact strip to the next top plate
    bottoms = {name: caps[name]["nodes"][1] for name in caps}
    bottoms.update({f"trim:{node}": trims[node]["nodes"][1] for node in trim_cells})
    brow = [bottoms.get(name) for name in ladder]
    for c in range(columns - 1):
        if brow[c] and brow[c] == brow[c + 1] and brow[c] in order:
            left_edge = plate / 2 if not ladder[c].startswith("trim") else trim_cells[ladder[c][5:]][1][0] + 0.2
            right_edge = plate / 2 if not ladder[c + 1].startswith("trim") else trim_cells[ladder[c + 1][5:]][1][0] + 0.2
            box(top, M3, X(c) + left_edge - 0.1, rows_y[1] - 0.5, X(c + 1) - right_edge + 0.1, rows_y[1] + 0.5)
    for node, (cell, trim_half, trim_top, strip) in trim_cells.items():
        c = ladder.index(f"trim:{node}")
        s = strip[0]
        box(top, M4, X(c) + s[0][0], rows_y[1] - trim_half[1] + 0.1, X(c + 1) - inner, rows_y[1] + trim_half[1] - 0.1)

    # bottom-plate lines: A units from row 0 in slot L, B units from row 2 in slot R, ladder units from row 1 in slot M
    lines = {}
    for name, (r, c) in place.items():
        if name in caps and caps[name]["nodes"][1] in finals:
            net = caps[name]["nodes"][1]
            if r == 0:
                x, stub = slot(c, "L"), (X(c) + plate / 2 - 0.1, slot(c, "L") + LINE)
            else:
                which = "R" if r == 2 else "M"
                x, stub = slot(c - 1, which), (slot(c - 1, which), X(c) - plate / 2 + 0.1)
            box(top, M3, stub[0], rows_y[r] - 1.0, stub[1], rows_y[r] + 1.0)
            via(top, M2, M3, x + 0.1, rows_y[r] - 0.9, x + LINE - 0.1, rows_y[r] + 0.9)
            lines.setdefault(net, []).append((x, rows_y[r]))

    # series-node resistors in the band under the ladder, each under its own node's plates
    band_top = rows_y[1] - half[1] - 0.2 - ROW_GAP / 2
    res_y = band_top - 4.0
    vss_y = rows_y[2] + half[1] + 0.2 + ROW_GAP / 2 + 0.5
    box(top, M1, X(-1), vss_y - 0.25, X(columns), vss_y + 0.25)
    for c in (-1, columns):
        box(top, M3, X(c) - 1.0, rows_y[2], X(c) + 1.0, vss_y + 0.6)
        via(top, M1, M3, X(c) - 0.5, vss_y - 0.1, X(c) + 0.5, vss_y + 0.3)
    # Each snake runs left from under its node's last series unit, so the node end needs only a short riser.
    tabs = {"n0": ladder.index("xsn0b"), "n1": ladder.index("xsn1b"), "n2": ladder.index("xsn2b")}
    stack_y = band_top - 1.6
    for name, r in resistors.items():
        node = r["nodes"][0] if r["nodes"][0] in tabs else r["nodes"][1]
        count, length = segments[name]
        cell = generated[f"res_l{tag(length)}_nx{count}"]
        c = tabs[node]
        ref = gdstk.Reference(cell, (0, 0), rotation=math.pi / 2)
        (qx0, qy0), (qx1, qy1) = ref.bounding_box()
        terminals = []
        for (ax, ay), (bx, by) in boxes(cell, LI):
            turned = [(-ay, ax), (-by, bx)]
            terminals.append(((min(p[0] for p in turned), min(p[1] for p in turned)), (max(p[0] for p in turned), max(p[1] for p in turned))))
        terminals.sort(key=lambda t: (-round(t[1][0], 2), -t[1][1]))
        origin = (snap(X(c) - (terminals[0][0][0] + terminals[0][1][0]) / 2), snap(res_y - qy1))
        ref.origin = origin
        top.add(ref)
        for n, ((tx0, ty0), (tx1, ty1)) in enumerate(terminals[:2]):
            tx0, tx1, ty0, ty1 = tx0 + origin[0], tx1 + origin[0], ty0 + origin[1], ty1 + origin[1]
            cuts(top, MCON, tx0 + 0.2, ty0, tx1 - 0.2, ty1)
            box(top, M1, tx0 + 0.1, ty0 - 0.06, tx1 - 0.1, ty1 + 0.06)
            mid = (tx0 + tx1) / 2
            if n == 0:
                box(top, M1, mid - 0.3, ty0, mid + 0.3, stack_y + 0.3)
                via(top, M1, M4, X(c) - 0.3, stack_y - 0.3, X(c) + 0.3, stack_y + 0.3)
                box(top, M4, X(c) - 0.6, stack_y - 0.4, X(c) + 0.6, rows_y[1] - half[1] + 1.0)
            else:
                box(top, M1, mid - 0.3, vss_y, mid + 0.3, ty1)

    # finals in a row under the array
    final_rows = {kind: rows[kind] for kind in drivers}
    heights = {}
    for kind, kind_rows in final_rows.items():
        pmos = sum(generated[n].bounding_box()[1][1] - generated[n].bounding_box()[0][1] + 0.6 for n, _ in kind_rows if n.startswith("pfet"))
        nmos = sum(generated[n].bounding_box()[1][1] - generated[n].bounding_box()[0][1] + 0.6 for n, _ in kind_rows if n.startswith("nfet"))
        heights[kind] = (pmos, nmos)
    pmos_h = max(h[0] for h in heights.values())
    nmos_h = max(h[1] for h in heights.values())
    regions = {"nmos": pmos_h + 2.0, "pmos_top": pmos_h - 0.6, "nmos_top": pmos_h + 2.0 + nmos_h - 0.6}
    finals_top = regions["nmos_top"] + 0.5
    ring_bottom = rows_y[3] - half[1] - 0.2
    track_base = ring_bottom - 3.0
    regions["riser_top"] = 0.0
    widths = {kind: max(generated[n].bounding_box()[1][0] - generated[n].bounding_box()[0][0] for n, _ in final_rows[kind])
              for kind in final_rows}

    def risers(order, offset=0.0):
        """Left edge of each final and centre of its riser, for finals placed left to right in this order."""
        lefts, x = {}, 0.0
        for net in order:
            lefts[net] = x
            x += widths[finals[net]["model"]] + 3.5 + RISER + 1.0
        shift = X(columns - 1) / 2 - x / 2 + offset
        return ({net: left + shift for net, left in lefts.items()},
                {net: left + shift + widths[finals[net]["model"]] + 0.8 + RISER / 2 for net, left in lefts.items()}, x)

    # A unary cell's track joins its two lines in its own lane. The riser reaches it through a met5 bridge
    # at the tap, the point of the track where both lines are equally far from the final, counting the B
    # unit's shorter climb. The two central pairs have their lines too close for that, and their B path is
    # padded.
    unary = [net for net in finals if len(lines[net]) == 2]
    segment = [net for net in finals if len(lines[net]) == 1]
    taps = {}
    for net in unary:
        (ax, ay), (bx, by) = sorted(lines[net], key=lambda line: -line[1])
        a, b = ax + LINE / 2, bx + LINE / 2
        taps[net] = snap((a + b) / 2 + math.copysign((ay - by) / 2, a - b))
    for net in segment:
        taps[net] = lines[net][0][0] + LINE / 2

    def runs(order, offset=0.0):
        _, centre, _ = risers(order, offset)
        return {net: [ly + abs(centre[net] - taps[net]) + abs(taps[net] - lx - LINE / 2) for lx, ly in lines[net]] for net in order}

    # a riser, with its hairpin leg on the side of its tap, keeps clear of every tap's via stack
    def clashes(centre):
        count = 0
        for net, c in centre.items():
            low = c - RISER / 2 - (3.0 if taps[net] < c else 0.0)
            high = c + RISER / 2 + (3.0 if taps[net] >= c else 0.0)
            count += sum(1 for tap in {taps[other] for other in unary} if low < tap + 1.1 and high > tap - 1.1)
        return count

    def cost(order, offset):
        lengths = runs(order, offset)
        _, centre, _ = risers(order, offset)
        return (1e6 * clashes(centre) + 2 * len(unary) * max(max(lengths[net]) for net in unary)
                + len(segment) * max(max(lengths[net]) for net in segment))

    # Every path is padded to the longest of its group (unary or segment), so the finals are assigned to
    # minimise that: the outer pairs start on the central finals, then pairs are swapped while it helps.
    spread = {net: abs(lines[net][0][0] - lines[net][-1][0]) for net in unary}
    by_spread = sorted(unary, key=lambda net: (-spread[net], int(net[1:])))
    slots = sorted(range(len(finals)), key=lambda n: (abs(n - (len(finals) - 1) / 2), n))
    start = [None] * len(finals)
    for net, n in zip(by_spread, slots):
        start[n] = net
    free = [n for n in range(len(finals)) if start[n] is None]
    for net, n in zip(sorted(segment, key=lambda net: sum(x for x, _ in lines[net])), free):
        start[n] = net
    found = []
    for offset in (0.0, 2.0, -2.0, 4.0, -4.0, 6.0, -6.0, 8.0, -8.0):
        order, best = list(start), cost(start, offset)
        for _ in range(100):
            improved = False
            for i in range(len(order)):
                for j in range(i + 1, len(order)):
                    trial = list(order)
                    trial[i], trial[j] = trial[j], trial[i]
                    value = cost(trial, offset)
                    if value < best - 1e-6:
                        order, best, improved = trial, value, True
            if not improved:
                break
        found.append((best, offset, order))
    best, offset, order = min(found, key=lambda item: item[:2])
    if best >= 1e6:
        raise SystemExit("a riser runs into a tap in every arrangement tried")
    lefts, centre, row_width = risers(order, offset)
    lengths = runs(order, offset)
    target = {net: max(max(lengths[other]) for other in (unary if net in unary else segment)) for net in order}

    # Padding: what both paths of a cell lack goes into a hairpin of the riser (up past its lane, across
    # towards the tap and back down, 2 h), which needs no lane. What one path lacks beyond that goes into
    # a U-turn of its track: the track runs on past the line by e, steps up into the lane above and comes
    # back, adding 2 e. The line then starts in the lane above, clear of the track.
    def lane_y(n):
        return track_base - n * (TRACK + TRACK_SPACE)

    deficit = {net: [target[net] - length for length in lengths[net]] for net in order}
    common = {net: min(deficit[net]) if min(deficit[net]) >= 1.0 else 0.0 for net in order}
    toward = {net: 1.0 if taps[net] >= centre[net] else -1.0 for net in order}

    def foot(net):
        """Where the riser meets its lane, under the hairpin's second leg if it has one."""
        return centre[net] + (3.0 * toward[net] if common[net] else 0.0)

    branches = {}
    for net in order:
        branches[net] = []
        for (lx, ly), short in zip(lines[net], deficit[net]):
            reach = snap((short - common[net]) / 2)
            middle = lx + LINE / 2
            side = 1.0 if middle >= taps[net] else -1.0
            branches[net].append((lx, ly, reach, snap(middle + side * reach)))

    def extent(net):
        ends = [taps[net] - 1.0, taps[net] + 1.0]
        if net in segment:
            ends += [foot(net) - RISER / 2, foot(net) + RISER / 2]
        for lx, _, reach, far in branches[net]:
            ends += [lx, lx + LINE] if reach == 0 else [far - JOG / 2, far + JOG / 2]
        return (min(ends) - 0.5, max(ends) + 0.5)

    def turns(net):
        return [(min(lx, far - JOG / 2) - 0.5, max(lx + LINE, far + JOG / 2) + 0.5) for lx, _, reach, far in branches[net] if reach > 0]

    def fits(taken, span):
        return all(span[0] > end + 1.0 or span[1] < start - 1.0 for start, end in taken)

    # A hairpin of height h needs h above its track, up to 1.5 um short of the dummy ring, so the
    # longer hairpins go to the deeper lanes.
    def room(n):
        return 2 * (track_base + 1.5 - RISER / 2 - lane_y(n))

    # long and short unary tracks alternate in the stack
    by_width = sorted(unary, key=lambda net: (extent(net)[1] - extent(net)[0], int(net[1:])))
    stacking = [by_width[n // 2] if n % 2 else by_width[-1 - n // 2] for n in range(len(by_width))]
    lanes, lane_of = [], {}
    for net in stacking + sorted(segment, key=lambda net: (common[net], int(net[1:]))):
        n = 0
        while True:
            while len(lanes) <= n:
                lanes.append([])
            if (room(n) >= common[net] and fits(lanes[n], extent(net))
                    and (not turns(net) or n > 0 and all(fits(lanes[n - 1], span) for span in turns(net)))):
                break
            n += 1
        lanes[n].append(extent(net))
        if turns(net):
            lanes[n - 1].extend(turns(net))
        lane_of[net] = n

    finals_y = lane_y(len(lanes) - 1) - TRACK - 3.0 - finals_top
    straps = {}
    for net in order:
        n = lane_of[net]
        y_track = lane_y(n)
        lo, hi = extent(net)
        box(top, M3, lo + 0.5, y_track - TRACK, hi - 0.5, y_track)
        riser = centre[net] - RISER / 2
        rise = y_track - finals_y - regions["nmos"]
        if common[net]:
            bend = y_track + snap(common[net] / 2)
            regions["riser_top"] = bend + RISER / 2 - finals_y
            box(top, M4, min(riser, riser + 3.0 * toward[net]), bend - RISER / 2, max(riser, riser + 3.0 * toward[net]) + RISER, bend + RISER / 2)
            riser += 3.0 * toward[net]
            box(top, M4, riser, y_track - TRACK, riser + RISER, bend + RISER / 2)
            rise += 2 * snap(common[net] / 2) + 3.0
        else:
            regions["riser_top"] = y_track - finals_y
        kind = finals[net]["model"]
        k = int(finals[net]["nodes"][0][1:])
        cell, _ = draw_driver(library, generated, final_rows[kind], regions, f"final{k}")
        top.add(gdstk.Reference(cell, (lefts[net], finals_y)))
        middle = y_track - TRACK / 2
        bridge = 0.0
        if net in unary:
            # met5 bridge from the riser to the tap, with no via onto the track under the riser
            bridge = abs(riser + RISER / 2 - taps[net])
            box(top, M5, min(riser + RISER / 2, taps[net]) - 1.0, middle - 1.0, max(riser + RISER / 2, taps[net]) + 1.0, middle + 1.0)
            via(top, M4, M5, riser + RISER / 2 - 0.6, middle - 0.6, riser + RISER / 2 + 0.6, middle + 0.6)
            via(top, M3, M5, taps[net] - 0.6, middle - 0.6, taps[net] + 0.6, middle + 0.6)
        else:
            via(top, M3, M4, riser + 0.1, y_track - TRACK + 0.1, riser + RISER - 0.1, y_track - 0.1)
        straps[net] = []
        for lx, ly, reach, far in branches[net]:
            start = y_track if reach == 0 else lane_y(n - 1)
            if reach > 0:
                box(top, M3, far - JOG / 2, y_track - TRACK, far + JOG / 2, start)
                box(top, M3, min(lx, far - JOG / 2), start - TRACK, max(lx + LINE, far + JOG / 2), start)
            box(top, M2, lx, start - TRACK, lx + LINE, ly + 0.9)
            via(top, M2, M3, lx + 0.1, start - TRACK + 0.1, lx + LINE - 0.1, start - 0.1)
            run = abs(taps[net] - lx - LINE / 2) + (0.0 if net in unary else abs(riser + RISER / 2 - taps[net]))
            straps[net].append((rise + bridge + run + 2 * reach + ly - y_track,
                                SHEET[M4] * rise / RISER + SHEET[M5] * bridge / 2.0 + SHEET[M3] * (run + 2 * reach) / TRACK
                                + (SHEET[M3] * (TRACK + TRACK_SPACE) / 2.0 if reach > 0 else 0.0)
                                + SHEET[M2] * (ly - start) / LINE))
        label(top, M2, finals[net]["nodes"][0], lefts[net] - 1.05, finals_y - 3.8)

    # supply straps across the row of finals, vss up both ends of the row and over the lanes to the dummy ring
    left = min(lefts.values()) - 2.0
    right = left + 2.0 + row_width
    box(top, M5, left, finals_y - 0.5, right, finals_y + regions["pmos_top"] + 0.2)
    box(top, M5, left, finals_y + regions["nmos"] - 0.3, right, finals_y + regions["nmos_top"] + 0.3)
    over_lanes = track_base + 0.7
    for edge, c in ((left, -1), (right - 2.0, columns - 1)):
        xm = (X(c) + X(c + 1)) / 2
        box(top, M5, edge, finals_y + regions["nmos"], edge + 2.0, over_lanes + 1.6)
        box(top, M5, min(edge, xm - 1.0), over_lanes, max(edge + 2.0, xm + 1.0), over_lanes + 1.6)
        box(top, M5, xm - 1.0, over_lanes, xm + 1.0, rows_y[3] + 1.0)
        cuts(top, VIA4, xm - 0.6, rows_y[3] - 0.6, xm + 0.6, rows_y[3] + 0.6)
    label(top, M5, "vddpa", left + 2.0, finals_y + regions["pmos_top"] / 2)
    label(top, M5, "vss", left + 2.0, finals_y + (regions["nmos"] + regions["nmos_top"]) / 2)
    label(top, M4, "rf", X(0), rows_y[0])

    library.write_gds(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"wrote {args.out}: {len(order)} finals, {len(place) + len(ring)} capacitors, {x1 - x0:.1f} by {y1 - y0:.1f} um")
    print("strap from final to each plate (um, ohm): " + ", ".join(
        f"{net} " + " ".join(f"{length:.1f}" for length, _ in straps[net]) + " " + "/".join(f"{ohms:.1f}" for _, ohms in straps[net])
        for net in sorted(straps, key=lambda net: int(net[1:]))))
    for name, group in (("unary", unary), ("segment", segment)):
        lengths = [length for net in group for length, _ in straps[net]]
        print(f"{name} straps {min(lengths):.1f} to {max(lengths):.1f} um, {len(lanes)} lanes")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/layout/core.gds"))
    args = parser.parse_args()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    draw(args)
