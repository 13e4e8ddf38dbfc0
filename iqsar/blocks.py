import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {kit}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103.osdi
osdi {kit}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {kit}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""
FAILURES = ("error", "fatal", "aborted", "timestep too small", "no such", "failed")


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder of a sign-off command, from its environment."""
    names = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "folder": "SIGNOFF_DIR"}
    found = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise SimulationError(f"{name} is not set; run this through signoff")
        found[key] = Path(value)
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise SimulationError(f"{names[key]} names {found[key]}, which is not a file")
    return found


def _kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root) / "ihp-sg13g2"


def _without_given_circuits(text, netlist):
    """The deck with a circuit that the netlist defines taken from the netlist.

    signoff drops a deck's copy of a listed cell, so that the drawn core's
    flat extraction stands in for circuits/sar_core.spice, and names a net
    below such an instance as the extraction does (xcore.xcomparator.lp
    becomes xcore.xcomparator_lp). A command's decks get the same treatment
    here."""
    try:
        given = Path(netlist).read_text(errors="replace")
    except FileNotFoundError:
        raise SimulationError(f"netlist {netlist} is missing") from None
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", given, re.M | re.I)}
    dropped = set()

    def drop(match):
        if match.group(1).lower() not in defined:
            return match.group(0)
        dropped.add(match.group(1).lower())
        return f"* {match.group(0)} (given by the netlist)"

    text = re.sub(r"^\.include\s+\$ROOT/circuits/(\w+)\.spice\s*$", drop, text, flags=re.M | re.I)
    if not dropped:
        return text

    # The probes in the benches' shared pieces are renamed too
    def inline(match):
        piece = ROOT / "benches" / match.group(1)
        if not piece.is_file():
            raise SimulationError(f"{piece} is missing")
        return piece.read_text()

    text = re.sub(r"^\.include\s+\$ROOT/benches/(\S+)\s*$", inline, text, flags=re.M | re.I)

    # INNER NETS OF THE GIVEN INSTANCES
    cards = re.sub(r"\n\+", " ", text).splitlines()
    instances = [card.split()[0] for card in cards
                 if card[:1].lower() == "x" and card.split()[-1].lower() in dropped]
    for instance in instances:
        text = re.sub(rf"\b({re.escape(instance)})\.([\w.]+)",
                      lambda match: f"{match.group(1)}.{match.group(2).replace('.', '_')}", text, flags=re.I)
    return text


def run_deck(deck, name, header, netlist, folder, timeout=900):
    """Run a block deck with the sign-off header and netlist in its own folder.

    The deck names its includes as $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $ROOT.
    Returns the path of its log. Any ngspice error or a missing log fails."""
    deck = Path(deck)
    try:
        text = deck.read_text()
    except FileNotFoundError:
        raise SimulationError(f"block deck {deck} is missing") from None
    # A sign-off deck bench names neither include; signoff adds them, and so does this
    if "$SIGNOFF_HEADER" not in text:
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n{rest}"
    text = _without_given_circuits(text, netlist)
    text = (text.replace("$SIGNOFF_HEADER", str(header))
                .replace("$SIGNOFF_NETLIST", str(netlist))
                .replace("$ROOT", str(ROOT)))

    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)

    # ngspice lowercases a d_cosim model's sim_args, so a path with capitals
    # (mktemp's folders) is not found. Each co-simulated file is copied into
    # the run folder under a lowercase name.
    copies = []

    def local_copy(match):
        source = Path(match.group(1))
        if not source.is_file():
            raise SimulationError(f"{name}: co-simulation file {source} is missing")
        copies.append(f"cosim{len(copies)}.vvp")
        shutil.copy(source, run / copies[-1])
        return f'sim_args=["./{copies[-1]}"]'

    text = re.sub(r'sim_args=\["([^"]+)"\]', local_copy, text)
    (run / ".spiceinit").write_text(SPICEINIT.format(kit=_kit()))
    (run / "run.sp").write_text(text)
    log = run / "run.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), "run.sp"], cwd=run,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    if not log.is_file():
        raise SimulationError(f"{name}: ngspice left no log ({result.stderr.strip()[:200]})")

    output = log.read_text(errors="replace")
    for line in output.splitlines() + result.stderr.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURES) and "warning" not in lowered:
            raise SimulationError(f"{name}: {line.strip()} (see {log})")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode} (see {log})")
    return log
