"""C-2C segment weights and INL with series-node parasitics.

After Azam, CMOS Digital Transmitters for Emerging Applications, section 2.4.2.4
(equations 2.12 to 2.16), written with admittances so that the series-node
resistors fit in.
"""

from dataclasses import dataclass, replace
import math
import re

import numpy as np

UNARY_CELLS = 15
SEGMENT_BITS = 4
CODES = 256

# cap_mim_m3_1 at the kit's capacitor corners: capacitance a um2 and the edge term added to w and l
MIM_CORNERS = {"nominal": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}
UNIT_SIDE = 7.75
# smallest w and l that the kit's MIM device generator draws
MIM_MIN_SIDE = 2.0
MIM_GRID = 0.01

# res_high_po_0p35 from each series node to vss: the model's effective width at tt, sheet
# and head resistance, and poly-to-substrate capacitance a um2 (half of it on each end)
RESISTOR_LENGTH = 100.0
RESISTOR_WIDTH = 0.3262
RESISTOR_SHEET = 325.0
RESISTOR_HEAD = 345.83 / (0.3262 + 0.1558)
RESISTOR_AREA_F = 0.106e-15
FIELD_POLY_CORNERS = {"nominal": 1.0, "high": 1.19, "low": 0.81}

# estimated met3 bottom plate over field (Magic's sky130 terms, 0.14 um enclosure) and series-node wiring
PLATE_AREA_F = 12.37e-18
PLATE_EDGE_F = 40.99e-18
PLATE_ENCLOSURE = 0.14
NODE_WIRE_F = 1.5e-15


def mim(w, l, corner="nominal"):
    """Capacitance of one cap_mim_m3_1 of w by l um at a capacitor corner."""
    area, edge = MIM_CORNERS[corner]
    return area * (w + edge) * (l + edge)


def bottom_plate(w, l):
    """Estimated met3-to-substrate capacitance of a MIM's bottom plate."""
    w, l = w + 2 * PLATE_ENCLOSURE, l + 2 * PLATE_ENCLOSURE
    return PLATE_AREA_F * w * l + PLATE_EDGE_F * 2 * (w + l)


def resistor_ohm(length=RESISTOR_LENGTH):
    """res_high_po_0p35 at tt, 27 C (the body's temperature coefficient left out)."""
    return RESISTOR_SHEET * (length + 0.247) / RESISTOR_WIDTH + RESISTOR_HEAD


def resistor_end(length=RESISTOR_LENGTH, corner="nominal"):
    """Poly-to-substrate capacitance that the model places on each end of the resistor."""
    return 0.5 * RESISTOR_AREA_F * RESISTOR_WIDTH * (length + 2.08) * FIELD_POLY_CORNERS[corner]


UNIT_F = mim(UNIT_SIDE, UNIT_SIDE)
BOTTOM_PLATE_F = bottom_plate(UNIT_SIDE, UNIT_SIDE)


def series(a, b):
    """Series combination of two admittances (the '||' of the book's equations)."""
    return a * b / (a + b)


@dataclass
class Segment:
    """C-2C segment and the unary cells beside it, in farads, ohms and hertz.

    Series nodes are indexed from the LSB end: node 0 is n0 (b0 and the
    termination), node 2 is n2 (b2), and the top plate carries b3 directly.
    """

    unit: float = UNIT_F
    shunt_units: float = 1.0
    series_units: float = 2.0
    termination_units: float = 1.0
    unary_units: float = 2.0
    parasitic: tuple = (0.0, 0.0, 0.0)
    resistance: tuple = (math.inf, math.inf, math.inf)
    top_parasitic: float = 0.0
    frequency: float = 915e6
    unary_count: int = UNARY_CELLS
    trim: tuple = (0.0, 0.0, 0.0)

    def admittance(self, capacitance):
        return 2j * math.pi * self.frequency * capacitance

    def conductance(self, node):
        r = self.resistance[node]
        return 0.0 if math.isinf(r) else 1.0 / r

    def series_admittance(self, node):
        """Series capacitor from node k up to node k+1 (or rf), with its trim."""
        return self.admittance(self.series_units * self.unit + self.trim[node])

    def reduce(self):
        """Reduce the ladder from its LSB end, every driver at AC ground.

        Returns (ground, looking_down, top). ground[k] is node k's admittance to
        ground through everything below it, looking_down[k] is that seen from
        node k+1 through the series capacitor (C_R in the book), and top is the
        top plate's whole admittance.
        """
        ground = []
        looking_down = []
        below = 0.0
        for node in range(SEGMENT_BITS - 1):
            shunt = self.shunt_units
            if node == 0:
                shunt += self.termination_units
            y = (self.admittance(shunt * self.unit + self.parasitic[node])
                 + self.conductance(node) + below)
            ground.append(y)
            below = series(self.series_admittance(node), y)
            looking_down.append(below)
        top = (self.admittance((self.unary_count * self.unary_units + self.shunt_units)
                               * self.unit + self.top_parasitic) + below)
        return ground, looking_down, top

    def node_gains(self):
        """Voltage at each series node for 1 V on the top plate, drivers grounded."""
        ground, _, _ = self.reduce()
        gains = [0.0] * (SEGMENT_BITS - 1)
        above = 1.0
        for node in reversed(range(SEGMENT_BITS - 1)):
            y_series = self.series_admittance(node)
            above = above * y_series / (y_series + ground[node])
            gains[node] = above
        return gains

    def weights(self):
        """Top-plate voltage for 1 V on one driver: (unary, [b0, b1, b2, b3]).

        By reciprocity, a source behind capacitance C on node k gives
        Y(C) gain_k / Y_top at the floating top plate.
        """
        _, _, top = self.reduce()
        gains = self.node_gains()
        shunt = self.admittance(self.shunt_units * self.unit)
        bits = [shunt * gains[k] / top for k in range(SEGMENT_BITS - 1)]
        bits.append(shunt / top)
        unary = self.admittance(self.unary_units * self.unit) / top
        return unary, bits

    def output(self, code):
        """Top-plate voltage for a code with the drivers at 1 V (complex)."""
        unary, bits = self.weights()
        value = (code >> SEGMENT_BITS) * unary
        for k in range(SEGMENT_BITS):
            if code >> k & 1:
                value += bits[k]
        return value

    def transfer(self):
        return np.array([self.output(code) for code in range(CODES)])

    def inl(self):
        """INL in LSB against an end-point line, for every code."""
        amplitude = np.abs(self.transfer())
        lsb = (amplitude[-1] - amplitude[0]) / (CODES - 1)
        line = amplitude[0] + lsb * np.arange(CODES)
        return (amplitude - line) / lsb

    def boundary_dnl(self):
        """DNL in LSB at the 15 unary boundaries, step from 16k-1 to 16k."""
        amplitude = np.abs(self.transfer())
        lsb = (amplitude[-1] - amplitude[0]) / (CODES - 1)
        steps = [amplitude[16 * k] - amplitude[16 * k - 1] for k in range(1, UNARY_CELLS + 1)]
        return np.array(steps) / lsb - 1

    def top_capacitance(self):
        """Capacitance that the top plate presents to the network, drivers at AC ground."""
        _, _, top = self.reduce()
        return (top / (2j * math.pi * self.frequency)).real

    def bit_ratios(self):
        """Each LSB bit's weight over a unary cell's, ideally 1/16, 1/8, 1/4 and 1/2."""
        unary, bits = self.weights()
        return [abs(b / unary) for b in bits]


def array_segment(frequency=915e6, bottom_plates="near_top", corner="nominal",
                  resistor_length=RESISTOR_LENGTH, trims=None):
    """The segment of the array netlist with its estimated parasitics, at a capacitor corner.

    trims holds the (w, l) in um of the MIMs across n0-n1, n1-n2 and n2-rf, or None.
    bottom_plates is where the met3 plate of each series capacitor and trim sits:
    "near_top" (on the node nearer rf, as built) or "near_lsb".
    """
    if bottom_plates not in ("near_top", "near_lsb"):
        raise ValueError(f"unknown bottom-plate placement {bottom_plates!r}")
    plates = [0.0] * SEGMENT_BITS
    trim = [0.0] * (SEGMENT_BITS - 1)
    for node in range(SEGMENT_BITS - 1):
        plate = 2 * BOTTOM_PLATE_F
        if trims is not None:
            w, l = trims[node]
            trim[node] = mim(w, l, corner)
            plate += bottom_plate(w, l)
        plates[node + 1 if bottom_plates == "near_top" else node] += plate
    base = NODE_WIRE_F + resistor_end(resistor_length, corner)
    return Segment(unit=mim(UNIT_SIDE, UNIT_SIDE, corner),
                   parasitic=tuple(base + plates[node] for node in range(SEGMENT_BITS - 1)),
                   resistance=(resistor_ohm(resistor_length),) * 3,
                   top_parasitic=plates[-1],
                   frequency=frequency,
                   trim=tuple(trim))


def size_trims(segment, corner="nominal", plates=True, minimum=MIM_MIN_SIDE, grid=MIM_GRID):
    """Square trim MIMs across the series capacitors that make every bit weigh half the next.

    `segment` carries the series-node parasitics, as estimated or extracted, and any trims
    already in it are replaced. The trims are solved from the LSB end, because bit k's
    ratio to bit k+1 depends only on the nodes below k+1. Each one is put on the grid and
    kept at the kit's minimum size or above, and with `plates` its estimated bottom plate
    goes on the node above it before the next is solved. Returns (sides in um, trimmed segment).
    """
    area, edge = MIM_CORNERS[corner]
    sides = []
    for node in range(SEGMENT_BITS - 1):
        def ratio(capacitance):
            trim = list(segment.trim)
            trim[node] = capacitance
            _, bits = replace(segment, trim=tuple(trim)).weights()
            return abs(bits[node] / bits[node + 1])

        low, high = 0.0, segment.series_units * segment.unit
        if ratio(high) < 0.5:
            raise ValueError(f"node {node} carries too much parasitic for a trim of one series capacitor")
        if ratio(low) >= 0.5:
            high = low
        for _ in range(60):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if ratio(middle) < 0.5 else (low, middle)
        side = max(minimum, round(round((math.sqrt(0.5 * (low + high) / area) - edge) / grid) * grid, 6))
        sides.append(side)

        trim = list(segment.trim)
        trim[node] = mim(side, side, corner)
        segment = replace(segment, trim=tuple(trim))
        if plates:
            if node + 1 < SEGMENT_BITS - 1:
                parasitic = list(segment.parasitic)
                parasitic[node + 1] += bottom_plate(side, side)
                segment = replace(segment, parasitic=tuple(parasitic))
            else:
                segment = replace(segment, top_parasitic=segment.top_parasitic + bottom_plate(side, side))
    return sides, segment


def peak_inl(ratio, frequency=915e6):
    """Largest INL magnitude in LSB with the same parasitic, ratio times a unit, on every series node."""
    segment = Segment(parasitic=(ratio * UNIT_F,) * 3, frequency=frequency)
    return float(np.max(np.abs(segment.inl())))


def netlist_segment(text, corner="nominal", frequency=915e6):
    """The segment described by an array netlist, its own or an extracted one.

    Every MIM between two of n0, n1, n2 and rf is a series capacitor or a trim, every
    capacitor from those nodes to vss is a parasitic, and each series-node resistor adds
    the end capacitance of its model. The unit is the MIM on n0's b0 plate (p15).
    Coupling from a series node to anything but vss is not read.
    """
    parameters, mims, parasitic, resistors = {}, [], {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            for word in words[1:]:
                name, _, value = word.partition("=")
                parameters[name] = float(value)
            continue
        values = {}
        for word in words:
            name, found, value = word.partition("=")
            if found:
                value = value.strip("{}")
                values[name] = parameters[value] if value in parameters else float(value)
        kind = words[0][0].lower()
        model = [word for word in words if "=" not in word][-1]
        # the extracted core names the array's nets xarray_n0 and so on
        words = [re.sub(r"^x\w*?[_/]", "", word) if n in (1, 2) else word for n, word in enumerate(words)]
        if kind == "x" and model.endswith("cap_mim_m3_1"):
            mims.append((words[1], words[2], mim(values["w"], values["l"], corner)))
        elif kind == "x" and model.endswith("res_high_po_0p35"):
            resistors[words[1]] = values["l"]
        elif kind == "c" and "vss" in words[1:3]:
            node = words[2] if words[1] == "vss" else words[1]
            value = words[3].lower()
            scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}.get(value[-1], 1.0)
            number = float(value.rstrip("fap"))
            parasitic[node] = parasitic.get(node, 0.0) + number * scale

    nodes = ["n0", "n1", "n2", "rf"]
    units = [c for a, b, c in mims if {a, b} == {"n0", "p15"}]
    if len(units) != 1:
        raise ValueError("the netlist has no single b0 capacitor between n0 and p15")
    unit = units[0]
    trim = []
    for node in range(SEGMENT_BITS - 1):
        pair = {nodes[node], nodes[node + 1]}
        trim.append(sum(c for a, b, c in mims if {a, b} == pair) - 2 * unit)
    for node, length in resistors.items():
        parasitic[node] = parasitic.get(node, 0.0) + resistor_end(length, corner)
    missing = [node for node in nodes[:3] if node not in resistors]
    if missing:
        raise ValueError(f"no resistor found on {', '.join(missing)}")
    return Segment(unit=unit,
                   parasitic=tuple(parasitic.get(node, 0.0) for node in nodes[:3]),
                   resistance=tuple(resistor_ohm(resistors[node]) for node in nodes[:3]),
                   top_parasitic=parasitic.get("rf", 0.0),
                   frequency=frequency,
                   trim=tuple(trim))


def summary(segment):
    """Bit weights in LSB, full scale plus one LSB over a unary cell, and the boundary DNL range."""
    ratios = segment.bit_ratios()
    dnl = segment.boundary_dnl()
    return ([16 * r for r in ratios], sum(ratios) + ratios[0], float(dnl.min()), float(dnl.max()))


def report(netlist=None):
    lines = []
    sides, _ = size_trims(array_segment())
    lines.append("trims for the estimated parasitics: "
                 + ", ".join(f"{side:.2f} um ({mim(side, side) * 1e15:.2f} fF)" for side in sides))
    cases = [("untrimmed", None), ("trimmed", [(side, side) for side in sides])]
    if netlist is not None:
        cases.append(("netlist", "netlist"))
    for name, trims in cases:
        for corner in MIM_CORNERS:
            if trims == "netlist":
                segment = netlist_segment(netlist, corner)
            else:
                segment = array_segment(corner=corner, trims=trims)
            bits, full_scale, low, high = summary(segment)
            lines.append(f"{name:9} cap {corner:7}: bits " + " ".join(f"{b:.4f}" for b in bits)
                         + f" LSB, full scale + 1 LSB {full_scale:.5f}, boundary DNL {low:+.4f} to {high:+.4f} LSB")
    capacitance = array_segment(trims=[(side, side) for side in sides]).top_capacitance()
    resonance = 1 / ((2 * math.pi * 915e6) ** 2 * capacitance)
    lines.append(f"top-plate capacitance {capacitance * 1e12:.3f} pF, resonated at 915 MHz by {resonance * 1e9:.2f} nH")
    for ratio in (0.02, 0.05, 0.1):
        lines.append(f"peak INL at {ratio:.0%} of a unit on every series node: {peak_inl(ratio):.3f} LSB")
    return "\n".join(lines)


if __name__ == "__main__":
    import sys
    print(report(open(sys.argv[1]).read() if len(sys.argv) > 1 else None))
