"""Extract build/gds/sampler.gds with Magic and add its isolbox devices."""

import os
import subprocess
import sys
import tempfile

LAYOUT = os.environ.get("LAYOUT", "build/gds/sampler.gds")
OUTPUT = os.environ.get("OUTPUT", "build/extract/sampler.spice")
ISOLBOXES = os.path.splitext(LAYOUT)[0] + "_isolbox.spice"
RCFILE = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "magic",
                      "ihp-sg13g2.magicrc")

# The layout is flattened first, so that each isolated p-well is its own
# node under its transistors and not the substrate of a PCell.
SCRIPT = """\
gds readonly true
gds read {layout}
load sampler
flatten sampler_flat
load sampler_flat
extract path {folder}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -p {folder} -o {netlist} sampler_flat
quit -noprompt
"""


def fail(message):
    print(f"extract_sampler: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    for path in (LAYOUT, ISOLBOXES, RCFILE):
        if not os.path.exists(path):
            fail(f"{path} is missing")
    with tempfile.TemporaryDirectory() as folder:
        netlist = os.path.join(folder, "sampler_flat.spice")
        script = os.path.join(folder, "extract.tcl")
        with open(script, "w") as handle:
            handle.write(SCRIPT.format(layout=os.path.abspath(LAYOUT), folder=folder,
                                       netlist=netlist))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", RCFILE, script],
                             cwd=folder, capture_output=True, text=True, timeout=600,
                             env=dict(os.environ, PDK="ihp-sg13g2"))
        if run.returncode != 0 or not os.path.exists(netlist):
            fail(f"Magic failed ({run.returncode}):\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        lines = open(netlist).read().splitlines()

    body = []
    for line in lines:
        if line.startswith(".subckt sampler_flat"):
            line = line.replace("sampler_flat", "sampler", 1)
        if line.startswith(".ends"):
            continue
        body.append(line)
    if not any(line.startswith(".subckt sampler ") for line in body):
        fail("Magic wrote no sampler subcircuit")
    devices = sum(1 for line in body if line.startswith("X"))
    body += open(ISOLBOXES).read().splitlines()
    body.append(".ends")

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(body) + "\n")
    print(f"wrote {OUTPUT}: {devices} devices from Magic and the isolboxes of {ISOLBOXES}")


if __name__ == "__main__":
    main()
