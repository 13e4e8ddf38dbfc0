import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from iqsar import reformat, spectrum

LOG = "run.log"
MIN_ROWS = 16
THRESHOLD = 0.5         # logic level, V
MARGIN = 0.2            # a bit this close to the threshold is unreadable, V

SCALAR = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PROBE = re.compile(r"^v\((.*)\)$")


class BenchError(ValueError):
    pass


# READING

def read_scalars(path, names):
    """Values printed as 'name = number ...' in an ngspice log, by lower-case name."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None

    wanted = {name.lower() for name in names}
    found = {name: [] for name in wanted}
    for number, line in enumerate(text.splitlines(), start=1):
        match = SCALAR.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        fields = match.group(2).split()
        token = fields[0] if fields else ""
        if not NUMBER.fullmatch(token):
            raise BenchError(f"{path.name} line {number}: cannot read a number for {name} in '{line.strip()}'")
        found[name].append(float(token))

    values = {}
    for name in sorted(wanted):
        if not found[name]:
            raise BenchError(f"{path.name} has no value for {name}")
        if len(set(found[name])) > 1:
            listed = ", ".join(f"{value:g}" for value in found[name])
            raise BenchError(f"{path.name} gives {name} different values ({listed})")
        values[name] = found[name][0]
    return values


def _column_name(name):
    name = name.lower()
    match = PROBE.match(name)
    return match.group(1) if match else name


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as arrays by name."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None

    header = [_column_name(name) for name in lines[0].split()] if lines else []
    if not header or header[0] != "time":
        raise BenchError(f"{path.name} does not begin with a header line whose first name is time")
    rows = [line for line in lines[1:] if line.strip()]
    if not rows:
        raise BenchError(f"{path.name} has no rows")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: {error}") from None
    if data.shape[1] != len(header):
        raise BenchError(f"{path.name} has {data.shape[1]} columns but {len(header)} names")
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise BenchError(f"{path.name} row {row + 1} holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path.name}: time runs backwards")

    table = {}
    for name in ["time", *names]:
        count = header.count(name)
        if count != 1:
            raise BenchError(f"{path.name} has {count} columns named {name}; its names are {' '.join(header)}")
        table[name] = data[:, header.index(name)]
    return table


def _whole_number(value, name, least):
    if value != round(value) or value < least:
        raise BenchError(f"{name} = {value:g} is not a whole number of at least {least}")
    return int(value)


def _inside(time, start, stop, what):
    if not start < stop:
        raise BenchError(f"{what} runs from {start:g} s to {stop:g} s, which is empty")
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"{what} ({start:g} s to {stop:g} s) lies outside the data ({time[0]:g} s to {time[-1]:g} s)")


# FEEDTHROUGH

def feedthrough_figures(folder):
    folder = Path(folder)
    scalars = read_scalars(folder / LOG, ["ft_t_start", "ft_t_stop", "ft_freq"])
    table = read_table(folder / "feedthrough.txt", ["vin", "vhold"])
    start, stop, frequency = scalars["ft_t_start"], scalars["ft_t_stop"], scalars["ft_freq"]

    time = table["time"]
    _inside(time, start, stop, "the fit window")
    if frequency <= 0 or (stop - start) * frequency < 1:
        raise BenchError(f"the fit window holds less than one period of {frequency:g} Hz")
    rows = int(np.count_nonzero((time >= start) & (time <= stop)))
    if rows < MIN_ROWS:
        raise BenchError(f"the fit window holds {rows} rows, at least {MIN_ROWS} needed")

    # Resample onto an even grid so that the solver's short steps near edges do not weight the fit
    grid = np.linspace(start, stop, rows)
    vin = np.interp(grid, time, table["vin"])
    vhold = np.interp(grid, time, table["vhold"])

    held = spectrum.fit_sine(grid, vhold, frequency, offset=True, line=True)
    driven = spectrum.fit_sine(grid, vin, frequency, offset=True)
    if driven.amplitude <= 0 or held.amplitude <= 0:
        raise BenchError("a fitted amplitude is zero, so the ratio is undefined")
    return {"feedthrough_db": 20 * math.log10(held.amplitude / driven.amplitude)}


# THD

# A held sample is its input at the sampling edge, moved by the lag and the
# pedestal. At slow the lag is 2.4 ns from the sample node's edge (the track
# time constant and the gate's fall), 1.9 LSB at the zero crossings of the
# full-scale tone, and the pedestal is a 0.24 % gain, 1.2 LSB at the peaks,
# so the worst sample is 2.1 LSB off. At ss and 1.08 V with the passives at
# their best case it is 3.3 LSB (make crossings), so the bound is 4 LSB. A
# switch that never opens lets the plates follow the input for the 450 ns to
# the read, up to 340 LSB.
HELD_ERROR_LSB = 4.0


def falling_edges(time, level, threshold):
    """Times at which level falls through threshold, interpolated."""
    high = level > threshold
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    return time[falls] + (threshold - level[falls]) * (time[falls + 1] - time[falls]) / (
        level[falls + 1] - level[falls])


def held_errors(table, instants, period, threshold, lsb):
    """Held sample less the input at its sampling edge, in LSB, for each read instant.

    Every read must follow exactly one falling edge of the sample node within
    the period before it."""
    edges = falling_edges(table["time"], table["sample"], threshold)
    errors = []
    for index, instant in enumerate(instants):
        before = edges[(edges > instant - period) & (edges < instant)]
        if before.size != 1:
            raise BenchError(f"sample {index} at {instant:g} s follows {before.size} sampling edges "
                             f"in the {period:g} s before it, 1 needed")
        held = np.interp(instant, table["time"], table["vdiff"])
        driven = np.interp(before[0], table["time"], table["vin"])
        errors.append((held - driven) / lsb)
    return np.array(errors)


def thd_figures(folder):
    folder = Path(folder)
    scalars = read_scalars(folder / LOG, ["thd_t_first", "thd_period", "thd_samples", "thd_vhalf", "thd_lsb"])
    table = read_table(folder / "thd.txt", ["vdiff", "vin", "sample"])
    count = _whole_number(scalars["thd_samples"], "thd_samples", spectrum.MIN_SAMPLES)
    period = scalars["thd_period"]
    for name in ("thd_period", "thd_vhalf", "thd_lsb"):
        if scalars[name] <= 0:
            raise BenchError(f"{name} = {scalars[name]:g} is not positive")

    instants = scalars["thd_t_first"] + np.arange(count) * period
    _inside(table["time"], instants[0] - period, instants[-1], "the sampling periods")
    errors = held_errors(table, instants, period, scalars["thd_vhalf"], scalars["thd_lsb"])
    worst = float(np.max(np.abs(errors)))
    if worst > HELD_ERROR_LSB:
        index = int(np.argmax(np.abs(errors)))
        raise BenchError(f"sample {index} is held {errors[index]:.1f} LSB from the input at its sampling edge, "
                         f"more than {HELD_ERROR_LSB:g} LSB, so the record is not a held one")

    samples = np.interp(instants, table["time"], table["vdiff"])
    return {"thd_dbc": spectrum.thd_dbc(samples),
            "thd_held_error_lsb": worst,
            "thd_held_mean_lsb": float(np.mean(errors))}


# ADC

def valid_pulses(time, valid):
    """(rise, fall) times of every complete high pulse, edges interpolated at the threshold."""
    high = valid > THRESHOLD
    edges = np.flatnonzero(high[1:] != high[:-1])
    crossings = time[edges] + (THRESHOLD - valid[edges]) * (time[edges + 1] - time[edges]) / (
        valid[edges + 1] - valid[edges])

    # A pulse already high at the first row has no rising edge
    rising = high[edges + 1]
    if rising.size and not rising[0]:
        crossings, rising = crossings[1:], rising[1:]
    return [(crossings[index], crossings[index + 1]) for index in range(0, rising.size - 1, 2)]


def _logic(level, name, instant):
    if abs(level - THRESHOLD) < MARGIN:
        raise BenchError(f"{name} is {level:.3f} V at {instant:g} s, neither high nor low")
    return int(level > THRESHOLD)


def adc_record(folder):
    """Scalars, codes and phases of the first adc_conversions conversions of an adc run."""
    folder = Path(folder)
    scalars = read_scalars(folder / LOG, [
        "adc_t_first", "adc_f_exc", "adc_i_exc", "adc_phi_exc",
        "adc_re", "adc_ri", "adc_cm", "adc_vref", "adc_conversions"])
    bits = [f"code{bit}" for bit in range(reformat.BITS - 1, -1, -1)]
    table = read_table(folder / "adc.txt", ["valid", "phase1", "phase0", *bits])

    conversions = _whole_number(scalars["adc_conversions"], "adc_conversions", 1)
    t_first, frequency = scalars["adc_t_first"], scalars["adc_f_exc"]
    if abs(frequency - reformat.F0) > 1e-6 * reformat.F0:
        raise BenchError(f"adc_f_exc = {frequency:g} Hz, but the sign pattern needs the carrier at {reformat.F0:g} Hz")

    time = table["time"]
    pulses = valid_pulses(time, table["valid"])
    if len(pulses) < conversions:
        raise BenchError(f"adc.txt holds {len(pulses)} complete valid pulses, {conversions} needed")

    codes, phases = [], []
    for index, (rise, fall) in enumerate(pulses[:conversions]):
        middle = (rise + fall) / 2
        start = t_first + index * reformat.T
        if not start < middle < start + reformat.T:
            raise BenchError(
                f"valid pulse {index} at {middle:g} s lies outside conversion {index} "
                f"({start:g} s to {start + reformat.T:g} s after adc_t_first)")

        level = {name: float(np.interp(middle, time, table[name])) for name in ["phase1", "phase0", *bits]}
        phases.append(2 * _logic(level["phase1"], "phase1", middle) + _logic(level["phase0"], "phase0", middle))
        codes.append(sum(_logic(level[name], name, middle) << (reformat.BITS - 1 - position)
                         for position, name in enumerate(bits)))

    return scalars, codes, phases


def adc_figures(folder):
    scalars, codes, phases = adc_record(folder)
    frequency, t_first = scalars["adc_f_exc"], scalars["adc_t_first"]
    voltage = reformat.phasor(codes, phases, scalars["adc_vref"])
    measured = reformat.impedance(voltage, scalars["adc_i_exc"], scalars["adc_phi_exc"], t_first, frequency)
    tissue = reformat.tissue_impedance(scalars["adc_re"], scalars["adc_ri"], scalars["adc_cm"], frequency)
    magnitude_error, phase_error = reformat.signed_impedance_errors(measured, tissue)
    return {
        "magnitude_ohm": abs(measured),
        "phase_deg": reformat.phase_degrees(measured),
        "magnitude_error_pct": abs(magnitude_error),
        "phase_error_deg": abs(phase_error),
        "magnitude_error_signed_pct": magnitude_error,
        "phase_error_signed_deg": phase_error,
    }


# COMMAND

POSTS = {"adc": adc_figures, "feedthrough": feedthrough_figures, "thd": thd_figures}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in POSTS:
        print(f"usage: python3 -m iqsar.bench {'|'.join(POSTS)}", file=sys.stderr)
        return 2
    kind = arguments[0]

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"iqsar.bench {kind}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    return report(f"iqsar.bench {kind}", lambda: POSTS[kind](folder))


def report(program, produce):
    """Print the figures that produce() returns as 'name = value'; any error, or a figure
    that is not finite, prints nothing but the error and returns 1."""
    try:
        figures = produce()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} came out as {value}")
    except (ValueError, OSError, RuntimeError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
