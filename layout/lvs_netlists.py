"""Write the two netlists that netgen compares for a block that signoff's LVS cannot take.

usage: lvs_netlists.py EXTRACTED LAYOUT_OUT SCHEMATIC_OUT SCHEMATIC...

The layout side is the extraction without its wiring capacitors, comments
and shorted dummies, as signoff's LVS drops them. The schematic side is the
schematic files with every instance parameter written into the devices,
because netgen takes a subcircuit's default values and not the instance's
(cdac_bit_driver's wp=6u would be compared as 0.5u)."""

import re
import sys


def fail(message):
    print(f"lvs_netlists: {message}", file=sys.stderr)
    sys.exit(1)


def cards(path):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    text = re.sub(r"\$.*", "", text).replace("\n+", " ")
    return [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def layout_side(path):
    kept = []
    for card in cards(path):
        fields = card.split()
        if fields[0].upper().startswith("C"):
            continue
        if fields[0].upper().startswith("X") and len(fields) > 5 and len(set(fields[1:5])) == 1:
            continue
        kept.append(card)
    return kept


def schematic_side(paths):
    """Each call of a subcircuit with parameters gets its own copy with them filled in."""
    bodies, order, current = {}, [], None
    for path in paths:
        for card in cards(path):
            fields = card.split()
            if fields[0].lower() == ".subckt":
                current = fields[1]
                ports = [f for f in fields[2:] if "=" not in f]
                defaults = dict(f.split("=", 1) for f in fields[2:] if "=" in f)
                bodies[current] = (ports, defaults, [])
                order.append(current)
            elif fields[0].lower().startswith(".ends"):
                current = None
            elif current:
                bodies[current][2].append(card)
    if not bodies:
        fail("no subcircuit in the schematic")

    written, lines = set(), []

    def write(name, values, copy):
        ports, defaults, body = bodies[name]
        params = dict(defaults, **values)
        out = []
        for card in body:
            card = re.sub(r"\{(\w+)\}", lambda m: params.get(m.group(1), m.group(0)), card)
            if "{" in card:
                fail(f"{name} leaves an expression netgen cannot read: {card}")
            fields = card.split()
            called = [f for f in fields[1:] if "=" not in f][-1]
            if fields[0].upper().startswith("X") and called in bodies:
                given = dict(f.split("=", 1) for f in fields[1:] if "=" in f)
                nets = [f for f in fields[1:] if "=" not in f][:-1]
                target = f"{called}_{name}_{fields[0]}" if given else called
                if target not in written:
                    write(called, given, target)
                card = " ".join([fields[0]] + nets + [target])
            out.append(card)
        written.add(copy)
        lines.extend([f".subckt {copy} {' '.join(ports)}"] + out + [f".ends {copy}", ""])

    write(order[0], {}, order[0])
    return lines


def main():
    if len(sys.argv) < 5:
        fail("usage: lvs_netlists.py EXTRACTED LAYOUT_OUT SCHEMATIC_OUT SCHEMATIC...")
    extracted, layout_out, schematic_out, schematics = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]
    with open(layout_out, "w") as handle:
        handle.write("\n".join(layout_side(extracted)) + "\n")
    with open(schematic_out, "w") as handle:
        handle.write("\n".join(schematic_side(schematics)) + "\n")


if __name__ == "__main__":
    main()
