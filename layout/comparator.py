"""Draw the comparator from the kit's PCells and write build/gds/comparator.gds."""

import os

from kit import TRACK, Drawing, failure, load_kit

OUTPUT = os.environ.get("OUTPUT", "build/gds/comparator.gds")
fail = failure("comparator")

PITCH = 0.55      # track pitch in a channel
GAP = 0.4         # between the channels of two rows


def device(kind, w, l, ng, strips, gate, name):
    return {"kind": kind, "w": w, "l": l, "ng": ng, "strips": strips, "gate": gate, "name": name}


def mirror(spec, name):
    return dict(spec, strips=list(reversed(spec["strips"])), name=name)


# DEVICES
# Each row is listed left to right and is symmetric about x = 0. The p side
# (xp, lp, sn, outn) is on the left and the n side on the right. Each input
# device (5 um, 4 fingers) is drawn as two 2.5 um halves of 2 fingers, placed
# A B B A between dummies of the same finger, and LVS merges the halves.
dummy = device("pmos", 1.25, 0.13, 1, ["vdd", "vdd"], "vdd", "dummy")
pair_a = device("pmos", 2.5, 0.13, 2, ["tail", "xp", "tail"], "inp", "xminp")
pair_b = device("pmos", 2.5, 0.13, 2, ["tail", "xn", "tail"], "inn", "xminn")

latch_p = device("pmos", 1, 0.13, 1, ["xp", "lp"], "ln", "xmlpp")
latch_n = device("nmos", 0.5, 0.13, 1, ["vss", "lp"], "ln", "xmlnp")
reset_lp = device("nmos", 0.3, 0.13, 1, ["lp", "vss"], "clkb", "xmrlp")
reset_xp = device("nmos", 0.3, 0.13, 1, ["xp", "vss"], "clkb", "xmrxp")

inverter_p = device("pmos", 0.45, 0.13, 1, ["vdd", "sn"], "lp", "xmspn")
inverter_n = device("nmos", 0.3, 0.13, 1, ["vss", "sn"], "lp", "xmsnn")
nand_p1 = device("pmos", 0.45, 0.13, 1, ["outn", "vdd"], "sn", "xmqnp1")
nand_p2 = device("pmos", 0.45, 0.13, 1, ["vdd", "outn"], "outp", "xmqnp2")
nand_n1 = device("nmos", 0.6, 0.13, 1, ["qn", "outn"], "sn", "xmqnn1")
nand_n2 = device("nmos", 0.6, 0.13, 1, ["vss", "qn"], "outp", "xmqnn2")

ROWS = [
    ("P1", [mirror(dummy, "dummy_left"), pair_a, pair_b,
            mirror(pair_b, "xminn_right"), mirror(pair_a, "xminp_right"), dummy]),
    ("P2", [latch_p,
            device("pmos", 0.5, 0.5, 1, ["vdd", "tail"], "clkb", "xmtail"),
            dict(mirror(latch_p, "xmlpn"), strips=["ln", "xn"], gate="lp")]),
    ("P3", [nand_p2, nand_p1, inverter_p,
            device("pmos", 1.2, 0.13, 1, ["vdd", "clkb"], "clk", "xmclkp"),
            dict(inverter_p, strips=["sp", "vdd"], gate="ln", name="xmspp"),
            dict(nand_p1, strips=["vdd", "outp"], gate="sp", name="xmqpp1"),
            dict(nand_p2, strips=["outp", "vdd"], gate="outn", name="xmqpp2")]),
    ("N1", [latch_n, reset_lp, reset_xp,
            device("nmos", 0.3, 0.13, 1, ["vss", "tail"], "clkb", "xmrtail"),
            dict(reset_xp, strips=["vss", "xn"], name="xmrxn"),
            dict(reset_lp, strips=["vss", "ln"], name="xmrln"),
            dict(latch_n, strips=["ln", "vss"], gate="lp", name="xmlnn")]),
    ("N2", [nand_n2, nand_n1, inverter_n,
            device("nmos", 0.6, 0.13, 1, ["vss", "clkb"], "clk", "xmclkn"),
            dict(inverter_n, strips=["sp", "vss"], gate="ln", name="xmsnp"),
            dict(nand_n1, strips=["outp", "qp"], gate="sp", name="xmqpn1"),
            dict(nand_n2, strips=["qp", "vss"], gate="outn", name="xmqpn2")]),
]

# CHANNELS
# Tracks of each channel, top to bottom. Gate channels lie above their row,
# source and drain channels below it. "a|b" is one track split at x = 0, a
# on the left and b on the right, so the p and n sides are wired as exact
# mirror images. "a*" tracks of a channel all span the same width, and "a~2"
# is a second track of a that reaches only its columns.
GATE_TRACKS = {
    "P1": ["vdd", "inp*", "inn*"],
    "P2": ["vdd", "ln|lp", "clkb"],
    "P3": ["outp|outn", "sn|sp", "lp|ln", "clk"],
    "N1": ["ln|lp", "clkb"],
    "N2": ["outp|outn", "sn|sp", "lp|ln", "clk"],
}
DRAIN_TRACKS = {
    "P1": ["vdd", "xp*", "tail", "xn*", "vdd~2"],
    "P2": ["lp|ln", "xp|xn", "tail", "vdd"],
    "P3": ["sn|sp", "outn|outp", "clkb", "vdd"],
    "N1": ["lp|ln", "xp|xn", "tail", "vss"],
    "N2": ["sn|sp", "outn|outp", "qn|qp", "clkb", "vss"],
}
DEVICE_GAP = {"P1": 0.5}

# The input tracks lie 1.5 um apart and from the dummies' vdd track, with no
# shields. That takes about 1.8 fF off each top plate against vdd shields at
# 0.55 um, and adds 0.2 fF between the plates.
GATE_PITCH = {"P1": 1.5}

MIRROR = {"xp": "xn", "lp": "ln", "sn": "sp", "outn": "outp", "qn": "qp", "inp": "inn"}
MIRROR.update({n: p for p, n in MIRROR.items()})

# Column of each p-side net on the left, counted outwards from the devices.
# lp and outn also need a column on the right, which a Metal4 strap joins to
# the left one; the n side mirrors all of them. The columns are 1 um apart,
# as they run the height of the block and would otherwise load lp and ln
# with about 2 fF each.
COLUMNS = {"xp": [-0.5], "lp": [-1.5, 3.5], "sn": [-2.5], "outn": [-4.5, 5.5]}
SUPPLY_COLUMNS = {"vdd": 6.5, "vss": 7.5}
STRAPPED = ["outn", "lp", "ln", "outp"]


def place_rows(drawing):
    """Return each row's devices with their x, and the row's extent."""
    rows = {}
    for row, devices in ROWS:
        cells = []
        for spec in devices:
            params = {"w": f"{spec['w']}u", "l": f"{spec['l']}u", "ng": str(spec["ng"])}
            cell = drawing.layout.create_cell(spec["kind"], "SG13_dev", params)
            if cell is None:
                fail(f"the kit has no PCell {spec['kind']} for {spec['name']}")
            cells.append(cell)
        gap = DEVICE_GAP.get(row, 0.6)
        widths = [max(box[2] for box in drawing.shapes_of(cell, "Activ")) for cell in cells]
        x = -round((sum(widths) + gap * (len(cells) - 1)) / 2 / 0.005) * 0.005
        height = max(spec["w"] / spec["ng"] for spec in devices)
        rows[row] = {"left": x, "right": -x, "height": height}
        placed = []
        for spec, width in zip(devices, widths):
            placed.append((spec, x))
            x += width + gap
        rows[row]["placed"] = placed
        rows[row]["kind"] = devices[0]["kind"]
    return rows


def split(entry):
    """Left net, right net and whether the track spans the channel's width."""
    name = entry.split("~")[0].rstrip("*")
    if "|" in name:
        left, right = name.split("|")
        return left, right, False
    return name, name, entry.endswith("*")


def build(drawing):
    rows = place_rows(drawing)
    edge = max(row["right"] for row in rows.values()) + 0.4
    columns = {}
    for net, offsets in COLUMNS.items():
        columns[net] = [-(edge - x) if x < 0 else edge + x for x in offsets]
        columns[MIRROR[net]] = [-x for x in columns[net]]
    for net, offset in SUPPLY_COLUMNS.items():
        columns[net] = [-(edge + offset), edge + offset]
    columns.update({"clkb": [0.0], "tail": [-0.65, 0.65], "clk": [-1.3, 1.3]})
    rail_left = -(edge + 7.9)
    rail_right = edge + 7.9
    column_ys = {}      # (net, x) -> y of every via on that column

    # VERTICAL PLAN, top down
    tracks = {}         # (channel, entry) -> y
    y = 0.0
    ntap_top = y
    ntap_bottom = y - 0.5
    y = ntap_bottom - GAP
    row_y = {}
    for row, _ in ROWS:
        height = rows[row]["height"]
        gate = GATE_TRACKS[row]
        top_track = y - TRACK / 2
        for k, entry in enumerate(gate):
            tracks[("G" + row, entry)] = top_track - k * GATE_PITCH.get(row, PITCH)
        lowest = top_track - (len(gate) - 1) * GATE_PITCH.get(row, PITCH)
        base = lowest - 0.75 - height
        row_y[row] = base
        drain = DRAIN_TRACKS[row]
        for k, entry in enumerate(drain):
            tracks[("D" + row, entry)] = base - 0.45 - k * PITCH
        y = base - 0.45 - (len(drain) - 1) * PITCH - TRACK / 2 - GAP
        if row == "P3":
            well_tie = (y - 0.5, y)
            nwell_bottom = y - 0.64
            straps = {net: y - 1.2 - k * 1.0 for k, net in enumerate(STRAPPED)}
            y -= 1.4 + len(STRAPPED) * 1.0
    ptap_top = y
    ptap_bottom = y - 0.5

    def entry_of(channel, net, x):
        for (other, entry) in tracks:
            left, right, _ = split(entry)
            if other == channel and net == (left if x < 0 else right):
                return entry
        fail(f"no track for {net} at x = {x:.2f} in channel {channel}")

    # DEVICES
    stubs = {}          # (channel, entry, side) -> x of each stub
    for row, _ in ROWS:
        base = row_y[row]
        for spec, x in rows[row]["placed"]:
            params = {"w": f"{spec['w']}u", "l": f"{spec['l']}u", "ng": str(spec["ng"])}
            cell = drawing.pcell(spec["kind"], params, x, base)
            finger = spec["w"] / spec["ng"]
            metal = drawing.shapes_of(cell, "Metal1")
            gates = sorted({(box[0], box[2]) for box in drawing.shapes_of(cell, "GatPoly")})
            if len(metal) != spec["ng"] + 1 or len(gates) != spec["ng"]:
                fail(f"unexpected PCell shapes for {spec['name']}")

            # Source and drain strips down to their tracks
            for box, net in zip(metal, spec["strips"]):
                center = x + (box[0] + box[2]) / 2
                entry = entry_of("D" + row, net, center)
                track = tracks[("D" + row, entry)]
                drawing.rect("Metal1", x + box[0], base, x + box[2], track)
                drawing.via1(center, track)
                stubs.setdefault(("D" + row, entry, center < 0), []).append(center)

            # Gate strap and contact, then up to the gate track
            top = base + finger
            center = drawing.gate_strap(x, gates, top)
            entry = entry_of("G" + row, spec["gate"], center)
            track = tracks[("G" + row, entry)]
            drawing.rect("Metal1", center - 0.13, top + 0.27, center + 0.13, track)
            drawing.via1(center, track)
            stubs.setdefault(("G" + row, entry, center < 0), []).append(center)

        # One implant for the row, so neighbours leave no notch
        if rows[row]["kind"] == "pmos":
            drawing.rect("pSD", rows[row]["left"] - 0.18, base - 0.3,
                         rows[row]["right"] + 0.18, base + rows[row]["height"] + 0.3)

    # TRACKS
    # A full track takes the stubs of both sides and every column of its net,
    # a half track only those on its own side.
    spans = {}
    for (channel, entry), y in tracks.items():
        left, right, wide = split(entry)
        halves = [(left, True, None), (right, False, None)] if left != right else [(left, None, wide)]
        for net, side, _ in halves:
            xs = []
            for on_left in ((True, False) if side is None else (side,)):
                xs += stubs.get((channel, entry, on_left), [])
            for column in columns.get(net, []):
                if side is None or (column < 0) == side:
                    xs.append(column)
                    drawing.via2(column, y)
                    column_ys.setdefault((net, column), []).append(y)
            if not xs:
                fail(f"track {entry} in channel {channel} connects nothing")
            if side is True and max(xs) > -0.3 or side is False and min(xs) < 0.3:
                fail(f"half track {net} in channel {channel} reaches the middle")
            spans[(channel, entry, net)] = (min(xs), max(xs), y)

    for (channel, entry), y in tracks.items():
        left, right, wide = split(entry)
        if wide:
            group = [spans[(channel, other, split(other)[0])] for (c, other) in tracks
                     if c == channel and split(other)[2]]
            spans[(channel, entry, left)] = (min(g[0] for g in group), max(g[1] for g in group), y)
        for net in {left, right}:
            low, high, _ = spans[(channel, entry, net)]
            spans[(channel, net)] = spans[(channel, entry, net)]
            middle = (low + high) / 2
            half = max((high - low) / 2 + TRACK / 2, 0.25)
            drawing.rect("Metal2", middle - half, y - TRACK / 2, middle + half, y + TRACK / 2)

    # STRAPS
    # Metal4 joins the two columns of each cross-coupled net between the wells
    for net, y in straps.items():
        xs = columns[net]
        for x in xs:
            drawing.via3(x, y)
            column_ys.setdefault((net, x), []).append(y)
        drawing.rect("Metal4", min(xs) - TRACK / 2, y - TRACK / 2, max(xs) + TRACK / 2, y + TRACK / 2)

    # SUPPLY RAILS
    # Well ties along the top and the bottom of the well, substrate tie along
    # the bottom, all full width
    for y1, y2, net, implant in ((ntap_bottom, ntap_top, "vdd", False), (*well_tie, "vdd", False),
                                 (ptap_bottom, ptap_top, "vss", True)):
        drawing.rect("Activ", rail_left, y1 + 0.1, rail_right, y2 - 0.1)
        if implant:
            drawing.rect("pSD", rail_left - 0.1, y1, rail_right + 0.1, y2)
        drawing.rect("Metal1", rail_left + 0.02, y1 + 0.09, rail_right - 0.02, y2 - 0.09)
        count = int((rail_right - rail_left - 0.3) / 0.36)
        start = (rail_left + rail_right) / 2 - (count - 1) * 0.36 / 2
        for i in range(count):
            drawing.square("Cont", start + i * 0.36, (y1 + y2) / 2, 0.16)
        for column in columns[net]:
            drawing.via1(column, (y1 + y2) / 2, pad=0.38)
            drawing.via2(column, (y1 + y2) / 2)
            column_ys.setdefault((net, column), []).append((y1 + y2) / 2)
    drawing.rect("NWell", rail_left - 0.3, nwell_bottom, rail_right + 0.3, ntap_top + 0.14)

    # INTEGRATION CAPACITORS
    # Mirrored about x = 0, each centred under its own column. The top plate
    # reaches its column through a TopMetal1 strap and a via stack above the
    # bottom plate.
    plate_top = ptap_bottom - 0.8
    for net in ("xp", "xn"):
        x = columns[net][0]
        mim_top = plate_top - 0.6
        drawing.pcell("cmim", {"w": "4.5u", "l": "4.5u"}, x - 2.25, mim_top - 4.5)
        pad = plate_top + 0.61
        drawing.square("Metal5", x, pad, 0.62)
        drawing.square("TopVia1", x, pad, 0.42)
        drawing.rect("TopMetal1", x - 0.82, mim_top - 0.36 - 0.5, x + 0.82, pad + 0.63)
        drawing.via4(x, pad)
        drawing.via3(x, pad)
        column_ys.setdefault((net, x), []).append(pad)

        # Bottom plate to the vss column on its own side
        side = -1 if x < 0 else 1
        vss = [c for c in columns["vss"] if c * side > 0][0]
        middle = mim_top - 2.25
        drawing.rect("Metal5", x, middle - 0.3, vss + side * 0.145, middle + 0.3)
        drawing.via4(vss, middle)
        drawing.via3(vss, middle)
        column_ys.setdefault(("vss", vss), []).append(middle)

    # COLUMNS
    for (net, x), ys in column_ys.items():
        if len(ys) < 2:
            fail(f"column {net} at x = {x:.2f} connects nothing")
        drawing.rect("Metal3", x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2, max(ys) + TRACK / 2)

    # LABELS
    # Ports on Metal2 pins, and the inner nets that benches probe as text
    ports = {"inp": "GP1", "inn": "GP1", "clk": "GP3", "outp": "DP3", "outn": "DP3",
             "vdd": "DP1", "vss": "DN1"}
    for net, channel in ports.items():
        low, high, y = spans[(channel, net)]
        x = round((low + high) / 2 / 0.005) * 0.005
        drawing.rect("Metal2.pin", x - 0.1, y - TRACK / 2, x + 0.1, y + TRACK / 2)
        drawing.text("Metal2.pin", net, x, y)
    for net in ("lp", "ln", "xp", "xn"):
        low, high, y = spans[("DP2", net)]
        drawing.text("Metal2.text", net, (low + high) / 2, y)


def main():
    load_kit(fail)
    drawing = Drawing("comparator", fail)
    build(drawing)
    drawing.write(OUTPUT)


if __name__ == "__main__":
    main()
