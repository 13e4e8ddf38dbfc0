"""Draw the sampler from the kit's PCells and write build/gds/sampler.gds."""

import os

from kit import TRACK, Drawing, failure, load_kit

OUTPUT = os.environ.get("OUTPUT", "build/gds/sampler.gds")
ISOLBOXES = os.path.splitext(OUTPUT)[0] + "_isolbox.spice"
fail = failure("sampler")

PITCH = 0.8       # track pitch in a channel, wide to keep the gate nets light
GAP = 0.7         # between devices in a row, so neighbouring pSD stays 0.31 apart
BOX_GAP = 3.0     # beside an isolated well, for nBuLay to other NWell (2.2 um)
ROW_GAP = 1.0     # between the channels of two rows
BOX_MARGIN = 0.6  # from an isolated well's edge to the devices inside (nmosi.b)
RING = 1.05       # isolbox ring width outside its inner well


def snap(value):
    return round(value / 0.005) * 0.005


def mos(kind, w, l, strips, gate, name, ng=1):
    return {"kind": kind, "w": w, "l": l, "ng": ng, "strips": strips, "gate": gate, "name": name}


def tap(kind, net):
    return {"kind": kind, "strips": [net], "name": f"{kind}_{net}"}


def box(net, devices, name, w, l):
    """An isolated p-well; w and l are the schematic's, grown where the devices need more."""
    return {"kind": "isolbox", "net": net, "devices": devices, "name": name, "w": w, "l": l}


# DEVICES
# Each row holds a centre group on the axis and a side group, listed from
# the axis outwards. The side group is drawn for xp on the left and mirrored
# for xn on the right. Side nets are named locally (gate becomes xp_gate or
# xn_gate, vin and top become vinp or vinn and topp or topn).
SIDE_NETS = ("gate", "boot", "well", "control", "middle", "vin", "top")

CENTRE = {
    "P": [tap("ntap", "vdd"),
          mos("pmos", 1.2, 0.13, ["vdd", "sampleb"], "sample", "xinvp"),
          mos("pmos", 0.6, 1.0, ["vdd", "late1"], "sampleb", "xd1p"),
          mos("pmos", 0.6, 1.0, ["vdd", "late2"], "late1", "xd2p"),
          mos("pmos", 0.6, 0.5, ["vdd", "late3"], "late2", "xd3p"),
          mos("pmos", 0.6, 0.5, ["vdd", "late4"], "late3", "xd4p"),
          mos("pmos", 0.15, 0.13, ["vdd", "release"], "late2", "xrelp"),
          mos("pmos", 1.2, 0.13, ["vdd", "pump"], "late4", "xpumpp")],
    "N": [tap("ptap", "vss"),
          mos("nmos", 0.6, 0.13, ["vss", "sampleb"], "sample", "xinvn"),
          mos("nmos", 0.3, 1.0, ["vss", "late1"], "sampleb", "xd1n"),
          mos("nmos", 0.3, 1.0, ["vss", "late2"], "late1", "xd2n"),
          mos("nmos", 0.3, 0.5, ["vss", "late3"], "late2", "xd3n"),
          mos("nmos", 0.3, 0.5, ["vss", "late4"], "late3", "xd4n"),
          mos("nmos", 0.6, 0.13, ["vss", "pump"], "late4", "xpumpn")],
    # xpd of both sides sits in the negative well, mirrored about the axis
    "I": [box("neg", [mos("nmos", 1.0, 0.13, ["xp_middle", "neg"], "sampleb", "xp.xpd"),
                      mos("nmos", 0.15, 0.13, ["release", "neg"], "late2", "xreln"),
                      tap("ptap", "neg"),
                      mos("nmos", 2.0, 0.13, ["neg", "vss"], "release", "xclamp"),
                      dict(mos("nmos", 1.0, 0.13, ["neg", "xn_middle"], "sampleb", "xn.xpd"),
                           mirrored=True)], "xnegbox", 6.0, 4.0)],
}

SIDE = {
    "P": [mos("pmos", 1.0, 0.13, ["vdd", "boot"], "gate", "xchg"),
          mos("pmos", 0.2, 0.13, ["boot", "gate"], "control", "xon"),
          mos("pmos", 0.5, 0.13, ["control", "boot"], "gate", "xoff"),
          tap("ntap", "boot")],
    "N": [mos("nmos", 0.5, 0.13, ["vss", "well"], "sampleb", "xwelldn"),
          mos("nmos", 2.0, 0.13, ["well", "control"], "sample", "xlink"),
          tap("ptap", "vss")],
    "I": [box("middle", [mos("nmos", 1.0, 0.13, ["middle", "gate"], "vdd", "xcas"),
                         tap("ptap", "middle")], "xmidbox", 5.0, 5.0),
          box("well", [mos("nmos", 0.5, 0.13, ["well", "control"], "gate", "xhold"),
                       mos("nmos", 1.0, 0.13, ["vin", "well"], "gate", "xin"),
                       mos("nmos", 5.0, 0.13, ["vin", "top", "vin"], "gate", "xsw", ng=2),
                       tap("ptap", "well")], "xwellbox", 7.0, 5.0)],
}

# CHANNELS
# Tracks of each channel, nearest to the row first. A track may carry
# several nets whose spans do not meet. gate, control and well never lie
# next to each other, because their coupling stalls the switch's turn-on.
GATE_TRACKS = {
    "P": [["sample"], ["sampleb"], ["late1", "gate"], ["late2"], ["late3", "control"], ["late4"]],
    "N": [["sample"], ["sampleb"], ["late1"], ["late2"], ["late3"], ["late4"]],
    "I": [["sampleb"], ["late2", "gate"], ["release"], ["vdd"]],
}
DRAIN_TRACKS = {
    "P": [["vdd"], ["sampleb"], ["late1", "boot"], ["late2"], ["late3", "gate"], ["late4"],
          ["release", "control"], ["pump"]],
    "N": [["vss"], ["sampleb"], ["late1", "well"], ["late2"], ["late3", "control"], ["late4"],
          ["pump"]],
    "I": [["neg", "vin"], ["vdd"], ["release", "control"], ["vss"], ["well"], ["middle"],
          ["gate"]],
}

# Capacitors as (name, top plate, bottom plate, side). The side ones are
# listed from the axis outwards.
SIDE_CAPS = [("xboot", "boot", "well", 14.0), ("xres", "vin", "vss", 18.0)]
NEG_CAP = ("xnegcap", "neg", "vss", 24.0)
PUMP_CAP = ("xpump", "neg", "pump", 12.0)
CAP_GAP = 2.0


def side_name(net, prefix):
    if net in ("vin", "top"):
        return net + ("p" if prefix == "xp" else "n")
    if net in SIDE_NETS:
        return f"{prefix}_{net}"
    return net


def finger(item):
    if item["kind"] == "isolbox":
        return max(finger(device) for device in item["devices"])
    if item["kind"] in ("ntap", "ptap"):
        return 0.7
    return item["w"] / item["ng"]


def item_width(drawing, item):
    if item["kind"] in ("ntap", "ptap"):
        return 0.36
    if item["kind"] == "isolbox":
        inner = group_width(drawing, item["devices"]) + 2 * BOX_MARGIN
        return snap(max(inner + 2 * RING, item["l"]))
    params = {"w": f"{item['w']}u", "l": f"{item['l']}u", "ng": str(item["ng"])}
    cell = drawing.cell(item["kind"], params)
    return max(box[2] for box in drawing.shapes_of(cell, "Activ"))


def gap(first, second):
    return BOX_GAP if "isolbox" in (first["kind"], second["kind"]) else GAP


def group_width(drawing, items):
    return sum(item_width(drawing, item) for item in items) \
        + sum(gap(a, b) for a, b in zip(items, items[1:]))


class Plan:
    """Stubs, columns and tracks, collected in true coordinates."""

    def __init__(self):
        self.stubs = {}        # (band, net) -> x of each via1
        self.columns = {}      # (net, x) -> y of each via on that column
        self.tracks = {}       # (band, net) -> y
        self.pins = {}         # net -> (x, y) of a pin on its device

    def stub(self, drawing, band, net, x):
        self.stubs.setdefault((band, net), []).append(drawing.sign * x)

    def column_via(self, net, x, y):
        self.columns.setdefault((net, round(x, 3)), []).append(y)


def draw_device(drawing, plan, spec, x, base, row, names):
    """Draw one transistor or tap with its left edge at x and its stubs."""
    drain_band, gate_band = "D" + row, "G" + row
    if spec["kind"] in ("ntap", "ptap"):
        height = 0.7
        drawing.rect("Activ", x, base, x + 0.36, base + height)
        if spec["kind"] == "ptap":
            drawing.rect("pSD", x - 0.18, base - 0.18, x + 0.54, base + height + 0.18)
        for k in range(2):
            drawing.square("Cont", x + 0.18, base + 0.15 + k * 0.35, 0.16)
        drawing.rect("Metal1", x + 0.1, base, x + 0.26, base + height)
        net = names(spec["strips"][0])
        track = plan.tracks[(drain_band, net)]
        drawing.rect("Metal1", x + 0.1, base + 0.1, x + 0.26, track)
        drawing.via1(x + 0.18, track)
        plan.stub(drawing, drain_band, net, x + 0.18)
        return

    params = {"w": f"{spec['w']}u", "l": f"{spec['l']}u", "ng": str(spec["ng"])}
    mirrored = spec.get("mirrored", False)
    width = item_width(drawing, spec)
    if mirrored:
        drawing.sign = -drawing.sign
        cell = drawing.pcell(spec["kind"], params, -x - width, base)
        drawing.sign = -drawing.sign
    else:
        cell = drawing.pcell(spec["kind"], params, x, base)
    metal = drawing.shapes_of(cell, "Metal1")
    gates = sorted({(box[0], box[2]) for box in drawing.shapes_of(cell, "GatPoly")})
    if len(metal) != spec["ng"] + 1 or len(gates) != spec["ng"]:
        fail(f"unexpected PCell shapes for {spec['name']}")
    if mirrored:
        metal = [(width - b[2], b[1], width - b[0], b[3]) for b in reversed(metal)]
        gates = [(width - g[1], width - g[0]) for g in reversed(gates)]

    # Source and drain strips down to their tracks. The plate leaves on a
    # Metal2 pin over its own strip, so no vin track runs under it.
    for box, local in zip(metal, spec["strips"]):
        net = names(local)
        center = x + (box[0] + box[2]) / 2
        if local == "top":
            middle = base + (box[1] + box[3]) / 2
            drawing.via1(center, middle)
            drawing.rect("Metal2", center - TRACK / 2, middle - 0.3, center + TRACK / 2, middle + 0.3)
            plan.pins[net] = (drawing.sign * center, middle)
            continue
        track = plan.tracks.get((drain_band, net))
        if track is None:
            fail(f"no track for {net} below row {row}")
        drawing.rect("Metal1", x + box[0], base + box[3], x + box[2], track)
        drawing.via1(center, track)
        plan.stub(drawing, drain_band, net, center)

    # Gate strap and contact, then up to the gate track. Under 0.3 um the
    # source and drain pads stand above the channel.
    top = base + max(finger(spec), max(box[3] for box in drawing.shapes_of(cell, "Activ")))
    center = drawing.gate_strap(x, gates, top)
    net = names(spec["gate"])
    track = plan.tracks.get((gate_band, net))
    if track is None:
        fail(f"no track for {net} above row {row}")
    drawing.rect("Metal1", center - 0.13, top + 0.27, center + 0.13, track)
    drawing.via1(center, track)
    plan.stub(drawing, gate_band, net, center)


def draw_group(drawing, plan, items, x, base, row, names, boxes):
    """Draw a row's group from x rightwards."""
    for k, item in enumerate(items):
        width = item_width(drawing, item)
        if item["kind"] == "isolbox":
            inner_left = x + RING
            inner_bottom = base - BOX_MARGIN
            needed = finger(item) + 0.55 + 2 * BOX_MARGIN + 2 * RING
            well_width = snap(max(needed, item["w"]))
            drawing.pcell("isolbox", {"w": f"{well_width:.3f}u", "l": f"{width:.3f}u"},
                          inner_left, inner_bottom)
            if drawing.sign > 0:
                boxes.append((item["name"], names(item["net"]), well_width, width))

            # Ring tie to vdd on the ring's outer side, at the vdd track, and
            # contacts up both sides of the ring for LU.d
            ring_x = inner_left - 0.525
            track = plan.tracks[("D" + row, "vdd")]
            drawing.square("Cont", ring_x, track, 0.16)
            drawing.via1(ring_x, track)
            plan.stub(drawing, "D" + row, "vdd", ring_x)
            low = inner_bottom - 0.525
            high = inner_bottom + well_width - 2 * RING + 0.525
            count = int((high - low) / 2.5) + 1
            for side_x in (ring_x, inner_left + width - 2 * RING + 0.525):
                for n in range(count + 1):
                    ring_y = snap(low + n * (high - low) / count)
                    if side_x == ring_x and abs(ring_y - track) < 0.5:
                        continue
                    drawing.square("Cont", side_x, ring_y, 0.16)
                    drawing.square("Metal1", side_x, ring_y, 0.32)

            inside = inner_left + BOX_MARGIN
            devices = item["devices"]
            for n, device in enumerate(devices):
                draw_device(drawing, plan, device, inside, base, row, names)
                if n + 1 < len(devices):
                    inside += item_width(drawing, device) + gap(device, devices[n + 1])
        else:
            draw_device(drawing, plan, item, x, base, row, names)
        if k + 1 < len(items):
            x += width + gap(item, items[k + 1])


def build(drawing):
    plan = Plan()
    boxes = []
    rows = ["P", "N", "I"]

    # VERTICAL PLAN, top down
    bases = {}
    y = 0.0
    for row in rows:
        height = max(finger(item) for item in CENTRE[row] + SIDE[row])
        gate = GATE_TRACKS[row]
        top_track = y - TRACK / 2
        for k, nets in enumerate(gate):
            for net in nets:
                plan.tracks[("G" + row, net)] = top_track - (len(gate) - 1 - k) * PITCH
        lowest = top_track - (len(gate) - 1) * PITCH
        base = lowest - 0.75 - height
        bases[row] = base
        drain = DRAIN_TRACKS[row]
        for k, nets in enumerate(drain):
            for net in nets:
                plan.tracks[("D" + row, net)] = base - 0.45 - k * PITCH
        y = base - 0.45 - (len(drain) - 1) * PITCH - TRACK / 2 - ROW_GAP
    bottom_of_rows = y

    # Side nets get a copy of each track for both sides
    for (band, net), track in list(plan.tracks.items()):
        if net in SIDE_NETS:
            del plan.tracks[(band, net)]
            plan.tracks[(band, side_name(net, "xp"))] = track
            plan.tracks[(band, side_name(net, "xn"))] = track

    # CENTRE GROUPS
    drawing.sign = 1
    side_start = {}
    for row in rows:
        width = group_width(drawing, CENTRE[row])
        left = snap(-width / 2)
        draw_group(drawing, plan, CENTRE[row], left, bases[row], row, lambda net: net, boxes)
        side_start[row] = -left + (BOX_GAP if row == "I" else 2.0)
        if row == "P":
            drawing.rect("NWell", left - 0.31, bases[row] - 0.31, -left + 0.31,
                         bases[row] + finger(CENTRE[row][1]) + 0.31)

    # SIDE GROUPS
    # Drawn for xp on the left and mirrored for xn on the right
    for prefix, sign in (("xp", 1), ("xn", -1)):
        drawing.sign = sign

        def names(net, prefix=prefix):
            return side_name(net, prefix)

        for row in rows:
            items = list(reversed(SIDE[row]))
            width = group_width(drawing, items)
            x = -side_start[row] - width
            draw_group(drawing, plan, items, x, bases[row], row, names, boxes)
            if row == "P":
                # One NWell at boot under the three PMOS and their tie
                height = max(finger(item) for item in items)
                drawing.rect("NWell", x - 0.31, bases[row] - 0.31, -side_start[row] + 0.31,
                             bases[row] + height + 0.31)
    drawing.sign = 1

    # CAPACITORS
    # One row below the devices, mirrored, with the negative bias reservoir
    # on the axis and the pump capacitor below it. Each plate leaves upwards,
    # the top plate through a TopMetal1 strap and a via stack and the bottom
    # plate through a Metal5 tab, to the column of its net.
    mim_top = bottom_of_rows - 3.0

    def cap(top_net, bottom_net, size, left, top_x, bottom_x, mim_upper):
        drawing.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"}, left, mim_upper - size)
        if top_x is not None:
            pad = mim_upper + 1.21
            drawing.square("Metal5", top_x, pad, 0.62)
            drawing.square("TopVia1", top_x, pad, 0.42)
            drawing.rect("TopMetal1", top_x - 0.82, mim_upper - 1.0, top_x + 0.82, pad + 0.63)
            drawing.via4(top_x, pad)
            drawing.via3(top_x, pad)
            plan.column_via(top_net, drawing.sign * top_x, pad)
        tab = mim_upper + 1.3
        drawing.rect("Metal5", bottom_x - 0.3, mim_upper, bottom_x + 0.3, tab + 0.3)
        drawing.via4(bottom_x, tab)
        drawing.via3(bottom_x, tab)
        plan.column_via(bottom_net, drawing.sign * bottom_x, tab)

    column_x = {}

    def add_column(net, x):
        column_x.setdefault(net, []).append(round(x, 3))

    half = NEG_CAP[3] / 2
    cap(NEG_CAP[1], NEG_CAP[2], NEG_CAP[3], -half, -4.0, 6.0, mim_top)
    pump_top = mim_top - NEG_CAP[3] - 3.0
    cap(PUMP_CAP[1], PUMP_CAP[2], PUMP_CAP[3], -PUMP_CAP[3] / 2, None, 0.6, pump_top)
    # The pump's top plate joins the reservoir's directly on TopMetal1
    drawing.rect("TopMetal1", -3.0, pump_top - 1.0, -1.0, mim_top - NEG_CAP[3] + 1.0)
    for net, x in {"neg": -4.0, "vss": 6.0, "pump": 0.6, "late1": -2.4, "late2": -1.8,
                   "late3": -1.2, "late4": 1.2, "release": 1.8}.items():
        add_column(net, x)
    add_column("vss", -6.0)

    for prefix, sign in (("xp", 1), ("xn", -1)):
        drawing.sign = sign
        right = -half - 0.6 - CAP_GAP
        for _, top_net, bottom_net, size in SIDE_CAPS:
            left = right - size
            top_x = snap(left + size - 2.0)
            bottom_x = snap(left + size - 5.0)
            cap(side_name(top_net, prefix), side_name(bottom_net, prefix), size, left,
                top_x, bottom_x, mim_top)
            add_column(side_name(top_net, prefix), sign * top_x)
            add_column(side_name(bottom_net, prefix), sign * bottom_x)
            right = left - 1.2 - CAP_GAP
    drawing.sign = 1

    # COLUMNS
    # Nets without a capacitor stand at the middle of their own stubs, so the
    # tracks stay short. The switch's track start fails at slow once its gate
    # and control carry about 20 fF of wiring (doc/design_notes.rst).
    def place(net, xs, spacing=0.6):
        start = snap(sum(xs) / len(xs))
        taken = [x for others in column_x.values() for x in others]
        for step in range(100):
            for x in (start + step * 0.6, start - step * 0.6):
                if all(abs(x - other) >= spacing for other in taken) \
                        and all(abs(-x - other) >= spacing for other in taken):
                    add_column(net, round(x, 3))
                    return x
        fail(f"no room for the column of {net}")

    for net in ("sample", "sampleb"):
        place(net, [x for (band, other), xs in plan.stubs.items() if other == net for x in xs
                    if abs(x) < 8])
    for local, spacing in (("gate", 2.4), ("control", 2.4), ("vdd", 0.6)):
        net = side_name(local, "xp")
        xs = [x for (band, other), stubs in plan.stubs.items() if other == net for x in stubs
              if x < 0]
        x = place(net, xs, spacing)
        add_column(side_name(local, "xn"), round(-x, 3))

    # Every band where a column's net has a track gets a via
    for net, xs in column_x.items():
        for x in xs:
            for (band, other), y in plan.tracks.items():
                if other == net:
                    drawing.via2(x, y)
                    plan.column_via(net, x, y)
                    plan.stubs.setdefault((band, net), []).append(x)

    seen = sorted((x, net) for (net, x) in plan.columns)
    for (x1, net1), (x2, net2) in zip(seen, seen[1:]):
        if net1 != net2 and x2 - x1 < 0.59:
            fail(f"columns {net1} and {net2} at x = {x1:.2f} and {x2:.2f} are too close")
    for (net, x), ys in plan.columns.items():
        if len(ys) < 2:
            fail(f"column {net} at x = {x:.2f} connects nothing")
        drawing.rect("Metal3", x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2, max(ys) + TRACK / 2)

    # TRACKS
    spans = {}
    for (band, net), y in plan.tracks.items():
        xs = plan.stubs.get((band, net), [])
        if not xs:
            continue
        low, high = min(xs), max(xs)
        middle = (low + high) / 2
        half_length = max((high - low) / 2 + TRACK / 2, 0.25)
        low, high = snap(middle - half_length), snap(middle + half_length)
        spans[(band, net)] = (low, high, y)
        drawing.rect("Metal2", low, y - TRACK / 2, high, y + TRACK / 2)
    by_y = {}
    for (band, net), (low, high, y) in spans.items():
        by_y.setdefault(round(y, 3), []).append((low, high, net))
    for y, pieces in by_y.items():
        pieces.sort()
        for (low1, high1, net1), (low2, high2, net2) in zip(pieces, pieces[1:]):
            if low2 - high1 < 0.3:
                fail(f"tracks {net1} and {net2} meet at y = {y:.2f}")

    # LABELS
    # Ports on Metal2 pins, and the inner nets that benches probe as text
    ports = {"vinp": "DI", "vinn": "DI", "topp": None, "topn": None, "sample": "GN",
             "vdd": "DP", "vss": "DN"}
    for net, band in ports.items():
        if band is None:
            x, y = plan.pins[net]
        else:
            low, high, y = spans[(band, net)]
            x = snap((low + high) / 2)
        drawing.rect("Metal2.pin", x - 0.1, y - TRACK / 2, x + 0.1, y + TRACK / 2)
        drawing.text("Metal2.pin", net, x, y)
        drawing.text("Metal2.text", net, x, y)
    for prefix in ("xp", "xn"):
        for net, band in (("gate", "GI"), ("boot", "DP"), ("control", "DN"), ("well", "DN"),
                          ("middle", "DI")):
            low, high, y = spans[(band, f"{prefix}_{net}")]
            # Named as the schematic's hierarchy, so probes such as
            # v(xsampler.xp.gate) read the extracted netlist too
            name = f"{prefix}.{net}"
            drawing.text("Metal2.text", name, snap((low + high) / 2), y)
    for net, band in (("neg", "DI"), ("sampleb", "GN")):
        low, high, y = spans[(band, net)]
        drawing.text("Metal2.text", net, snap((low + high) / 2), y)
    return boxes


def main():
    load_kit(fail)
    drawing = Drawing("sampler", fail, via1_metal1=0.31)
    boxes = build(drawing)
    drawing.write(OUTPUT)

    # Magic extracts no isolbox, so the extraction adds these lines
    with open(ISOLBOXES, "w") as lines:
        for name, net, width, length in boxes:
            for prefix in (("xp", "xn") if net.startswith("xp_") else ("",)):
                inner = net.replace("xp_", f"{prefix}.") if prefix else net
                instance = f"{prefix}_{name}" if prefix else name
                lines.write(f"X{instance} {inner} vdd vss isolbox w={width:.3f}u l={length:.3f}u\n")
    print(f"wrote {ISOLBOXES}")


if __name__ == "__main__":
    main()
