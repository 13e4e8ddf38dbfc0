import math
from dataclasses import dataclass

import numpy as np

from iqsar import reformat, spectrum

BOLTZMANN = 1.380649e-23
BITS = reformat.BITS
CODES = reformat.CODES
SAMPLE_STATE = CODES // 2                   # dac word while tracking: P-side MSB at 0
CLOCK_PERIOD = reformat.T / 16

# Bit 9 is decided in cycle 5, whose comp_clk rises half a cycle after the
# sampling edge, and each lower bit one cycle later.
DECISION_DELAYS = CLOCK_PERIOD * (0.5 + np.arange(BITS))

SNDR_CYCLES = 6413                          # tone at 6413/1024 of the sample rate
SNDR_SAMPLES = 1024
SNDR_LEVEL_DBFS = -1.0
SNDR_SOURCE_OHM = 100.0                     # series resistor of each input, as in the benches


class ModelError(ValueError):
    pass


def _positive(value, name):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ModelError(f"{name} = {value!r} is not a positive number")
    return float(value)


def _finite(value, name):
    if not (isinstance(value, (int, float)) and math.isfinite(value)):
        raise ModelError(f"{name} = {value!r} is not a number")
    return float(value)


def _series(values, name, length=None, positive=False):
    values = tuple(float(value) for value in values)
    if length is not None and len(values) != length:
        raise ModelError(f"{name} holds {len(values)} values, {length} needed")
    for index, value in enumerate(values):
        (_positive if positive else _finite)(value, f"{name}[{index}]")
    return values


# BLOCKS

@dataclass(frozen=True)
class Cdac:
    """Bit capacitances, LSB first, and all capacitance on each plate in hold."""
    bits_p: tuple
    bits_n: tuple
    plate_p: float
    plate_n: float

    def __post_init__(self):
        object.__setattr__(self, "bits_p", _series(self.bits_p, "bits_p", BITS, positive=True))
        object.__setattr__(self, "bits_n", _series(self.bits_n, "bits_n", BITS, positive=True))
        for name in ("plate_p", "plate_n"):
            _positive(getattr(self, name), name)
        if self.plate_p < sum(self.bits_p) or self.plate_n < sum(self.bits_n):
            raise ModelError("a plate's capacitance is smaller than the sum of its bits")

    def weights(self, vref):
        """Differential step of the plates for each bit, LSB first, in volts.

        A bit set in D pulls bp to 0 and bn to vref, so topp - topn falls by
        vref (Cp_i / Cp + Cn_i / Cn)."""
        return vref * (np.array(self.bits_p) / self.plate_p + np.array(self.bits_n) / self.plate_n)

    def ktc_rms(self, temperature):
        """Differential kT/C noise held on the two plates, V rms."""
        return math.sqrt(BOLTZMANN * temperature * (1 / self.plate_p + 1 / self.plate_n))


@dataclass(frozen=True)
class Sampler:
    input_capacitance: float    # each input in track, reservoir and switch side, F
    effective_delay: float      # held value against the input node, s (negative: a lag)
    levels: tuple               # differential DC inputs of the hold runs, V
    pedestal: tuple             # held less input at each level, V
    droop: tuple                # rate of the held difference at each level, V/s
    feedthrough: float          # held amplitude over input amplitude in hold
    jitter: float               # aperture jitter, s rms

    def __post_init__(self):
        _positive(self.input_capacitance, "input_capacitance")
        _finite(self.effective_delay, "effective_delay")
        levels = _series(self.levels, "levels")
        if len(levels) < 4 or any(b <= a for a, b in zip(levels, levels[1:])):
            raise ModelError("the hold levels must be at least four, in rising order")
        object.__setattr__(self, "levels", levels)
        object.__setattr__(self, "pedestal", _series(self.pedestal, "pedestal", len(levels)))
        object.__setattr__(self, "droop", _series(self.droop, "droop", len(levels)))
        if not 0 <= _finite(self.feedthrough, "feedthrough") < 1:
            raise ModelError(f"feedthrough = {self.feedthrough!r} is not a ratio below 1")
        if _finite(self.jitter, "jitter") < 0:
            raise ModelError(f"jitter = {self.jitter!r} is negative")

    def pedestal_at(self, held):
        """Charge injection and kick as a cubic in the held input."""
        return np.polyval(np.polyfit(self.levels, self.pedestal, 3), held)

    def droop_at(self, held):
        return np.polyval(np.polyfit(self.levels, self.droop, 3), held)


@dataclass(frozen=True)
class Comparator:
    offset: float               # input-referred, inp above inn, V
    noise: float                # input-referred, V rms, an estimate from .noise

    def __post_init__(self):
        _finite(self.offset, "offset")
        if _finite(self.noise, "noise") < 0:
            raise ModelError(f"noise = {self.noise!r} is negative")


@dataclass(frozen=True)
class Converter:
    vref: float
    temperature: float          # K
    cdac: Cdac
    sampler: Sampler
    comparator: Comparator

    def __post_init__(self):
        _positive(self.vref, "vref")
        _positive(self.temperature, "temperature")


# INPUT

@dataclass(frozen=True)
class Tone:
    """Differential source v(t) = Re(phasor exp(j 2 pi f t)), with series impedance on each side."""
    frequency: float
    phasor: complex
    source_impedance: complex   # each side, at the tone's frequency

    def node_phasor(self, sampler):
        """The input node, where the source meets the input capacitance in track."""
        omega = 2 * math.pi * self.frequency
        return self.phasor / (1 + 1j * omega * self.source_impedance * sampler.input_capacitance)

    def at(self, phasor, times):
        return np.real(phasor * np.exp(2j * math.pi * self.frequency * times))


def tissue_source_impedance(re, ri, cm, series_ohm, frequency=reformat.F0):
    """Zt/2 + Rs, what each input sees of the tissue and its series resistor."""
    return complex(reformat.tissue_impedance(re, ri, cm, frequency) / 2 + series_ohm)


def tissue_tone(re, ri, cm, current_peak, current_phase_deg, series_ohm, frequency=reformat.F0):
    """The tissue driven by i(t) = I0 cos(2 pi f t + phi), seen through a series resistor on each side."""
    tissue = reformat.tissue_impedance(re, ri, cm, frequency)
    current = current_peak * np.exp(1j * math.radians(current_phase_deg))
    return Tone(frequency, complex(tissue * current), tissue_source_impedance(re, ri, cm, series_ohm, frequency))


# LAG
# The held value trails the source by four delays: the source charging the
# input capacitance, the plate trailing the input node through the switch,
# the bottom plates trailing their rails through the drivers, and the
# aperture, the rest of the sampler's effective delay.

def source_lag(source_impedance, input_capacitance):
    """(Re(Zt)/2 + Rs) Cin, s."""
    return source_impedance.real * input_capacitance


def drivers_lag(bits, plate, driver_time_constants):
    """sum(R_i C_i^2)/CT, s, with R_i C_i of each bit's driver."""
    return float(np.dot(bits, driver_time_constants)) / plate


@dataclass(frozen=True)
class Lag:
    """Delay of the held value behind the source at one carrier, term by term, s."""
    frequency: float
    source: float
    switch: float
    drivers: float
    aperture: float

    @property
    def total(self):
        return self.source + self.switch + self.drivers + self.aperture

    @property
    def phase(self):
        """Degrees behind the source."""
        return 360 * self.frequency * self.total


def aperture_lag(sampler, switch, drivers):
    """The sampler's lag less its switch and driver terms, s."""
    return -sampler.effective_delay - switch - drivers


def lag(source_impedance, frequency, sampler, switch, drivers):
    return Lag(frequency, source_lag(source_impedance, sampler.input_capacitance), switch, drivers,
               aperture_lag(sampler, switch, drivers))


# CONVERSION

def dac_value(codes, weights):
    """Sum of the weights of the bits set in each code."""
    codes = np.asarray(codes, dtype=np.int64)
    bits = (codes[..., None] >> np.arange(BITS)) & 1
    return bits @ weights


def successive_approximation(plates, weights, offset=0.0):
    """Codes from the plate difference at each decision, shape (conversions, BITS), bit 9 first.

    The trial word sets the bit under test; the comparator keeps it when
    topp - topn, less the DAC's move from the sample state, exceeds its offset."""
    plates = np.atleast_2d(np.asarray(plates, dtype=float))
    if plates.shape[-1] != BITS:
        raise ModelError(f"plates hold {plates.shape[-1]} decisions a conversion, {BITS} needed")
    start = dac_value(SAMPLE_STATE, weights)
    codes = np.zeros(plates.shape[0], dtype=np.int64)
    for decision, bit in enumerate(range(BITS - 1, -1, -1)):
        trial = codes | (1 << bit)
        keep = plates[:, decision] - (dac_value(trial, weights) - start) > offset
        codes = np.where(keep, trial, codes)
    return codes


def convert(converter, tone, instants, rng=None):
    """Codes of a tone sampled at the given sampling edges.

    With rng None the noise terms (jitter, kT/C, comparator) are off."""
    sampler, comparator = converter.sampler, converter.comparator
    instants = np.asarray(instants, dtype=float)
    count = instants.size
    node = tone.node_phasor(sampler)

    jitter = rng.normal(0, sampler.jitter, count) if rng is not None else 0.0
    held = tone.at(node, instants + sampler.effective_delay + jitter)
    held = held + sampler.pedestal_at(held)
    if rng is not None:
        held = held + rng.normal(0, converter.cdac.ktc_rms(converter.temperature), count)

    # HOLD
    # Droop runs from the sampling edge; feedthrough follows the input's move since it.
    elapsed = DECISION_DELAYS[None, :]
    moved = tone.at(node, instants[:, None] + elapsed) - tone.at(node, instants)[:, None]
    plates = held[:, None] + sampler.droop_at(held)[:, None] * elapsed + sampler.feedthrough * moved
    if rng is not None:
        plates = plates + rng.normal(0, comparator.noise, plates.shape)

    return successive_approximation(plates, converter.cdac.weights(converter.vref), comparator.offset)


# FIGURES

def sndr_tone(converter):
    amplitude = 10 ** (SNDR_LEVEL_DBFS / 20) * converter.vref
    frequency = SNDR_CYCLES / (SNDR_SAMPLES * reformat.T)
    return Tone(frequency, complex(amplitude), complex(SNDR_SOURCE_OHM))


def sndr_codes(converter, rng=None):
    """Codes of the -1 dBFS tone over 1024 conversions."""
    instants = reformat.T * np.arange(SNDR_SAMPLES)
    return convert(converter, sndr_tone(converter), instants, rng)


def sndr_of_codes(codes):
    return spectrum.sndr_db(np.asarray(codes, dtype=float), spectrum.folded_bin(SNDR_CYCLES, SNDR_SAMPLES))


def sndr(converter, rng=None):
    """SNDR in dB of the -1 dBFS tone over 1024 conversions."""
    return sndr_of_codes(sndr_codes(converter, rng))


def transitions(cdac, vref, offset=0.0, steps=32):
    """Input at which the code first reaches each of 1 to 1023, noise off, by bisection.

    A SAR without redundancy gives a code that never falls as its input rises,
    so each transition is a single point."""
    span = (CODES // 2 + 2) * reformat.lsb(vref)
    weights = cdac.weights(vref)
    targets = np.arange(1, CODES)
    low = np.full(targets.size, -span)
    high = np.full(targets.size, span)
    for _ in range(steps):
        middle = (low + high) / 2
        codes = successive_approximation(np.repeat(middle[:, None], BITS, axis=1), weights, offset)
        reached = codes >= targets
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    return (low + high) / 2


def linearity(cdac, vref):
    """(DNL, INL) in LSB of codes 1 to 1022, from the transitions, end points fitted.

    INL is read at the lower transition of each code."""
    edges = transitions(cdac, vref)
    widths = np.diff(edges)
    step = (edges[-1] - edges[0]) / widths.size
    dnl = widths / step - 1
    inl = (edges[:-1] - edges[0]) / step - np.arange(widths.size)
    return dnl, inl
