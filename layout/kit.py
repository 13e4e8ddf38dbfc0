"""Layers, kit loading and the drawing helpers that both layout scripts use."""

import atexit
import os
import shutil
import sys
import tempfile

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
    "TopMetal1.text": (126, 25),
}

# Via stacks: each metal's cut to the one above, and a pad of each metal
# large enough for its cut and for the minimum area of a lone pad
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal1": ("Via1", 0.19), "Metal2": ("Via2", 0.19), "Metal3": ("Via3", 0.19),
        "Metal4": ("Via4", 0.19), "Metal5": ("TopVia1", 0.42), "TopMetal1": ("TopVia2", 0.9)}
PADS = {"Metal1": 0.4, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.62,
        "TopMetal1": 1.9, "TopMetal2": 2.0}

TRACK = 0.29      # Metal2 track and via landing width


def failure(script):
    """A function that reports a message as the named script and exits 1."""
    def fail(message):
        print(f"{script}: {message}", file=sys.stderr)
        sys.exit(1)
    return fail


def load_kit(fail):
    klayout_path = os.environ.get("KLAYOUT_PATH")
    if not klayout_path:
        fail("KLAYOUT_PATH is not set")
    python = os.path.join(klayout_path, "python")
    sys.path.append(python)
    sys.path.append(os.path.join(python, "pycell4klayout-api", "source", "python"))
    # The library writes each PCell module, preprocessed, to one fixed name in
    # the temporary folder and deletes it after loading, so two scripts that
    # load it at once (signoff builds its faults side by side) break each
    # other. Each process gets a folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="sg13g2_pcells_")
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    except Exception as error:
        fail(f"cannot load the SG13_dev PCells from {python}: {error}")


class Drawing:
    """Shapes in the top cell. With sign = -1 every x is mirrored about x = 0."""

    def __init__(self, top, fail, via1_metal1=TRACK):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.fail = fail
        self.via1_metal1 = via1_metal1
        self.sign = 1
        self.cells = {}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = self.sign * x1, self.sign * x2
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.top.shapes(self.index[layer]).insert(pya.DText(name, self.sign * x, y))

    def cell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                self.fail(f"the kit has no PCell {kind} with {params}")
            if cell.bbox().empty():
                self.fail(f"PCell {kind} with {params} is empty")
            self.cells[key] = cell
        return self.cells[key]

    def pcell(self, kind, params, x, y):
        """Place a PCell with its origin at (x, y), mirrored with the drawing."""
        cell = self.cell(kind, params)
        if self.sign > 0:
            trans = pya.DTrans(x, y)
        else:
            trans = pya.DTrans(pya.DTrans.M90, -x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes_of(self, cell, layer):
        boxes = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                 for b in (s.dbox for s in cell.each_shape(self.index[layer]) if s.is_box())}
        return sorted(boxes)

    def gate_strap(self, x, gates, top):
        """Poly from each finger up to a strap across them all, with one contact; returns its x."""
        strap_bottom = top + 0.25
        strap_top = top + 0.55
        for g in gates:
            self.rect("GatPoly", x + g[0], top, x + g[1], strap_top)
        first = x + gates[0][0]
        last = x + gates[-1][1]
        center = (first + last) / 2
        self.rect("GatPoly", min(first, center - 0.15), strap_bottom, max(last, center + 0.15), strap_top)
        self.square("Cont", center, top + 0.4, 0.16)
        return center

    # Via stacks, each cut with 0.05 um of metal around it
    def via1(self, x, y, pad=TRACK):
        self.square("Metal1", x, y, self.via1_metal1)
        self.square("Via1", x, y, 0.19)
        self.square("Metal2", x, y, pad)

    def via2(self, x, y):
        self.square("Metal2", x, y, TRACK)
        self.square("Via2", x, y, 0.19)
        self.square("Metal3", x, y, TRACK)

    def via3(self, x, y):
        self.square("Metal3", x, y, TRACK)
        self.square("Via3", x, y, 0.19)
        self.square("Metal4", x, y, 0.38)

    def via4(self, x, y):
        self.square("Metal4", x, y, TRACK)
        self.square("Via4", x, y, 0.19)
        self.square("Metal5", x, y, TRACK)

    def stack(self, x, y, bottom, top, pads=None):
        """Cuts and pads from one metal up to another at (x, y); pads overrides some pad sizes."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        sizes = dict(PADS, **(pads or {}))
        for lower in levels[:-1]:
            cut, size = CUTS[lower]
            self.square(cut, x, y, size)
        for metal in levels:
            self.square(metal, x, y, sizes[metal])

    def label(self, metal, name, x, y, port=True):
        """A text on the metal's text layer, and for a port a pin box and text on its pin layer."""
        self.text(f"{metal}.text", name, x, y)
        if port:
            self.square(f"{metal}.pin", x, y, 0.2)
            self.text(f"{metal}.pin", name, x, y)

    def write(self, output):
        """Write the GDS and report its size; a file that cannot be written fails."""
        try:
            os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
            self.layout.write(output)
        except Exception as error:
            self.fail(f"could not write {output}: {error}")
        if not os.path.getsize(output):
            self.fail(f"{output} is empty")
        box = self.top.dbbox()
        print(f"wrote {output}: {box.width():.2f} x {box.height():.2f} um")
