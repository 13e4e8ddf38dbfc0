import math
import re
from dataclasses import dataclass
from pathlib import Path

from iqsar import bench, model
from iqsar.bench import BenchError, read_scalars
from iqsar.blocks import ROOT, SimulationError, run_deck

DECKS = ROOT / "benches" / "model"
LEVELS = 5
KELVIN = 273.15


@dataclass(frozen=True)
class Capacitances:
    """One CDAC run: bit capacitances, LSB first, and all that each top plate carries."""
    bits_p: tuple
    bits_n: tuple
    total_p: float
    total_n: float


def cdac(header, netlist, folder, name="cdac"):
    names = [f"cdac_c{side}{bit}" for side in "pn" for bit in range(model.BITS)]
    values = read_scalars(run_deck(DECKS / "cdac.sp", name, header, netlist, folder),
                          names + ["cdac_totalp", "cdac_totaln"])
    for key, value in values.items():
        if not (math.isfinite(value) and 0 < value < 1e-9):
            raise BenchError(f"{name} deck: {key} = {value:g} F is not a capacitance of this array")
    return Capacitances(
        tuple(values[f"cdac_cp{bit}"] for bit in range(model.BITS)),
        tuple(values[f"cdac_cn{bit}"] for bit in range(model.BITS)),
        values["cdac_totalp"], values["cdac_totaln"])


# EDGE UNITS
# The units on a grid's outer rows and columns have no MIM one pitch away on
# that side, so they may etch unlike the inner ones. layout/cdac.py writes how
# many of each bit's units stand there.

EDGE_TABLE = ROOT / "build" / "gds" / "cdac_edges.txt"
EDGE_HEADER = "side net units edge_units"
EDGE_NETS = tuple(str(bit) for bit in range(model.BITS)) + ("dummy",)


def edge_units(path=EDGE_TABLE):
    """Edge units of each side, as {side: {net: count}} with nets '0' to '9' and 'dummy'."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise BenchError(f"{path} is missing; make writes it with build/gds/cdac.gds") from None
    if not lines or " ".join(lines[0]) != EDGE_HEADER:
        raise BenchError(f"{path} does not start with '{EDGE_HEADER}'")

    table = {"p": {}, "n": {}}
    for fields in lines[1:]:
        if len(fields) != 4 or fields[0] not in table or fields[1] not in EDGE_NETS:
            raise BenchError(f"{path}: cannot read the row '{' '.join(fields)}'")
        side, net, units, edges = fields
        if net in table[side]:
            raise BenchError(f"{path}: net {net} of side {side} is listed twice")
        expected = 1 if net == "dummy" else 2 ** int(net)
        if not (units.isdigit() and edges.isdigit()) or int(units) != expected or int(edges) > expected:
            raise BenchError(f"{path}: side {side} net {net} has {units} units and {edges} on the edge, "
                             f"against {expected} units")
        table[side][net] = int(edges)
    for side, nets in table.items():
        missing = [net for net in EDGE_NETS if net not in nets]
        if missing:
            raise BenchError(f"{path}: side {side} has no row for net {', '.join(missing)}")
    return table


def with_edge_error(run, edges, error):
    """The CDAC run with every edge unit smaller by the fraction error.

    Each bit loses that fraction of its own mean unit for each of its edge
    units, the dummy that of the mean unit of the side, and each plate the sum."""
    sides = {}
    for side in "pn":
        bits = getattr(run, f"bits_{side}")
        lost = [error * edges[side][str(bit)] * value / 2**bit for bit, value in enumerate(bits)]
        dummy = error * edges[side]["dummy"] * sum(bits) / (2**model.BITS - 1)
        sides[side] = (tuple(value - loss for value, loss in zip(bits, lost)),
                       getattr(run, f"total_{side}") - sum(lost) - dummy)
    return Capacitances(sides["p"][0], sides["n"][0], sides["p"][1], sides["n"][1])


def mismatch_header(header, folder):
    """The corner's header with the capacitors' mismatch section of the same corner."""
    lines = Path(header).read_text().splitlines()
    found = [index for index, line in enumerate(lines) if re.search(r"cornerCAP\.lib\s+cap_\w+\s*$", line)]
    if len(found) != 1:
        raise SimulationError(f"{header} has {len(found)} capacitor sections, so no mismatch draw can be made")
    line = lines[found[0]].rstrip()
    if not line.endswith("_mismatch"):
        lines[found[0]] = line + "_mismatch"
    path = Path(folder) / "header_cap_mismatch.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@dataclass(frozen=True)
class SamplerRun:
    share_p: float              # MSB share of each plate
    share_n: float
    input_capacitance: float
    time_constant: float        # track, from the input node to the plate
    effective_delay: float
    levels: tuple
    pedestal: tuple
    droop: tuple
    bottom_p: tuple             # R C of each bit's driver, LSB first, from its bottom plate
    bottom_n: tuple


def sampler(header, netlist, folder, name="sampler"):
    per_level = ["sampler_input", "sampler_pedestal", "sampler_droop",
                 "sampler_cinp", "sampler_cinn", "sampler_taup", "sampler_taun"]
    names = [f"{figure}{level}" for figure in per_level for level in range(LEVELS)]
    names += ["sampler_msb_sharep", "sampler_msb_sharen", "sampler_effective_delay"]
    names += [f"sampler_bottom{side}{bit}" for side in "pn" for bit in range(model.BITS)]
    values = read_scalars(run_deck(DECKS / "sampler.sp", name, header, netlist, folder), names)

    def series(figure):
        return [values[f"{figure}{level}"] for level in range(LEVELS)]

    for side in "pn":
        if not 0.3 < values[f"sampler_msb_share{side}"] < 0.6:
            raise BenchError(f"{name} deck: the MSB holds {values[f'sampler_msb_share{side}']:g} of plate {side}")
    capacitances = series("sampler_cinp") + series("sampler_cinn")
    constants = series("sampler_taup") + series("sampler_taun")
    if not all(1e-12 < value < 1e-10 for value in capacitances):
        raise BenchError(f"{name} deck: input capacitances {capacitances} F lie outside 1 to 100 pF")
    if not all(0 < value < 1e-8 for value in constants):
        raise BenchError(f"{name} deck: track time constants {constants} s lie outside 0 to 10 ns")
    if not abs(values["sampler_effective_delay"]) < 1e-8:
        raise BenchError(f"{name} deck: effective delay {values['sampler_effective_delay']:g} s is not within 10 ns")
    bottom = {side: tuple(values[f"sampler_bottom{side}{bit}"] for bit in range(model.BITS)) for side in "pn"}
    for side, drivers in bottom.items():
        if not all(0 < value < 5e-8 for value in drivers):
            raise BenchError(f"{name} deck: driver time constants {drivers} s of side {side} lie outside 0 to 50 ns")

    return SamplerRun(
        values["sampler_msb_sharep"], values["sampler_msb_sharen"],
        sum(capacitances) / len(capacitances), sum(constants) / len(constants),
        values["sampler_effective_delay"],
        tuple(series("sampler_input")), tuple(series("sampler_pedestal")), tuple(series("sampler_droop")),
        bottom["p"], bottom["n"])


def jitter(header, netlist, folder, name="jitter"):
    """Aperture jitter, s rms: input-referred noise of the edge path over the input's slew rate."""
    values = read_scalars(run_deck(DECKS / "jitter.sp", name, header, netlist, folder),
                          ["jitter_noise_v", "jitter_input_slew"])
    if not (values["jitter_noise_v"] >= 0 and values["jitter_input_slew"] > 0):
        raise BenchError(f"{name} deck: noise {values['jitter_noise_v']:g} V or slew "
                         f"{values['jitter_input_slew']:g} V/s is not usable")
    return values["jitter_noise_v"] / values["jitter_input_slew"]


def feedthrough(header, netlist, folder, name="feedthrough"):
    """Hold-mode feedthrough ratio, from the feedthrough deck and its own post-processing."""
    run_deck(ROOT / "benches" / "feedthrough.sp", name, header, netlist, folder)
    figures = bench.feedthrough_figures(Path(folder) / name)
    return 10 ** (figures["feedthrough_db"] / 20)


def converter(cdac_run, sampler_run, comparator, jitter_s, feedthrough_ratio, vref, temperature_c):
    """The model's converter from its block runs at one corner.

    Each plate's total capacitance is its MSB over the MSB's share of the plate."""
    plate_p = cdac_run.bits_p[-1] / sampler_run.share_p
    plate_n = cdac_run.bits_n[-1] / sampler_run.share_n
    return model.Converter(
        vref, temperature_c + KELVIN,
        model.Cdac(cdac_run.bits_p, cdac_run.bits_n, plate_p, plate_n),
        model.Sampler(sampler_run.input_capacitance, sampler_run.effective_delay, sampler_run.levels,
                      sampler_run.pedestal, sampler_run.droop, feedthrough_ratio, jitter_s),
        model.Comparator(comparator.offset_v, comparator.noise_v))


def with_capacitances(converter_nominal, nominal, drawn):
    """The converter with another draw of the CDAC; the rest of each plate stays as simulated."""
    cdac = converter_nominal.cdac
    plate_p = cdac.plate_p - nominal.total_p + drawn.total_p
    plate_n = cdac.plate_n - nominal.total_n + drawn.total_n
    return model.Converter(converter_nominal.vref, converter_nominal.temperature,
                           model.Cdac(drawn.bits_p, drawn.bits_n, plate_p, plate_n),
                           converter_nominal.sampler, converter_nominal.comparator)
