"""Draw the CDAC from the kit's cmim PCell and write build/gds/cdac.gds."""

import os

from kit import Drawing, failure, load_kit

OUTPUT = os.environ.get("OUTPUT", "build/gds/cdac.gds")
EDGES = os.path.splitext(OUTPUT)[0] + "_edges.txt"   # read by the linearity bench
fail = failure("cdac")

UNIT = {"w": "1.5u", "l": "1.5u"}
MIM = 1.5         # MIM square, at 0..1.5 in the PCell
PLATE = 0.6       # Metal5 plate beyond the MIM on every side
PITCH = 2.94      # 2.7 um plates 0.24 apart (Mn.e, plates are wide lines)
GRID = 32
RING = 8.0        # unit pitch out to the ring, so the sheet's edges see no vss metal nearby
SIDE_SHEET = 0.24  # sheet beyond the side plates, as over a slot between columns
END_SHEET = -0.72  # sheet edge at the top and bottom, back over the outer units' own TopMetal1
WIDE_SPACE = 0.24
SHIELD_OVERLAP = 0.1  # slot shield under its own plate
SHIELD_REACH = 0.0    # and up to the edge of the plate across the slot, which is often another bit's
SHIELD_SPACE = 0.21

WIRE = 0.2
CUT = 0.19
END = 0.15        # wire beyond the last via, over the 0.05 um endcap rule
TRACK_PITCH = 0.42
TRACK_SPAN = 2.1    # outermost tracks of a shared column, spread apart against their coupling
TRACK_SHIFT = 0.11  # shared columns, so the slot shield encloses the first track's Via3
BUS_PITCH = 0.5
BUS_WIDTH = 0.26
BUS_TOP = -1.3    # first bus, below the array's bottom plates (-0.6)
BOTTOM_RING = -7.0
TOP_EXTENSION = 3.5     # outer plates carried on past the sheet's top and bottom edges
BOTTOM_EXTENSION = 3.5  # down to the bottom ring's plates, which join the frame
CENTRE_EXTENSION_BITS = (3, 1)  # owners of the extensions below the two centre columns
TOP_GAP = (2, 3, 4)     # ring units left out under the top-plate wire to the sampler
BOTTOM_GAP = (0, 1)     # and under the wire to the comparator, at the sheet's inner corner

NETS = ["vss"] + list(range(10))   # buses from the array down; vss is the dummy's net


# ASSIGNMENT
# One string a column pair, counted outwards from the grid's centre, with
# the bits of its units from the bottom row up. Both columns of a pair are
# alike, so every bit is mirrored about the centre. Like bits stand side by
# side, since every unlike neighbour couples two bottom plates. A column
# with a second bit has it at the bottom, next to a column of that bit, so
# that the tracks of the two bits share only that stretch. The centre pair
# holds bits 5 to 2 and a 2 x 2 (x) with bit 1 on a diagonal, bit 0 and the
# dummy. A track under another bit's slots takes a little of that unit's
# top-plate capacitance, so bit 4 sits between the two parts of bit 5 to
# even out the centre's weights. The outermost pair lies wholly on the edge
# and is shared out, smallest bit at the bottom, so that every bit holds
# close to its share of the grid's 124 edge units (124 2^i / 1024) and an
# etch error of the edge scales every bit alike.
PAIRS = [
    "xx223333555555555555444444445555",
    "88888888888888888888888888888888",
    "99999999999888888888888888888888",
    "99999999999999999999999999999999",
    "99999999999999999999999999999999",
    "99999999999999999999999999999999",
    "99999999999999999999999999999999",
    "99999999999999999999999999999999",
    "99999777777777777777777777777777",
    "77777777777777777777777777777777",
    "88866666666666666666666666666666",
    "88888888888888888888888888888888",
    "88888888888888888888888888888888",
    "99999999999999999999999999999999",
    "99999999999999999999999999999999",
    "66677777888888889999999999999999",
]
EDGE_SLACK = 2.5   # edge units a bit may hold away from its share


def distance(index):
    return abs(2 * index - (GRID - 1)) // 2


def assign(column, row):
    bits = PAIRS[distance(column)]
    if bits[row] != "x":
        return int(bits[row])
    inner = column < GRID // 2
    if inner == (row == bits.index("x")):
        return 1
    return 0 if inner else "vss"


def assignment():
    grid = {(c, r): assign(c, r) for c in range(GRID) for r in range(GRID)}
    counts = {}
    for net in grid.values():
        counts[net] = counts.get(net, 0) + 1
    for bit in range(10):
        if counts.get(bit, 0) != 2 ** bit:
            fail(f"bit {bit} has {counts.get(bit, 0)} units, not {2 ** bit}")
    if counts.get("vss", 0) != 1:
        fail(f"the dummy has {counts.get('vss', 0)} units, not 1")
    edges = edge_units(grid)
    for bit in range(10):
        share = 4 * (GRID - 1) * 2 ** bit / 1024
        if abs(edges.get(bit, 0) - share) > EDGE_SLACK:
            fail(f"bit {bit} has {edges.get(bit, 0)} edge units, and its share is {share:g}")
    return grid


def edge_units(grid):
    """Units of each net on the grid's outer rows and columns."""
    counts = {}
    for (column, row), net in grid.items():
        if min(column, row) == 0 or max(column, row) == GRID - 1:
            counts[net] = counts.get(net, 0) + 1
    return counts


def write_edges(grid):
    edges = edge_units(grid)
    rows = ["side net units edge_units"]
    for side in "pn":
        for bit in range(10):
            rows.append(f"{side} {bit} {2 ** bit} {edges.get(bit, 0)}")
        rows.append(f"{side} dummy 1 {edges.get('vss', 0)}")
    os.makedirs(os.path.dirname(EDGES) or ".", exist_ok=True)
    with open(EDGES, "w") as handle:
        handle.write("\n".join(rows) + "\n")


def track_offsets(nets):
    """Track x under a column's plates, from the PCell origin, one per net."""
    if len(nets) == 1:
        return {nets[0]: MIM / 2}
    if len(nets) > 6:
        fail(f"a column needs {len(nets)} tracks, and only 6 fit under its plates")
    pitch = max(TRACK_PITCH, TRACK_SPAN / (len(nets) - 1))
    first = MIM / 2 - (len(nets) - 1) * pitch / 2 + TRACK_SHIFT
    return {net: round(first + k * pitch, 3) for k, net in enumerate(nets)}


def net_order(net):
    return NETS.index(net)


def draw_side(drawing, grid, prefix, origin):
    """One array with its ring and channels, x measured outwards from the axis."""
    width = (GRID - 1) * PITCH
    left, right = origin - PLATE, origin + width + MIM + PLATE
    top = width + MIM + PLATE

    # UNITS
    for (column, row) in grid:
        drawing.pcell("cmim", UNIT, origin + column * PITCH, row * PITCH)

    # TOP-PLATE SHEET
    # Over every plate. At the side columns, which hold only bit 9, it goes on
    # over a slot's width, so that bit 9 keeps the fringe its inner units get
    # over their slots. At the top and bottom it stops over the outer units'
    # own TopMetal1, where its edge sees less of the frame and the substrate.
    drawing.rect("TopMetal1", left - SIDE_SHEET, -PLATE - END_SHEET, right + SIDE_SHEET, top + END_SHEET)

    # RING
    # Dummy units tied to vss on both plates, kept RING pitches out at the
    # sides and the top so that no vss metal lies within a few um of the
    # sheet's edges. Their TopMetal1 bands run on the ring's outer half. The
    # inner column reaches the axis, where it joins the other side's ring.
    low, high = origin - RING, origin + width + RING
    ring_top = width + RING
    columns = [low] + [origin + c * PITCH for c in range(GRID)] + [high]
    rows = [BOTTOM_RING, BOTTOM_RING / 2] + [r * PITCH for r in range(GRID)]
    rows += [width + k * PITCH for k in range(1, int((RING - MIM - 0.6) / PITCH) + 1)] + [ring_top]
    places = {(x, y) for x in columns for y in (BOTTOM_RING, ring_top)}
    places -= {(origin + c * PITCH, ring_top) for c in TOP_GAP}
    places -= {(origin + c * PITCH, BOTTOM_RING) for c in BOTTOM_GAP}
    places |= {(x, y) for x in (low, high) for y in rows}
    for x, y in sorted(places):
        drawing.pcell("cmim", UNIT, x, y)
    outer_left, outer_right = low - PLATE, high + MIM + PLATE
    outer_bottom, outer_top = BOTTOM_RING - PLATE, ring_top + MIM + PLATE

    # Gaps in the bands where the core's top-plate wires cross, from the
    # plate of the unit before to the plate of the unit after. The frame and
    # band under the two crossings cost each plate 0.6 fF.
    top_gap = (origin + (TOP_GAP[0] - 1) * PITCH + MIM + PLATE, origin + (TOP_GAP[-1] + 1) * PITCH - PLATE)
    bottom_gap = (low + MIM + PLATE, origin + (BOTTOM_GAP[-1] + 1) * PITCH - PLATE)

    def band(layer, y1, y2, gap_x):
        drawing.rect(layer, outer_left, y1, gap_x[0], y2)
        drawing.rect(layer, gap_x[1], y1, outer_right, y2)

    # Metal5 frame: the bus band below the bottom extensions, then the ring's own plates
    gap = PITCH - MIM - 2 * PLATE
    extension_bottom = -PLATE - gap - BOTTOM_EXTENSION
    frame_top = extension_bottom - WIDE_SPACE
    band("Metal5", outer_bottom, frame_top, bottom_gap)
    band("Metal5", ring_top - PLATE, outer_top, top_gap)
    drawing.rect("Metal5", outer_left, outer_bottom, low + MIM + PLATE, outer_top)
    drawing.rect("Metal5", high - PLATE, outer_bottom, outer_right, outer_top)

    # TopMetal1 bands
    band("TopMetal1", outer_bottom, BOTTOM_RING + MIM - 0.12, bottom_gap)
    band("TopMetal1", ring_top + 0.12, outer_top, top_gap)
    drawing.rect("TopMetal1", outer_left, outer_bottom, low + MIM - 0.12, outer_top)
    drawing.rect("TopMetal1", high + 0.12, outer_bottom, outer_right, outer_top)

    # TopVia1 between ring units ties the ring's top plates to its Metal5
    for c in range(0, GRID - 1, 4):
        x = origin + c * PITCH + MIM + (PITCH - MIM) / 2
        for y, gap_x in ((BOTTOM_RING, bottom_gap), (ring_top, top_gap)):
            if not gap_x[0] < x < gap_x[1]:
                drawing.square("TopVia1", x, y + MIM / 2, 0.42)

    # EDGE EXTENSIONS
    # Each column's plates go on past the sheet's top and bottom edges, so
    # that the fringe of those edges lands on the bits in proportion. At the
    # top the extension is the top unit's own plate. At the bottom it is a
    # plate of its own over the tracks, tied to the bit of the column's top
    # unit. Under the centre columns it goes to bits 3 and 1, which the
    # tracks crossing their slots leave short.
    for column in range(GRID):
        x0 = origin + column * PITCH
        drawing.rect("Metal5", x0 - PLATE, top - 0.1, x0 + MIM + PLATE, top + TOP_EXTENSION)
        drawing.rect("Metal5", x0 - PLATE, extension_bottom, x0 + MIM + PLATE, -PLATE - gap)

    # COLUMN TRACKS
    # Metal4 under the plates, down to the bus band below the array
    bus_y = {net: BUS_TOP - net_order(net) * BUS_PITCH for net in NETS}
    bus_xs = {net: [] for net in NETS}
    for column in range(GRID):
        units = {}
        for row in range(GRID):
            units.setdefault(grid[(column, row)], []).append(row)
        offsets = track_offsets(sorted(units, key=net_order, reverse=True))
        for net, rows_of_net in units.items():
            x = origin + column * PITCH + offsets[net]
            y_top = max(rows_of_net) * PITCH + MIM / 2
            drawing.rect("Metal4", x - WIRE / 2, bus_y[net] - END, x + WIRE / 2, y_top + END)
            for row in rows_of_net:
                drawing.square("Via4", x, row * PITCH + MIM / 2, CUT)
            drawing.square("Via3", x, bus_y[net], CUT)
            bus_xs[net].append(x)

        # Extension below the column, on its owner's track
        if distance(column) > 0:
            owner = grid[(column, GRID - 1)]
        else:
            owner = CENTRE_EXTENSION_BITS[column - GRID // 2 + 1]
        drawing.square("Via4", origin + column * PITCH + offsets[owner], -PLATE - gap - 0.3, CUT)

        # SLOT SHIELDS
        # Every unit owns the slot below it and the slot on its outer side,
        # on Metal3 tied to its own track, so the sheet over the slots couples
        # to the bits alike instead of to the substrate. A shield ends at the
        # edge of the plate across its slot, because reaching under that plate
        # couples two bits wherever they differ.
        for row in range(GRID):
            net = grid[(column, row)]
            x0, y0 = origin + column * PITCH, row * PITCH
            slot_x, slot_y = x0 + MIM + PLATE, y0 - PLATE
            outer = slot_x + gap if column == GRID - 1 else slot_x + gap + SHIELD_REACH
            bottom = slot_y - gap - SHIELD_REACH
            drawing.rect("Metal3", x0 - PLATE + SHIELD_REACH + SHIELD_SPACE, bottom,
                         outer, slot_y + SHIELD_OVERLAP)
            drawing.rect("Metal3", slot_x - SHIELD_OVERLAP, bottom, outer,
                         y0 + PITCH - PLATE - gap - SHIELD_REACH - SHIELD_SPACE)
            drawing.square("Via3", x0 + offsets[net], slot_y - gap / 2, CUT)

    # OUTPUTS
    # Metal2 from each bus straight down to the bottom edge, where the drivers
    # sit, in the order bit 9 at the axis to bit 0 and vss outside
    outputs = list(range(9, -1, -1)) + ["vss"]
    step = (right - left) / len(outputs)
    pins = {}
    for k, net in enumerate(outputs):
        x = round(left + (k + 0.5) * step, 2)
        drawing.rect("Metal2", x - WIRE / 2, outer_bottom, x + WIRE / 2, bus_y[net] + END)
        drawing.square("Via2", x, bus_y[net], CUT)
        bus_xs[net].append(x)
        pins[net] = x

    # BUSES
    # The vss bus runs on under the outer side frame, where it drops to the
    # frame, and in to the ring's inner column, which the two gaps cut off
    # from the rest of the ring
    inner = low + MIM / 2
    bus_xs["vss"] += [inner, right + 1.0]
    for net in NETS:
        y = bus_y[net]
        x1, x2 = min(bus_xs[net]) - END, max(bus_xs[net]) + END
        if x2 - x1 < 1.0:
            x2 = x1 + 1.0
        drawing.rect("Metal3", x1, y - BUS_WIDTH / 2, x2, y + BUS_WIDTH / 2)
    drawing.via3(right + 1.0, bus_y["vss"])
    drawing.rect("Metal4", right + 1.0 - WIRE / 2, frame_top - 0.4, right + 1.0 + WIRE / 2, bus_y["vss"])
    drawing.via4(right + 1.0, frame_top - 0.3)
    drawing.via3(inner, bus_y["vss"])
    drawing.via4(inner, bus_y["vss"])

    # PINS
    for net, x in pins.items():
        name = "vss" if net == "vss" else f"{prefix}{net}"
        drawing.rect("Metal2.pin", x - WIRE / 2, outer_bottom, x + WIRE / 2, outer_bottom + 0.4)
        drawing.text("Metal2.pin", name, x, outer_bottom + 0.2)
        drawing.text("Metal2.text", name, x, outer_bottom + 0.2)
    middle = (left + right) / 2
    sheet_top = top + END_SHEET
    drawing.rect("TopMetal1.pin", middle - 1.0, sheet_top - 2.0, middle + 1.0, sheet_top)
    drawing.text("TopMetal1.pin", f"top{prefix[1]}", middle, sheet_top - 1.0)
    drawing.text("TopMetal1.text", f"top{prefix[1]}", middle, sheet_top - 1.0)


def main():
    grid = assignment()
    load_kit(fail)
    drawing = Drawing("cdac", fail)
    for name, number in (("TopMetal1.pin", (126, 2)), ("TopMetal1.text", (126, 25))):
        drawing.index[name] = drawing.layout.layer(*number)

    # The two rings meet on the axis, P on the left and N mirrored on the right
    origin = RING + PLATE
    drawing.sign = -1
    draw_side(drawing, grid, "bp", origin)
    drawing.sign = 1
    draw_side(drawing, grid, "bn", origin)

    drawing.write(OUTPUT)
    write_edges(grid)


if __name__ == "__main__":
    main()
