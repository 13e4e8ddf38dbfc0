"""Place the drawn analog blocks and the kit's buffers, join them, and write build/gds/sar_core.gds."""

import os

import pya

from kit import TRACK, Drawing, failure

OUTPUT = os.environ.get("OUTPUT", "build/gds/sar_core.gds")
BLOCKS = os.environ.get("BLOCKS", os.path.dirname(OUTPUT) or ".")
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "gds", "sg13g2_stdcell.gds")
fail = failure("sar_core")

SAMPLER_GAP = 1.0     # above the CDAC's ring
COMPARATOR_GAP = 1.2  # below the CDAC, room for the MSB lines' jog
CHANNEL_GAP = 1.0     # from a block to the bottom-plate channel
CHANNEL_PITCH = 0.5
WIRE = 0.2
BUFFER_GAP = 1.5      # driver to the buffer row
JOG_CLEARANCE = 2.2   # MSB lines outside the comparator's box
SHEET_MARGIN = 1.0    # TopVia2 centre inside the sheet, over its 0.5 um enclosure
STUB = 1.32           # sampler plate pin to a spot clear of its Metal3
ON_VIA = 0.29         # a pad that encloses its via by 0.05 on every side
TRUNK = 1.0
TRUNK_MARGIN = 2.66   # CDAC edge to the vss trunk; vdd runs 2 um further out

# The buffers of circuits/sar_core.spice: instance, input net, output net
DATA_BUFFERS = [(f"xbd{bit}", f"dac{bit}", f"d{bit}") for bit in range(10)]
CELL_WIDTH = 1.92     # sg13g2_buf_1, four sites
SITE = 0.48
ROW_HEIGHT = 3.78
RAIL = 0.44
ON_PIN = {"Metal1": 0.19}  # the via's Metal1 is the kit cell's pin, which encloses it
SLOTS = {9: 0, 8: -1, 7: 1, 6: -2, 5: 2, 4: -3, 3: 3, 2: -4, 1: 4, 0: -5}  # from the MSB's input outwards


def on_grid(value):
    return round(value / 0.005) * 0.005


def over_sheet(sheet, x, plate):
    if not sheet.left + SHEET_MARGIN <= x <= sheet.right - SHEET_MARGIN:
        fail(f"the {plate} wire at x = {x:.3f} does not reach the CDAC's sheet")


def through_gap(core, plate, x, y1, y2):
    """A top-plate wire must cross the CDAC's ring where its TopMetal1 band has a gap."""
    dbu = core.drawing.layout.dbu
    span = pya.Region(pya.DBox(x - 1.0, y1, x + 1.0, y2).to_itype(dbu))
    if not (span & core.blocks["TopMetal1"]).is_empty():
        fail(f"the {plate} wire at x = {x:.3f} crosses the CDAC's ring outside its gap")


class Block:
    """A cell read from a GDS file into the core, with its ports taken from its labels.

    Port labels come out of the copy, so that the core names each joined net
    once. Other labels are kept for the top cell under their path in the
    schematic, written as signoff names the nets of a flat extraction
    (xsampler/xp/boot becomes xsampler_xp_boot), which is what it turns a
    probe such as v(xcore.xsampler.xp.boot) into."""

    def __init__(self, drawing, path, name, instance=None):
        if not os.path.exists(path):
            fail(f"{path} is missing, run make first")
        source = pya.Layout()
        source.read(path)
        cell = source.cell(name)
        if cell is None:
            fail(f"{path} has no cell {name}")
        self.drawing = drawing
        self.name = name
        self.cell = drawing.layout.create_cell(name)
        self.cell.copy_tree(cell)
        self.box = self.cell.dbbox()

        layout = drawing.layout
        texts = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    texts.append((info, shape))
        pinned = {shape.text_string for info, shape in texts if info.datatype == 2}
        self.pins = {}
        self.inner = []
        for info, shape in texts:
            text = shape.text_string
            # A cell with no pin layer text (a kit cell) has only port labels
            port = text in pinned or not pinned
            if port and (info.datatype == 2 or not pinned):
                self.pins.setdefault(text, []).append((info.layer, shape.dtext.x, shape.dtext.y))
            elif not port:
                self.inner.append((layout.layer(info), f"{instance}_{text.replace('.', '_')}", shape.dtext))
            shape.delete()

    def place(self, trans, instance):
        """An instance, and its inner labels moved up into the top cell.

        Magic names a net by a label in a subcell with the subcell's own
        instance path, so the labels that benches probe are in the top cell."""
        top = self.drawing.top
        top.insert(pya.DCellInstArray(self.cell.cell_index(), trans))
        for index, name, text in self.inner:
            top.shapes(index).insert(pya.DText(name, trans * text.trans))
        return Placement(self, trans, instance)


class Placement:
    def __init__(self, block, trans, instance):
        self.block = block
        self.trans = trans
        self.instance = instance
        self.box = block.box.transformed(trans)

    def pin(self, name, which=0):
        pins = self.block.pins.get(name, [])
        if len(pins) <= which:
            fail(f"{self.instance} ({self.block.name}) has no pin {name}")
        layer, x, y = pins[which]
        point = self.trans * pya.DPoint(x, y)
        return on_grid(point.x), on_grid(point.y)

    def region(self, metal):
        drawing = self.block.drawing
        index = drawing.index[metal]
        trans = self.trans.to_itype(drawing.layout.dbu)
        return pya.Region(self.block.cell.begin_shapes_rec(index)).transformed(trans)

    def shape_at(self, metal, x, y):
        """The box of this block's merged metal under (x, y)."""
        dbu = self.block.drawing.layout.dbu
        point = pya.Point(round(x / dbu), round(y / dbu))
        for polygon in self.region(metal).merged().each():
            if polygon.inside(point):
                return polygon.bbox().to_dtype(dbu)
        fail(f"{self.instance} has no {metal} at ({x:.3f}, {y:.3f})")

    def drop(self, name):
        """The lower end of the Metal3 that leaves a Metal2 port downwards."""
        x, y = self.pin(name)
        dbu = self.block.drawing.layout.dbu
        track = pya.Region(self.shape_at("Metal2", x, y).to_itype(dbu))
        vias = self.region("Via2") & track
        drops = [p.bbox().to_dtype(dbu) for p in self.region("Metal3").merged().each()
                 if not (pya.Region(p) & vias).is_empty()]
        if not drops:
            fail(f"{self.instance} has no Metal3 from its {name} track")
        lowest = min(drops, key=lambda box: (round(box.bottom, 3), box.center().x))
        return on_grid(lowest.center().x), on_grid(lowest.bottom)


class Core:
    """Straight wires and via stacks, each checked against the blocks' own metal."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.blocks = {}
        self.trunks = {}

    def freeze(self):
        """The blocks' metal as placed, before any wire of the core."""
        top = self.drawing.top
        self.blocks = {metal: pya.Region(top.begin_shapes_rec(self.drawing.index[metal])).merged()
                       for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                     "TopMetal1", "TopMetal2")}

    def clear(self, metal, box, touching=()):
        dbu = self.drawing.layout.dbu
        shape = pya.Region(pya.DBox(*box).to_itype(dbu))
        for x, y in touching:
            shape -= pya.Region(pya.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5).to_itype(dbu))
        if not (shape & self.blocks[metal]).is_empty():
            fail(f"{metal} at {tuple(round(v, 3) for v in box)} meets a block's metal")

    def wire(self, metal, x1, y1, x2, y2, width=WIRE, touching=()):
        if x1 != x2 and y1 != y2:
            fail(f"{metal} wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        half = width / 2
        box = (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        self.clear(metal, box, touching)
        self.drawing.rect(metal, *box)

    def stack(self, x, y, bottom, top, pads=None):
        """Vias up from bottom, whose pad lands on metal; every pad above it must be clear."""
        from kit import METALS, PADS
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        sizes = dict(PADS, **(pads or {}))
        for metal in levels[1:]:
            half = sizes[metal] / 2
            self.clear(metal, (x - half, y - half, x + half, y + half))
        self.drawing.stack(x, y, bottom, top, pads)

    def tap(self, net, side, y):
        self.trunks.setdefault((net, side), []).append(y)

    def to_trunk(self, net, side, metal, x, y):
        """A straight wire from (x, y) out to the net's trunk on this side."""
        trunk_x = side * self.trunk_x[net]
        self.wire(metal, x, y, trunk_x, y, TRACK, touching=[(x, y)])
        self.drawing.stack(trunk_x, y, metal, "Metal4")
        self.tap(net, side, y)


def main():
    drawing = Drawing("sar_core", fail)
    core = Core(drawing)

    # BLOCKS
    cdac_block = Block(drawing, os.path.join(BLOCKS, "cdac.gds"), "cdac")
    sampler_block = Block(drawing, os.path.join(BLOCKS, "sampler.gds"), "sampler", "xsampler")
    comparator_block = Block(drawing, os.path.join(BLOCKS, "comparator.gds"), "comparator",
                             "xcomparator")
    driver_block = Block(drawing, os.path.join(BLOCKS, "cdac_driver.gds"), "cdac_driver", "xdriver")
    buffer = Block(drawing, STDCELLS, "sg13g2_buf_1")

    cdac = cdac_block.place(pya.DTrans(), "xcdac")
    # The sampler is turned over so that its switches face the array
    sampler_y = cdac.box.top + SAMPLER_GAP + sampler_block.box.top
    sampler = sampler_block.place(pya.DTrans(pya.DTrans.M0, 0, sampler_y), "xsampler")
    comparator_y = cdac.box.bottom - COMPARATOR_GAP - comparator_block.box.top
    comparator = comparator_block.place(pya.DTrans(0, comparator_y), "xcomparator")
    channel_top = comparator.box.bottom - CHANNEL_GAP
    channel = {bit: on_grid(channel_top - (9 - bit) * CHANNEL_PITCH) for bit in range(10)}
    driver_y = channel[0] - CHANNEL_GAP - driver_block.box.top
    driver = driver_block.place(pya.DTrans(0, driver_y), "xdriver")

    # Data buffers in a row under the drivers, each output under its own
    # input track, and a row turned over below it on the same vss rail for
    # the comparator's clock and outputs
    row_y = driver.box.bottom - BUFFER_GAP - buffer.box.top
    a_x, a_y = buffer.pins["A"][0][1:]
    x_x, x_y = buffer.pins["X"][0][1:]
    msb_x = driver.pin("d9")[0]
    buffers = {}
    for instance, source, target in DATA_BUFFERS:
        x = on_grid(msb_x - x_x + SLOTS[int(target[1:])] * CELL_WIDTH)
        buffers[instance] = buffer.place(pya.DTrans(x, row_y), instance)
    first_x = on_grid(msb_x - x_x)
    clock_x, _ = comparator.drop("clk")
    outp_x, _ = comparator.drop("outp")
    outn_x, _ = comparator.drop("outn")
    for instance, pin_x, along in (("xbcclk", clock_x, x_x), ("xbcompp", outp_x, a_x),
                                   ("xbcompn", outn_x, a_x)):
        # On the upper row's sites, since the two rows share the vss rail and its taps
        sites = round((pin_x - along - first_x) / SITE)
        buffers[instance] = buffer.place(pya.DTrans(pya.DTrans.M0, on_grid(first_x + sites * SITE), row_y),
                                         instance)

    # The sample buffer beside the sampler, its output level with the sample track
    sample_x, sample_y = sampler.pin("sample")
    sample_track = sampler.shape_at("Metal2", sample_x, sample_y)
    buffer_x = on_grid(sampler.box.left - 2.0 - buffer.box.width())
    buffers["xbsample"] = buffer.place(pya.DTrans(buffer_x, on_grid(sample_y - x_y)), "xbsample")

    core.freeze()
    core.trunk_x = {"vss": on_grid(cdac.box.right + TRUNK_MARGIN),
                    "vdd": on_grid(cdac.box.right + TRUNK_MARGIN + 2.0)}

    # TOP PLATES
    # Each plate leaves its sheet on TopMetal2 through a gap in the array's
    # ring and turns down to Metal5 at the ring's outer edge, up to the
    # sampler's plate pin and down to the end of the comparator's input
    # track, mirrored. Over the sheet a wire costs nothing, so each leaves it
    # as close to its far end as it can. Magic gives 2 um TopMetal2 about
    # 69 aF/um and 0.2 um Metal5 about 57, nearly all edge fringe. A turn
    # nearer the sheet costs less but moves the cost onto the bit plates'
    # extensions, which adds to the weights of bits 8 and 9. The comparator's stack stands on
    # its track's end, because a Metal2 extension out between the
    # comparator's vdd tracks cost 1.7 fF more.
    for side, plate, pair_input in ((-1, "topp", "inp"), (1, "topn", "inn")):
        plate_x, plate_y = cdac.pin(plate)
        sheet = cdac.shape_at("TopMetal1", plate_x, plate_y)

        pin_x, pin_y = sampler.pin(plate)
        stub_x = on_grid(pin_x - side * STUB)
        core.wire("Metal2", pin_x, pin_y, stub_x, pin_y, TRACK, touching=[(pin_x, pin_y)])
        core.stack(stub_x, pin_y, "Metal2", "Metal5", pads={"Metal5": ON_VIA})
        turn_y = on_grid(cdac.box.top)
        core.wire("Metal5", stub_x, turn_y, stub_x, pin_y)
        core.stack(stub_x, turn_y, "Metal5", "TopMetal2")
        entry_y = on_grid(sheet.top - SHEET_MARGIN)
        over_sheet(sheet, stub_x, plate)
        through_gap(core, plate, stub_x, sheet.top, turn_y)
        drawing.square("TopVia2", stub_x, entry_y, 0.9)
        core.wire("TopMetal2", stub_x, entry_y, stub_x, turn_y, 2.0)

        input_x, input_y = comparator.pin(pair_input)
        track = comparator.shape_at("Metal2", input_x, input_y)
        inner_edge = sheet.right if side < 0 else sheet.left
        drop_x = on_grid(inner_edge + side * SHEET_MARGIN)
        track_end = on_grid((track.left if side < 0 else track.right) - side * 0.15)
        core.stack(track_end, input_y, "Metal2", "Metal5", pads={"Metal2": TRACK, "Metal5": ON_VIA})
        low_turn_y = on_grid(cdac.box.bottom)
        core.wire("Metal5", drop_x, input_y, track_end, input_y)
        core.wire("Metal5", drop_x, low_turn_y, drop_x, input_y)
        core.stack(drop_x, low_turn_y, "Metal5", "TopMetal2")
        exit_y = on_grid(sheet.bottom + SHEET_MARGIN)
        over_sheet(sheet, drop_x, plate)
        through_gap(core, plate, drop_x, low_turn_y, sheet.bottom)
        drawing.square("TopVia2", drop_x, exit_y, 0.9)
        core.wire("TopMetal2", drop_x, exit_y, drop_x, low_turn_y, 2.0)
        if side < 0:
            print(f"topp to the sampler: TopMetal2 {turn_y - sheet.top:.1f} um from the sheet's edge, "
                  f"Metal5 {pin_y - turn_y:.1f} um, Metal2 {STUB:.2f} um")
            print(f"topp to the comparator: TopMetal2 {sheet.bottom - low_turn_y:.1f} um from the sheet's edge, "
                  f"Metal5 {low_turn_y - input_y + abs(drop_x - track_end):.1f} um")
        drawing.label("TopMetal1", plate, plate_x, plate_y, port=False)

    # BOTTOM PLATES
    # Each line leaves the CDAC's edge straight down to its own channel track
    # and returns up to the driver's output. Bit 9 lies highest in the channel
    # and bit 0 lowest, so no two lines cross. The MSB lines start inside the
    # comparator's width and jog out first.
    jog_y = on_grid((cdac.box.bottom + comparator.box.top) / 2)
    for side, prefix in ((-1, "bp"), (1, "bn")):
        for bit in range(10):
            net = f"{prefix}{bit}"
            top_x, top_y = cdac.pin(net)
            low_x, low_y = driver.pin(net)
            start_y = cdac.box.bottom
            if abs(top_x) < comparator.box.right + JOG_CLEARANCE:
                jog_x = side * on_grid(comparator.box.right + JOG_CLEARANCE)
                core.wire("Metal2", top_x, top_y, top_x, jog_y, touching=[(top_x, top_y)])
                core.stack(top_x, jog_y, "Metal2", "Metal3", pads={"Metal2": 0.29, "Metal3": 0.29})
                core.wire("Metal3", top_x, jog_y, jog_x, jog_y)
                core.stack(jog_x, jog_y, "Metal2", "Metal3", pads={"Metal2": 0.29, "Metal3": 0.29})
                top_x, start_y = jog_x, jog_y
            core.wire("Metal2", top_x, start_y, top_x, channel[bit], touching=[(top_x, start_y)])
            core.stack(top_x, channel[bit], "Metal2", "Metal3", pads={"Metal2": 0.29, "Metal3": 0.29})
            core.wire("Metal3", top_x, channel[bit], low_x, channel[bit])
            core.stack(low_x, channel[bit], "Metal2", "Metal3", pads={"Metal2": 0.29, "Metal3": 0.29})
            core.wire("Metal2", low_x, channel[bit], low_x, low_y, touching=[(low_x, low_y)])
            drawing.label("Metal3", net, (top_x + low_x) / 2, channel[bit], port=False)

    # LOGIC TO ANALOG
    # Each data buffer's output goes straight up on Metal3 to its input track
    for instance, source, target in DATA_BUFFERS:
        placed = buffers[instance]
        out_x, out_y = placed.pin("X")
        in_x, in_y = placed.pin("A")
        track_x, track_y = driver.pin(target)
        track = driver.shape_at("Metal2", track_x, track_y)
        if not track.left + 0.3 <= out_x <= track.right - 0.3:
            fail(f"{instance}'s output is not under the {target} track")
        core.stack(out_x, out_y, "Metal1", "Metal3", pads=ON_PIN)
        core.wire("Metal3", out_x, out_y, out_x, track_y, TRACK, touching=[(out_x, track_y)])
        core.stack(out_x, track_y, "Metal2", "Metal3", pads={"Metal2": TRACK, "Metal3": TRACK})
        core.stack(in_x, in_y, "Metal1", "Metal2", pads=ON_PIN)
        drawing.label("Metal2", source, in_x, in_y)
        drawing.label("Metal2", target, track_x, track_y, port=False)

    # Comparator clock and outputs on Metal4 straight down to the turned row
    for instance, net, pin, port, port_pin in (
            ("xbcclk", "clk", "X", "comp_clk_in", "A"), ("xbcompp", "outp", "A", "comp_p", "X"),
            ("xbcompn", "outn", "A", "comp_n", "X")):
        placed = buffers[instance]
        end_x, end_y = comparator.drop(net)
        end_y = on_grid(end_y + 0.2)
        pin_x, pin_y = placed.pin(pin)
        core.stack(end_x, end_y, "Metal3", "Metal4", pads={"Metal3": TRACK})
        core.wire("Metal4", end_x, end_y, end_x, pin_y, TRACK)
        core.wire("Metal4", end_x, pin_y, pin_x, pin_y, TRACK)
        core.stack(pin_x, pin_y, "Metal1", "Metal4", pads=ON_PIN)
        port_x, port_y = placed.pin(port_pin)
        core.stack(port_x, port_y, "Metal1", "Metal2", pads=ON_PIN)
        drawing.label("Metal2", port, port_x, port_y)
        drawing.label("Metal2", "comp_clk" if net == "clk" else net, *comparator.pin(net), port=False)

    # Sample buffer to the left end of the sampler's sample track on Metal4
    placed = buffers["xbsample"]
    out_x, out_y = placed.pin("X")
    entry_x = on_grid(sample_track.left + 0.25)
    core.stack(entry_x, sample_y, "Metal2", "Metal4", pads={"Metal2": TRACK})
    core.stack(out_x, out_y, "Metal1", "Metal4", pads=ON_PIN)
    core.wire("Metal4", out_x, out_y, entry_x, sample_y, TRACK)
    in_x, in_y = placed.pin("A")
    core.stack(in_x, in_y, "Metal1", "Metal2", pads=ON_PIN)
    drawing.label("Metal2", "sample_in", in_x, in_y)
    drawing.label("Metal2", "sample", sample_x, sample_y, port=False)

    # SUPPLIES
    # A vss trunk and a vdd trunk on Metal4 outside the array on each side,
    # and one straight wire from each block's rail out to them
    for side in (-1, 1):
        for net in ("vss", "vdd"):
            x, y = sampler.pin(net)
            rail = sampler.shape_at("Metal2", x, y)
            end = rail.right if side > 0 else rail.left
            core.to_trunk(net, side, "Metal2", end, y)

            x, y = comparator.pin(net)
            rail = comparator.shape_at("Metal2", x, y)
            end = rail.right if side > 0 else rail.left
            out = on_grid(end + side * 1.5)
            core.wire("Metal2", end, y, out, y, TRACK, touching=[(end, y)])
            core.stack(out, y, "Metal2", "Metal3", pads={"Metal2": TRACK})
            core.to_trunk(net, side, "Metal3", out, y)

            x, y = driver.pin(net)
            rail = driver.shape_at("Metal1", x, y)
            end = rail.right if side > 0 else rail.left
            if end * side > 0:
                out = on_grid(end + side * 0.8)
                core.wire("Metal1", end, y, out, y, 0.5, touching=[(end, y)])
                core.stack(out, y, "Metal1", "Metal3")
                core.to_trunk(net, side, "Metal3", out, y)

        for which in range(len(cdac_block.pins["vss"])):
            x, y = cdac.pin("vss", which)
            if x * side > 0:
                down = on_grid(cdac.box.bottom - 0.9)
                core.wire("Metal2", x, y, x, down, touching=[(x, y)])
                core.stack(x, down, "Metal2", "Metal3", pads={"Metal2": 0.29})
                core.to_trunk("vss", side, "Metal3", x, down)

    # Buffer rails, joined across the gaps of the turned row
    rows = [placed.box for name, placed in buffers.items() if name != "xbsample"]
    strap = on_grid(max(max(-box.left, box.right) for box in rows) + 1.0)
    for net, y in (("vss", row_y), ("vdd", row_y + ROW_HEIGHT), ("vdd", row_y - ROW_HEIGHT)):
        y = on_grid(y)
        drawing.rect("Metal1", -strap, y - RAIL / 2, strap, y + RAIL / 2)
        for side in (-1, 1):
            end = side * (strap - 0.3)
            core.stack(end, y, "Metal1", "Metal3")
            core.to_trunk(net, side, "Metal3", end, y)

    placed = buffers["xbsample"]
    for net, y in (("vss", placed.trans.disp.y), ("vdd", placed.trans.disp.y + ROW_HEIGHT)):
        y = on_grid(y)
        trunk_x = -core.trunk_x[net]
        core.wire("Metal1", placed.box.left + 0.3, y, trunk_x, y, RAIL, touching=[(placed.box.left + 0.3, y)])
        drawing.stack(trunk_x, y, "Metal1", "Metal4")
        core.tap(net, -1, y)

    for (net, side), ys in sorted(core.trunks.items()):
        x = side * core.trunk_x[net]
        drawing.rect("Metal4", x - TRUNK / 2, min(ys) - 0.5, x + TRUNK / 2, max(ys) + 0.5)
        if side < 0:
            drawing.label("Metal4", net, x, min(ys))

    # PORTS
    for net in ("vinp", "vinn"):
        drawing.label("Metal2", net, *sampler.pin(net))
    drawing.label("Metal1", "vref", *driver.pin("vref"))

    drawing.write(OUTPUT)


if __name__ == "__main__":
    main()
