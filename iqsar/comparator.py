import math
import sys
from dataclasses import dataclass
from pathlib import Path

from iqsar.bench import BenchError, read_scalars, report
from iqsar.blocks import ROOT, environment, run_deck

OFFSET_DECK = ROOT / "benches" / "model" / "comparator_offset.sp"
NOISE_DECK = ROOT / "benches" / "model" / "comparator_noise.sp"

# Bounds that only a broken run or a misread unit can leave. The offset
# staircase spans +-3 mV, its fine step is 50 uV, and the offset deck makes
# 26 evaluations.
RANGES = {
    "comparator_offset_v": (-3e-3, 3e-3),
    "comparator_offset_step_v": (1e-6, 1e-4),
    "comparator_noise_v": (1e-5, 2e-3),
    "comparator_integration_s": (1e-10, 1e-7),
    "comparator_thermal_v": (1e-6, 2e-3),
    "comparator_undecided": (0, 26),
}
OFFSET_FIGURES = ("comparator_offset_v", "comparator_offset_step_v", "comparator_undecided")
NOISE_FIGURES = ("comparator_noise_v", "comparator_integration_s", "comparator_thermal_v",
                 "comparator_undecided")

# The .noise estimate against 2 (4 k T / gm) of the pair over the same
# bandwidth. It carries flicker noise and the latch's own, so it lies above,
# and short-channel gamma can take it to about twice.
PLAUSIBLE_RATIO = (0.7, 3.0)


@dataclass(frozen=True)
class Comparator:
    offset_v: float         # input-referred, positive when comp_p needs inp above inn
    noise_v: float          # rms, input-referred, an estimate from .noise
    integration_s: float
    undecided: int


def _checked(values, source):
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} = {value} is not a finite number")
        low, high = RANGES[name]
        if not low <= value <= high:
            raise BenchError(f"{source}: {name} = {value:g} lies outside {low:g} to {high:g}")
    count = values.get("comparator_undecided")
    if count is not None and count != int(count):
        raise BenchError(f"{source}: comparator_undecided = {count:g} is not a whole number")
    return values


def parameters(offset_log, noise_log):
    """The comparator's figures from the logs of its two decks, each read and checked."""
    offset = _checked(read_scalars(offset_log, OFFSET_FIGURES), Path(offset_log).parent.name)
    noise = _checked(read_scalars(noise_log, NOISE_FIGURES), Path(noise_log).parent.name)

    ratio = noise["comparator_noise_v"] / noise["comparator_thermal_v"]
    if not PLAUSIBLE_RATIO[0] <= ratio <= PLAUSIBLE_RATIO[1]:
        raise BenchError(f"comparator noise {noise['comparator_noise_v']:g} V is {ratio:.2f} times the "
                         f"pair's thermal noise {noise['comparator_thermal_v']:g} V, outside "
                         f"{PLAUSIBLE_RATIO[0]} to {PLAUSIBLE_RATIO[1]}")

    return Comparator(offset_v=offset["comparator_offset_v"],
                      noise_v=noise["comparator_noise_v"],
                      integration_s=noise["comparator_integration_s"],
                      undecided=int(offset["comparator_undecided"] + noise["comparator_undecided"]))


def characterise(header, netlist, folder):
    """Run the offset and noise decks on the given header and netlist, in folder."""
    for deck in (OFFSET_DECK, NOISE_DECK):
        run_deck(deck, deck.stem, header, netlist, folder)
    folder = Path(folder)
    return parameters(folder / OFFSET_DECK.stem / "run.log", folder / NOISE_DECK.stem / "run.log")


def main():
    """Characterise the comparator under signoff and print its figures, for design work."""
    def produce():
        places = environment()
        result = characterise(places["header"], places["netlist"], places["folder"])
        return {"comparator_offset_v": result.offset_v, "comparator_noise_v": result.noise_v,
                "comparator_integration_s": result.integration_s, "comparator_undecided": result.undecided}

    return report("iqsar.comparator", produce)


if __name__ == "__main__":
    sys.exit(main())
