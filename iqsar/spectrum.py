import math
from dataclasses import dataclass

import numpy as np

MIN_SAMPLES = 16


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class SineFit:
    """y = amplitude cos(2 pi f t + phase) + offset + slope t, phase in radians."""
    amplitude: float
    phase: float
    offset: float
    slope: float
    residual_rms: float


def _finite_record(values, name):
    if values is None:
        raise SpectrumError(f"no {name} given")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise SpectrumError(f"{name} must be one-dimensional")
    if not np.all(np.isfinite(values)):
        raise SpectrumError(f"{name} holds a value that is not a number")
    return values


def fit_sine(time, values, frequency, offset=True, line=False):
    """Least-squares fit of a sine at a known frequency, with an optional offset and line."""
    time = _finite_record(time, "time")
    values = _finite_record(values, "values")
    if time.size != values.size:
        raise SpectrumError(f"{time.size} times but {values.size} values")
    if not (math.isfinite(frequency) and frequency > 0):
        raise SpectrumError(f"frequency {frequency!r} is not a positive number")

    # Centre the line term to keep the normal equations well conditioned
    centre = float(np.mean(time))
    omega = 2 * math.pi * frequency
    columns = [np.cos(omega * time), np.sin(omega * time)]
    if offset:
        columns.append(np.ones_like(time))
    if line:
        columns.append(time - centre)
    basis = np.column_stack(columns)

    if time.size <= basis.shape[1]:
        raise SpectrumError(f"{time.size} points are too few for {basis.shape[1]} terms")
    solution, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise SpectrumError("the fit is singular; the record cannot separate the sine from the other terms")

    a, b = solution[0], solution[1]
    constant = solution[2] if offset else 0.0
    slope = solution[-1] if line else 0.0
    residual = values - basis @ solution
    return SineFit(
        amplitude=float(math.hypot(a, b)),
        phase=float(math.atan2(-b, a)),
        offset=float(constant - slope * centre),
        slope=float(slope),
        residual_rms=float(np.sqrt(np.mean(residual**2))),
    )


def power_spectrum(samples):
    """One-sided power of each bin 0..N/2, so that a sine of amplitude A gives A^2/2."""
    samples = _finite_record(samples, "samples")
    if samples.size < MIN_SAMPLES:
        raise SpectrumError(f"{samples.size} samples are too few, at least {MIN_SAMPLES} needed")

    count = samples.size
    power = np.abs(np.fft.rfft(samples))**2 / count**2
    power[1:] *= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def fundamental_bin(power, cycles=None):
    """Bin of the fundamental: the given number of cycles, or else the largest bin above DC."""
    last = power.size - 1
    if cycles is None:
        found = 1 + int(np.argmax(power[1:]))
    elif not (math.isfinite(cycles) and cycles == round(cycles) and 0 < cycles < last):
        raise SpectrumError(f"{cycles!r} cycles is not a bin between DC and Nyquist")
    else:
        found = int(cycles)

    if power[found] <= 0:
        raise SpectrumError(f"bin {found} of the fundamental holds no power")
    return found


def folded_bin(frequency_bin, count):
    """Alias of a bin of an N-point record into the first Nyquist zone."""
    folded = frequency_bin % count
    return count - folded if folded > count // 2 else folded


def thd_dbc(samples, cycles=None, highest_harmonic=10):
    """THD of a coherently sampled record, harmonics 2 up to highest_harmonic folded, in dBc."""
    if highest_harmonic < 2:
        raise SpectrumError(f"highest harmonic {highest_harmonic!r} must be at least 2")
    power = power_spectrum(samples)
    count = len(samples)
    fundamental = fundamental_bin(power, cycles)

    bins = [folded_bin(order * fundamental, count) for order in range(2, highest_harmonic + 1)]
    for order, harmonic in zip(range(2, highest_harmonic + 1), bins):
        if harmonic in (0, fundamental) or bins.count(harmonic) > 1:
            raise SpectrumError(
                f"harmonic {order} of bin {fundamental} folds onto bin {harmonic}, "
                f"which DC, the fundamental or another harmonic also holds in {count} samples")

    distortion = float(np.sum(power[bins]))
    if distortion <= 0:
        raise SpectrumError("the record holds no harmonic power, so THD is undefined")
    return 10 * math.log10(distortion / power[fundamental])


def sndr_db(samples, cycles=None):
    """SNDR of a coherently sampled record: the fundamental against every other bin above DC."""
    power = power_spectrum(samples)
    fundamental = fundamental_bin(power, cycles)

    others = np.ones(power.size, dtype=bool)
    others[[0, fundamental]] = False
    rest = float(np.sum(power[others]))
    if rest <= 0:
        raise SpectrumError("the record holds no noise or distortion, so SNDR is undefined")
    return 10 * math.log10(power[fundamental] / rest)
