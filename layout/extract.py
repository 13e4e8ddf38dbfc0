"""Extract a drawn block with Magic into the netlist that the whole converter simulates."""

import math
import os
import re
import subprocess
import sys
import tempfile

RCFILE = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "magic",
                      "ihp-sg13g2.magicrc")
UNIT_SIDE = 1.5     # um, the CDAC's unit capacitor
PLATES = ("topp", "topn")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# The layout is flattened first, so that each isolated p-well is its own
# node under its transistors and not the substrate of a PCell.
SCRIPT = """\
gds readonly true
gds read {layout}
load {block}
flatten {block}_flat
load {block}_flat
extract path {folder}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -p {folder} -o {netlist} {block}_flat
quit -noprompt
"""


def fail(message):
    print(f"extract: {message}", file=sys.stderr)
    sys.exit(1)


def magic(block, layout):
    """Magic's flat netlist of the block, as lines, with the subcircuit named after the block."""
    with tempfile.TemporaryDirectory() as folder:
        netlist = os.path.join(folder, f"{block}_flat.spice")
        script = os.path.join(folder, "extract.tcl")
        with open(script, "w") as handle:
            handle.write(SCRIPT.format(layout=os.path.abspath(layout), block=block,
                                       folder=folder, netlist=netlist))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RCFILE, script],
                             cwd=folder, capture_output=True, text=True, timeout=600,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
        if run.returncode != 0 or not os.path.exists(netlist):
            fail(f"Magic failed ({run.returncode}):\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        lines = open(netlist).read().splitlines()

    # One line a card, the subcircuit's ports in the schematic's order
    cards = []
    for line in lines:
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith(("*", ".ends")):
            cards.append(line)
    headers = [card for card in cards if card.startswith(f".subckt {block}_flat ")]
    if len(headers) != 1:
        fail(f"Magic wrote no {block} subcircuit")
    ports = schematic_ports(block)
    if sorted(headers[0].split()[2:]) != sorted(ports):
        fail(f"the layout's pins {headers[0].split()[2:]} are not the schematic's {ports}")
    return [f".subckt {block} {' '.join(ports)}"] + [card for card in cards if card not in headers]


def schematic_ports(block):
    text = open(os.path.join("circuits", f"{block}.spice")).read().replace("\n+", " ")
    found = re.search(rf"^\.subckt {block} (.*)$", text, re.M)
    if not found:
        fail(f"circuits/{block}.spice has no subcircuit {block}")
    return found.group(1).split()


def add_isolboxes(body, layout, block):
    """The sampler's isolated wells, which Magic does not extract, from the layout script's list.

    In the core, each net takes the core's name: a port of the sampler the
    net it is wired to, an inner net its path under xsampler as the core's
    labels write it (xp.well becomes xsampler_xp_well)."""
    isolboxes = os.path.join(os.path.dirname(layout) or ".", "sampler_isolbox.spice")
    if not os.path.exists(isolboxes):
        fail(f"{isolboxes} is missing")
    lines = open(isolboxes).read().splitlines()
    if block == "sampler":
        return body + lines
    text = open(os.path.join("circuits", f"{block}.spice")).read().replace("\n+", " ")
    found = re.search(r"^xsampler (.*) sampler\s*$", text, re.M)
    if not found:
        fail(f"circuits/{block}.spice has no xsampler")
    names = dict(zip(schematic_ports("sampler"), found.group(1).split()))
    nets = {field for line in body for field in line.split()[1:] if "=" not in field}
    renamed = []
    for line in lines:
        fields = line.split()
        instance, net, bulk, substrate = fields[:4]
        wired = [names.get(n, f"xsampler_{n.replace('.', '_')}") for n in (net, bulk, substrate)]
        missing = [n for n in wired if n not in nets]
        if missing:
            fail(f"the core's extraction has no net {missing[0]} for the sampler's {instance}")
        renamed.append(" ".join([f"Xxsampler_{instance[1:]}"] + wired + fields[4:]))
    return body + renamed


def scaled_wiring(line):
    """A wiring capacitor scaled by the kit's cap_cpara, as its cparasitic is.

    signoff reads no subcircuit in an extraction ("Xc0 is no kit device,
    resistor or capacitor"), so the capacitor stays a plain C and the corner
    comes in through its multiplier, which is cparasitic's own c*cap_cpara."""
    fields = line.split()
    if not fields or not fields[0].upper().startswith("C"):
        return line
    if len(fields) < 4:
        fail(f"a capacitor that is not two nets and a value: {line}")
    return f"{fields[0]} {fields[1]} {fields[2]} {fields[3]} m={{cap_cpara}}"


def post_layout(line):
    """A transistor with the kit's pre_layout switched off, as signoff's own extractions write it.

    Left at 1, the model adds its own estimate of the gate's overlap and
    fringe on top of the wiring that Magic extracts."""
    fields = line.split()
    if len(fields) > 5 and fields[0].upper().startswith("X") and fields[5] in MOS and "pre_layout" not in line:
        return f"{line} pre_layout=0"
    return line


def strip(units):
    """Length and width of one cap_cmim with the area and perimeter of units unit squares."""
    root = math.sqrt(max(units * units - units, 0))
    length = UNIT_SIDE * (units + root)
    width = UNIT_SIDE * (units - root)
    return length, width


def merge_units(body, block):
    """Each bit's unit capacitors as one cap_cmim of the same area and perimeter.

    The kit's cap_cmim is a capacitor behind a 55 mohm resistor, so each unit
    adds a node, and a whole-converter run at tt took 14.0 CPU minutes with
    the schematic's 2,048 units against 9.2 with one device a bit. One strip
    a bit has the same capacitance (area and perimeter terms) and the same
    mismatch spread (the kit scales it by the square root of the area) as its
    units drawn one by one. Units with both plates on one net (the ring) do
    nothing and are dropped. In the core only the array's units, between a
    top plate and another net, are merged; the sampler's and comparator's
    own capacitors stay as drawn."""
    groups = {}
    kept = []
    for line in body:
        # The array has no substrate tap of its own; the chip's substrate is vss
        line = re.sub(r"(?<=\s)sub(?=\s|$)", "vss", line)
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or "cap_cmim" not in fields:
            kept.append(line)
            continue
        top, bottom = fields[1], fields[2]
        sizes = dict(re.findall(r"\b([lw])=([0-9.]+)u\b", line))
        unit = sizes == {"l": str(UNIT_SIDE), "w": str(UNIT_SIDE)}
        if block == "sar_core" and not (unit and (top in PLATES or top == bottom)):
            kept.append(line)
            continue
        if not unit:
            fail(f"a cap_cmim that is not a {UNIT_SIDE} um unit: {line}")
        if top != bottom:
            groups[(top, bottom)] = groups.get((top, bottom), 0) + 1
    if not groups:
        fail("the layout has no unit capacitors")
    merged = []
    for index, ((top, bottom), units) in enumerate(sorted(groups.items())):
        length, width = strip(units)
        merged.append(f"Xunits{index} {top} {bottom} cap_cmim l={length:.6f}u w={width:.6f}u"
                      f" $ {units} units")
    return kept[:1] + merged + kept[1:]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("sampler", "cdac", "sar_core"):
        fail("usage: extract.py sampler|cdac|sar_core, with LAYOUT and OUTPUT set")
    block = sys.argv[1]
    layout = os.environ.get("LAYOUT", f"build/gds/{block}.gds")
    output = os.environ.get("OUTPUT", f"build/extract/{block}.spice")
    for path in (layout, RCFILE):
        if not os.path.exists(path):
            fail(f"{path} is missing")

    body = magic(block, layout)
    devices = sum(1 for line in body if line.startswith("X"))
    if block != "sampler":
        body = merge_units(body, block)
    if block != "cdac":
        body = add_isolboxes(body, layout, block)
    body = [post_layout(scaled_wiring(line)) for line in body]
    body.append(".ends")

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write("\n".join(body) + "\n")
    print(f"wrote {output}: {devices} devices from Magic, "
          f"{sum(1 for line in body if line.startswith('X'))} in the netlist")


if __name__ == "__main__":
    main()
