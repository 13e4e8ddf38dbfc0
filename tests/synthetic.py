import numpy as np

from iqsar import reformat

CLOCK = 640e3           # 16 cycles a conversion
HIGH = 1.2              # logic high, V
T_FIRST = 10e-6 + 4.5 / CLOCK   # reset released at 10 us, sample falls in cycle 4


def carrier_codes(amplitude, phase_deg, t_first=T_FIRST, conversions=16, offset_lsb=0.0, vref=1.0):
    """Codes of amplitude cos(2 pi F0 t + phase) sampled at t_first + n T, with phases n mod 4."""
    index = np.arange(conversions)
    instants = t_first + index * reformat.T
    volts = amplitude * np.cos(2 * np.pi * reformat.F0 * instants + np.radians(phase_deg))
    codes = np.round(reformat.MID_CODE + volts / reformat.lsb(vref) + offset_lsb)
    return np.clip(codes, 0, reformat.CODES - 1).astype(int), index % 4


def tissue_codes(impedance, current_peak, current_phase_deg, **options):
    """Codes of the voltage that i(t) = I0 cos(2 pi F0 t + phi) drives into the given impedance."""
    phase = current_phase_deg + np.degrees(np.angle(impedance))
    return carrier_codes(abs(impedance) * current_peak, phase, **options)


def write_scalars(folder, values, extra=""):
    lines = [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    (folder / "run.log").write_text("Circuit: synthetic\n\n" + "\n".join(lines) + "\n" + extra)


def write_adc_record(folder, codes, phases, t_first=T_FIRST, step=0.25e-6):
    """adc.txt as the adc deck writes it: valid, phase and code levels on the time grid."""
    codes, phases = np.asarray(codes), np.asarray(phases)
    start = t_first - 4.5 / CLOCK
    time = np.arange(0, start + (len(codes) + 0.5) * reformat.T, step)

    # Output register loads and valid pulses in cycle 15
    loads = start + np.arange(len(codes)) * reformat.T + 15 / CLOCK
    held = np.searchsorted(loads, time, side="right") - 1
    valid = (held >= 0) & (time < loads[np.maximum(held, 0)] + 1 / CLOCK)
    code = np.where(held >= 0, codes[np.maximum(held, 0)], reformat.MID_CODE)
    phase = np.where(held >= 0, phases[np.maximum(held, 0)], 0)

    columns = [time, HIGH * valid, HIGH * ((phase >> 1) & 1), HIGH * (phase & 1)]
    columns += [HIGH * ((code >> bit) & 1) for bit in range(9, -1, -1)]
    names = ["time", "v(valid)", "phase1", "phase0"] + [f"code{bit}" for bit in range(9, -1, -1)]
    np.savetxt(folder / "adc.txt", np.column_stack(columns), fmt="%.8e", header=" ".join(names), comments="")
