import cmath
import math

import numpy as np

F0 = 250e3              # carrier, Hz
T = 25e-6               # conversion period, s
BITS = 10
CODES = 2**BITS
MID_CODE = CODES // 2
MIN_CONVERSIONS = 16


class RecordError(ValueError):
    pass


def lsb(vref):
    return 2.0 * vref / CODES


def check_record(codes, phases):
    """Return the codes as integers after checking the record and its phase order."""
    if codes is None or phases is None:
        raise RecordError("the record has no codes or no phases")

    codes = np.asarray(codes, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if codes.ndim != 1 or phases.ndim != 1:
        raise RecordError("codes and phases must be one-dimensional")
    if codes.size != phases.size:
        raise RecordError(f"{codes.size} codes but {phases.size} phases")

    count = codes.size
    if count < MIN_CONVERSIONS:
        raise RecordError(f"truncated record: {count} conversions, at least {MIN_CONVERSIONS} needed")
    if count % 4:
        raise RecordError(f"{count} conversions is not a whole number of groups of four")

    if not np.all(np.isfinite(codes)):
        raise RecordError(f"code {int(np.flatnonzero(~np.isfinite(codes))[0])} is not a number")
    if not np.all(np.isfinite(phases)):
        raise RecordError(f"phase {int(np.flatnonzero(~np.isfinite(phases))[0])} is not a number")

    bad = np.flatnonzero((codes != np.round(codes)) | (codes < 0) | (codes > CODES - 1))
    if bad.size:
        raise RecordError(f"code {codes[bad[0]]:g} of conversion {int(bad[0])} is outside 0 to {CODES - 1}")

    expected = np.arange(count) % 4
    bad = np.flatnonzero(phases != expected)
    if bad.size:
        index = int(bad[0])
        raise RecordError(
            f"conversion {index} has phase {phases[index]:g}, expected {expected[index]}; "
            "phases must run 0, 1, 2, 3 from conversion 0")

    return codes.astype(int)


def phasor(codes, phases, vref):
    """Voltage phasor p + jq at the first sampling instant, in volts."""
    if not (math.isfinite(vref) and vref > 0):
        raise RecordError(f"reference {vref!r} V is not a positive number")
    codes = check_record(codes, phases)

    x = (codes - MID_CODE) * lsb(vref)
    groups = x.reshape(-1, 4)

    # Phases 0 to 3 hold p, -q, -p, q, and each pair difference cancels the offset
    p = np.mean((groups[:, 0] - groups[:, 2]) / 2)
    q = np.mean((groups[:, 3] - groups[:, 1]) / 2)
    return complex(p, q)


def wrap_degrees(angle):
    """Wrap an angle to (-180, 180] degrees."""
    return angle - 360.0 * math.ceil((angle - 180.0) / 360.0)


def phase_degrees(value):
    return wrap_degrees(math.degrees(math.atan2(value.imag, value.real)))


def excitation_angle(t_first, current_phase_deg, frequency=F0):
    """Angle of I0 cos(2 pi f t + phi) at the first sampling edge, in radians."""
    return 2 * math.pi * frequency * t_first + math.radians(current_phase_deg)


def impedance(voltage, current_peak, current_phase_deg, t_first, frequency=F0):
    """Impedance from the voltage phasor and the excitation current i(t) = I0 cos(2 pi f t + phi)."""
    for name, value in (("current", current_peak), ("current phase", current_phase_deg),
                        ("first sampling edge", t_first), ("frequency", frequency)):
        if not math.isfinite(value):
            raise RecordError(f"{name} {value!r} is not a number")
    if current_peak <= 0:
        raise RecordError(f"current {current_peak!r} A must be positive")
    if not math.isfinite(abs(voltage)):
        raise RecordError("voltage phasor is not a number")

    current = cmath.rect(current_peak, excitation_angle(t_first, current_phase_deg, frequency))
    return voltage / current


def tissue_impedance(re, ri, cm, frequency=F0):
    """Re in parallel with Ri in series with Cm."""
    for name, value in (("Re", re), ("Ri", ri), ("Cm", cm), ("frequency", frequency)):
        if not (math.isfinite(value) and value > 0):
            raise RecordError(f"{name} {value!r} is not a positive number")

    omega = 2 * math.pi * frequency
    branch = ri + 1 / (1j * omega * cm)
    return re * branch / (re + branch)


def signed_impedance_errors(measured, reference):
    """Return (magnitude error in percent, phase error in degrees), measured less reference.

    A tracking lag makes the phase error negative."""
    if abs(reference) == 0:
        raise RecordError("reference impedance is zero")
    magnitude_error = 100 * (abs(measured) - abs(reference)) / abs(reference)
    phase_error = wrap_degrees(phase_degrees(measured) - phase_degrees(reference))
    return magnitude_error, phase_error


def impedance_errors(measured, reference):
    """Return (magnitude error in percent, phase error in degrees), both as absolute values."""
    magnitude_error, phase_error = signed_impedance_errors(measured, reference)
    return abs(magnitude_error), abs(phase_error)
