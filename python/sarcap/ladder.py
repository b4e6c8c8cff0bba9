"""C-2C segment weights and INL with series-node parasitics.

After Azam, CMOS Digital Transmitters for Emerging Applications, section 2.4.2.4
(equations 2.12 to 2.16), written with admittances so that the series-node
resistors fit in.
"""

from dataclasses import dataclass
import math

import numpy as np

UNARY_CELLS = 15
SEGMENT_BITS = 4
CODES = 256

# MIM capacitance of one 7.75 um square unit at the nominal corner (2 fF/um2, 0.15 um edge term)
UNIT_F = 124.82e-15

# res_high_po_0p35, l = 305 um: resistance at tt and the poly-to-substrate capacitance
# that the kit's model places on each end
RESISTOR_OHM = 304.4e3
RESISTOR_END_F = 5.31e-15

# estimated met3 bottom plate of one unit (0.80 fF area, 1.32 fF edge) and series-node wiring
BOTTOM_PLATE_F = 2.12e-15
NODE_WIRE_F = 1.5e-15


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

    def admittance(self, capacitance):
        return 2j * math.pi * self.frequency * capacitance

    def conductance(self, node):
        r = self.resistance[node]
        return 0.0 if math.isinf(r) else 1.0 / r

    def reduce(self):
        """Reduce the ladder from its LSB end, every driver at AC ground.

        Returns (ground, looking_down, top). ground[k] is node k's admittance to
        ground through everything below it, looking_down[k] is that seen from
        node k+1 through the series capacitor (C_R in the book), and top is the
        top plate's whole admittance.
        """
        y_series = self.admittance(self.series_units * self.unit)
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
            below = series(y_series, y)
            looking_down.append(below)
        top = (self.admittance((self.unary_count * self.unary_units + self.shunt_units)
                               * self.unit + self.top_parasitic) + below)
        return ground, looking_down, top

    def node_gains(self):
        """Voltage at each series node for 1 V on the top plate, drivers grounded."""
        ground, _, _ = self.reduce()
        y_series = self.admittance(self.series_units * self.unit)
        gains = [0.0] * (SEGMENT_BITS - 1)
        above = 1.0
        for node in reversed(range(SEGMENT_BITS - 1)):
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


def array_segment(frequency=915e6, bottom_plates="near_top"):
    """The segment as drawn in the array netlist, with its estimated parasitics.

    bottom_plates is where each series capacitor's met3 plate sits: "near_top"
    (on the node nearer rf, as built) or "near_lsb".
    """
    plate = 2 * BOTTOM_PLATE_F
    base = NODE_WIRE_F + RESISTOR_END_F
    if bottom_plates == "near_top":
        parasitic = (base, base + plate, base + plate)
        top = plate
    elif bottom_plates == "near_lsb":
        parasitic = (base + plate, base + plate, base + plate)
        top = 0.0
    else:
        raise ValueError(f"unknown bottom-plate placement {bottom_plates!r}")
    return Segment(parasitic=parasitic,
                   resistance=(RESISTOR_OHM,) * 3,
                   top_parasitic=top,
                   frequency=frequency)


def peak_inl(ratio, frequency=915e6):
    """Largest INL magnitude in LSB with the same parasitic, ratio times a unit, on every series node."""
    segment = Segment(parasitic=(ratio * UNIT_F,) * 3, frequency=frequency)
    return float(np.max(np.abs(segment.inl())))


def report():
    lines = []
    for placement in ("near_top", "near_lsb"):
        segment = array_segment(bottom_plates=placement)
        ratios = segment.bit_ratios()
        dnl = segment.boundary_dnl()
        lines.append(f"bottom plates {placement}:")
        lines.append("  bit weights over a unary cell: "
                     + ", ".join(f"b{k} {r * 16:.4f}/16" for k, r in enumerate(ratios)))
        full_scale = sum(ratios) + ratios[0]
        lines.append(f"  segment full scale plus one LSB: {full_scale:.4f} of a unary cell")
        lines.append(f"  boundary DNL {dnl.min():+.3f} to {dnl.max():+.3f} LSB, "
                     f"peak INL {np.max(np.abs(segment.inl())):.3f} LSB")
    capacitance = array_segment().top_capacitance()
    resonance = 1 / ((2 * math.pi * 915e6) ** 2 * capacitance)
    lines.append(f"top-plate capacitance {capacitance * 1e12:.3f} pF, resonated at 915 MHz by {resonance * 1e9:.2f} nH")
    for ratio in (0.02, 0.05, 0.1):
        lines.append(f"peak INL at {ratio:.0%} of a unit on every series node: {peak_inl(ratio):.3f} LSB")
    return "\n".join(lines)


if __name__ == "__main__":
    print(report())
