"""Draw the CDAC bit drivers from the kit's PCells and write build/gds/cdac_driver.gds."""

import os

from kit import TRACK, Drawing, failure, load_kit

OUTPUT = os.environ.get("OUTPUT", "build/gds/cdac_driver.gds")
fail = failure("cdac_driver")

# DEVICES
# Each bit's two vref inverters as in circuits/cdac_driver.spice: pmos w and
# fingers, then nmos w and fingers. The complement inverter on vdd is the
# same for every bit.
SIZES = {9: ("6u", 4, "2u", 2), 8: ("3u", 2, "1u", 1), 7: ("1.5u", 1, "0.5u", 1),
         6: ("0.75u", 1, "0.3u", 1)}
SIZES.update({bit: ("0.5u", 1, "0.3u", 1) for bit in range(6)})
COMPLEMENT = ("0.5u", "0.3u")
LENGTH = "0.13u"

# Bits from the middle of the block outwards. The P row (bp) is the mirror
# image of the N row (bn) about x = 0, so the MSB gets the shortest input bus.
ORDER = [9, 8, 7, 6, 5, 4, 3, 2, 1, 0]

# VERTICAL PLAN
# Tops and bottoms of the rails and rows, top down. The upper half (vref
# rail, pmos, gates, nmos, vss rail) is the same on both sides. Only the N
# side has the complement inverters and the vdd rail under the vss rail.
PIN_TOP = 0.8           # output wires end here, above the vref rail
VREF_RAIL = (-0.5, 0.0)
PMOS_BOTTOM = -2.8      # every vref pmos stands on this line
GATE_Y = -3.4
NMOS_TOP = -4.0         # every vref nmos hangs from this line
VSS_RAIL = (-6.0, -5.5)
COMPLEMENT_NMOS_TOP = -6.5
COMPLEMENT_GATE_Y = -7.4
COMPLEMENT_PMOS_TOP = -8.0
VDD_RAIL = (-9.6, -9.1)
BUS_TOP = -10.3         # first input track
PITCH = 0.55

# HORIZONTAL PLAN
MIDDLE_GAP = 1.0        # between the two rows' first slices
SLICE_GAP = 0.5         # between the metal of neighbouring slices
OUTPUT_OFFSET = 0.5     # output wire beyond the devices
COMPLEMENT_GATE = 0.96  # complement gate contact left of the vref gate contact


def microns(value):
    return float(value.rstrip("u"))


def on_grid(x):
    return round(x / 0.005) * 0.005


class Bit:
    """One bit's devices and the x of its wires, in the slice's own frame."""

    def __init__(self, drawing, bit):
        wp, ngp, wn, ngn = SIZES[bit]
        for w, ng in ((wp, ngp), (wn, ngn)):
            finger = microns(w) / ng
            if finger < 0.15 or abs(finger * 100 - round(finger * 100)) > 1e-6:
                fail(f"bit {bit}: finger width {finger:.4f} um is not a multiple of 10 nm")
        self.bit = bit
        self.pmos = self.params(drawing, "pmos", wp, ngp)
        self.nmos = self.params(drawing, "nmos", wn, ngn)
        self.complement_pmos = self.params(drawing, "pmos", COMPLEMENT[0], 1)
        self.complement_nmos = self.params(drawing, "nmos", COMPLEMENT[1], 1)
        complement_cells = [drawing.cell(kind, params) for kind, params in
                            (("pmos", self.complement_pmos), ("nmos", self.complement_nmos))]
        self.c_strips = self.strips(drawing, complement_cells[0], 1)
        self.c_gates = self.gates(drawing, complement_cells[0], 1)
        if (self.strips(drawing, complement_cells[1], 1) != self.c_strips
                or self.gates(drawing, complement_cells[1], 1) != self.c_gates):
            fail("the complement pmos and nmos PCells differ in their strips or finger")
        self.p_height = microns(wp) / ngp
        self.n_height = microns(wn) / ngn

        # The plan leaves 0.5 um between each row's implant or Activ and its rail
        if (PMOS_BOTTOM + self.p_height + 0.3 > VREF_RAIL[0] - 0.5 + 1e-6
                or NMOS_TOP - self.n_height < VSS_RAIL[1] + 0.5 - 1e-6):
            fail(f"bit {bit}: fingers of {self.p_height:.2f} and {self.n_height:.2f} um "
                 "do not fit between the rails")

        pmos_cell = drawing.cell("pmos", self.pmos)
        nmos_cell = drawing.cell("nmos", self.nmos)
        self.p_strips = self.strips(drawing, pmos_cell, ngp)
        self.n_strips = self.strips(drawing, nmos_cell, ngn)
        self.p_gates = self.gates(drawing, pmos_cell, ngp)
        self.n_gates = self.gates(drawing, nmos_cell, ngn)
        width = max(max(b[2] for b in drawing.shapes_of(cell, "Activ"))
                    for cell in (pmos_cell, nmos_cell))

        # Device origin chosen so the complement gate contact clears the slice's left edge
        finger_middle = (self.p_gates[0][0] + self.p_gates[-1][1]) / 2
        self.origin = max(0.0, COMPLEMENT_GATE + TRACK / 2 - finger_middle)
        self.gate = self.origin + finger_middle
        self.output = self.origin + width + OUTPUT_OFFSET
        self.complement = self.gate - sum(self.c_strips[1]) / 2
        self.input = self.gate - COMPLEMENT_GATE
        self.width = self.output + TRACK / 2

    @staticmethod
    def params(drawing, kind, w, ng):
        params = {"w": w, "l": LENGTH, "ng": str(ng)}
        drawing.cell(kind, params)
        return params

    @staticmethod
    def strips(drawing, cell, ng):
        boxes = drawing.shapes_of(cell, "Metal1")
        if len(boxes) != ng + 1:
            fail(f"{cell.name}: {len(boxes)} source and drain strips for {ng} fingers")
        return [(box[0], box[2]) for box in boxes]

    @staticmethod
    def gates(drawing, cell, ng):
        gates = sorted({(box[0], box[2]) for box in drawing.shapes_of(cell, "GatPoly")})
        if len(gates) != ng:
            fail(f"{cell.name}: {len(gates)} gate fingers for {ng}")
        return gates


def inverter(drawing, x, pmos, nmos, p_strips, n_strips, p_base, n_base, p_height, n_height, rails):
    """Place a pmos and an nmos, sources to their rails; return the drains' via y."""
    drawing.pcell("pmos", pmos, x, p_base)
    drawing.pcell("nmos", nmos, x, n_base)
    p_rail, n_rail = rails
    p_via = p_base + p_height / 2
    n_via = n_base + n_height / 2
    for strips, base, height, rail, via in ((p_strips, p_base, p_height, p_rail, p_via),
                                            (n_strips, n_base, n_height, n_rail, n_via)):
        for k, (left, right) in enumerate(strips):
            if k % 2 == 0:
                # From the strip's middle: a PCell under 0.3 um wide draws a
                # taller Activ around its contacts, so its strips miss the edge at base
                drawing.rect("Metal1", x + left, via, x + right, rail)
            else:
                # A 0.3 um strip and its via pad fall short of M1.d, so the pad is stretched
                drawing.via1(x + (left + right) / 2, via)
                drawing.rect("Metal1", x + (left + right) / 2 - TRACK / 2, via - 0.18,
                             x + (left + right) / 2 + TRACK / 2, via + 0.18)
    return p_via, n_via


def gate_poly(drawing, x, fingers, y1, y2):
    """Extend each finger from its device's edge to the gate strap."""
    for left, right in fingers:
        drawing.rect("GatPoly", x + left, y1, x + right, y2)


def strap(drawing, x1, x2, contact_x, y):
    drawing.rect("GatPoly", min(x1, contact_x - 0.15), y - 0.15, max(x2, contact_x + 0.15), y + 0.15)
    drawing.square("Cont", contact_x, y, 0.16)
    drawing.via1(contact_x, y)

    # The pad stands alone on Metal1 and Metal2, so it is stretched along the
    # column to the minimum areas (M1.d, M2.d)
    drawing.rect("Metal1", contact_x - TRACK / 2, y - 0.18, contact_x + TRACK / 2, y + 0.18)
    drawing.rect("Metal2", contact_x - TRACK / 2, y - 0.26, contact_x + TRACK / 2, y + 0.26)


def draw_slice(drawing, bit, x, n_side):
    """Draw one bit at slice origin x; return the x and y where its input leaves."""
    device = x + bit.origin
    vref_rail = (VREF_RAIL[0] + VREF_RAIL[1]) / 2
    vss_rail = (VSS_RAIL[0] + VSS_RAIL[1]) / 2
    vdd_rail = (VDD_RAIL[0] + VDD_RAIL[1]) / 2
    n_base = NMOS_TOP - bit.n_height

    # VREF INVERTER
    p_via, n_via = inverter(drawing, device, bit.pmos, bit.nmos, bit.p_strips, bit.n_strips,
                            PMOS_BOTTOM, n_base, bit.p_height, bit.n_height, (vref_rail, vss_rail))
    gate_poly(drawing, device, bit.p_gates, GATE_Y - 0.15, PMOS_BOTTOM)
    gate_poly(drawing, device, bit.n_gates, NMOS_TOP, GATE_Y + 0.15)
    gate = x + bit.gate
    strap(drawing, device + bit.p_gates[0][0], device + bit.p_gates[-1][1], gate, GATE_Y)

    # Drains to the output wire, which runs up past the vref rail
    output = x + bit.output
    first_p = device + sum(bit.p_strips[1]) / 2
    first_n = device + sum(bit.n_strips[1]) / 2
    drawing.rect("Metal2", first_p - TRACK / 2, p_via - TRACK / 2, output + TRACK / 2, p_via + TRACK / 2)
    drawing.rect("Metal2", first_n - TRACK / 2, n_via - TRACK / 2, output + TRACK / 2, n_via + TRACK / 2)
    drawing.rect("Metal2", output - TRACK / 2, n_via - TRACK / 2, output + TRACK / 2, PIN_TOP)
    drawing.via2(gate, GATE_Y)
    if not n_side:
        return gate, GATE_Y

    # COMPLEMENT INVERTER
    # Its drain strips line up with the vref gate contact, so dn rises
    # straight to it on Metal3.
    complement = x + bit.complement
    cn_base = COMPLEMENT_NMOS_TOP - microns(COMPLEMENT[1])
    cp_base = COMPLEMENT_PMOS_TOP - microns(COMPLEMENT[0])
    cp_via, cn_via = inverter(drawing, complement, bit.complement_pmos, bit.complement_nmos,
                              bit.c_strips, bit.c_strips, cp_base, cn_base,
                              microns(COMPLEMENT[0]), microns(COMPLEMENT[1]), (vdd_rail, vss_rail))
    drain = complement + sum(bit.c_strips[1]) / 2
    finger = (complement + bit.c_gates[0][0], complement + bit.c_gates[0][1])
    drawing.rect("GatPoly", finger[0], COMPLEMENT_GATE_Y - 0.15, finger[1], cn_base)
    drawing.rect("GatPoly", finger[0], COMPLEMENT_PMOS_TOP, finger[1], COMPLEMENT_GATE_Y + 0.15)
    strap(drawing, finger[0], finger[1], x + bit.input, COMPLEMENT_GATE_Y)
    drawing.rect("Metal2", drain - TRACK / 2, cp_via - TRACK / 2, drain + TRACK / 2, cn_via + TRACK / 2)
    drawing.via2(drain, COMPLEMENT_GATE_Y)
    drawing.rect("Metal3", gate - TRACK / 2, COMPLEMENT_GATE_Y - TRACK / 2, gate + TRACK / 2, GATE_Y + TRACK / 2)
    drawing.via2(x + bit.input, COMPLEMENT_GATE_Y)
    return x + bit.input, COMPLEMENT_GATE_Y


def rail(drawing, left, right, bottom, top, implant):
    drawing.rect("Activ", left, bottom + 0.1, right, top - 0.1)
    if implant:
        drawing.rect("pSD", left - 0.1, bottom, right + 0.1, top)
    drawing.rect("Metal1", left + 0.02, bottom + 0.09, right - 0.02, top - 0.09)
    count = int((right - left - 0.3) / 0.36)
    start = on_grid((left + right) / 2 - (count - 1) * 0.36 / 2)
    for i in range(count):
        drawing.square("Cont", start + i * 0.36, (bottom + top) / 2, 0.16)


def label(drawing, layer, name, x, y, half_height):
    x = on_grid(x)
    drawing.rect(layer, x - 0.1, y - half_height, x + 0.1, y + half_height)
    drawing.text(layer, name, x, y)


def build(drawing):
    drawing.index["Metal1.pin"] = drawing.layout.layer(8, 2)
    bits = [Bit(drawing, bit) for bit in ORDER]

    # SLICES
    # Both rows are drawn in the N row's frame; the P row with x mirrored.
    inputs = {}
    outputs = {}
    x = MIDDLE_GAP / 2
    for bit in bits:
        for side, sign in (("p", -1), ("n", 1)):
            drawing.sign = sign
            column, top = draw_slice(drawing, bit, x, side == "n")
            inputs[(bit.bit, side)] = (sign * column, top)
            outputs[(bit.bit, side)] = sign * (x + bit.output)
        x += bit.width + SLICE_GAP
    drawing.sign = 1
    edge = x - SLICE_GAP
    complement_left = MIDDLE_GAP / 2

    # IMPLANTS AND WELLS
    p_top = PMOS_BOTTOM + max(bit.p_height for bit in bits)
    drawing.rect("pSD", -edge, PMOS_BOTTOM - 0.3, edge, p_top + 0.3)
    drawing.rect("pSD", complement_left, COMPLEMENT_PMOS_TOP - 0.8, edge, COMPLEMENT_PMOS_TOP + 0.3)
    rail_edge = on_grid(edge + 0.4)
    drawing.rect("NWell", -rail_edge - 0.3, PMOS_BOTTOM - 0.31, rail_edge + 0.3, VREF_RAIL[1] + 0.14)
    drawing.rect("NWell", complement_left - 0.3, VDD_RAIL[0] - 0.14, rail_edge + 0.3,
                 COMPLEMENT_PMOS_TOP + 0.31)

    # RAILS
    rail(drawing, -rail_edge, rail_edge, *VREF_RAIL, False)
    rail(drawing, -rail_edge, rail_edge, *VSS_RAIL, True)
    rail(drawing, complement_left, rail_edge, *VDD_RAIL, False)

    # INPUT BUS
    # One Metal2 track a bit across both rows, reached by Metal3 from each
    # row's gate contact
    tracks = {}
    for rank, bit in enumerate(ORDER):
        y = BUS_TOP - rank * PITCH
        xs = []
        for side in ("p", "n"):
            column, top = inputs[(bit, side)]
            drawing.rect("Metal3", column - TRACK / 2, y - TRACK / 2, column + TRACK / 2, top + TRACK / 2)
            drawing.via2(column, y)
            xs.append(column)
        drawing.rect("Metal2", min(xs) - TRACK / 2, y - TRACK / 2, max(xs) + TRACK / 2, y + TRACK / 2)
        tracks[bit] = ((min(xs) + max(xs)) / 2, y)

    # LABELS
    for bit in ORDER:
        label(drawing, "Metal2.pin", f"d{bit}", *tracks[bit], TRACK / 2)
        for side in ("p", "n"):
            label(drawing, "Metal2.pin", f"b{side}{bit}", outputs[(bit, side)], PIN_TOP - 0.2, 0.14)
    label(drawing, "Metal1.pin", "vref", 0, sum(VREF_RAIL) / 2, 0.14)
    label(drawing, "Metal1.pin", "vss", 0, sum(VSS_RAIL) / 2, 0.14)
    label(drawing, "Metal1.pin", "vdd", (complement_left + rail_edge) / 2, sum(VDD_RAIL) / 2, 0.14)


def main():
    load_kit(fail)
    drawing = Drawing("cdac_driver", fail)
    build(drawing)
    drawing.write(OUTPUT)


if __name__ == "__main__":
    main()
