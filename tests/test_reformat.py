import math

import numpy as np
import pytest

from iqsar import reformat
from iqsar.reformat import RecordError
from synthetic import T_FIRST, carrier_codes, tissue_codes

AMPLITUDE = 0.7         # about -3 dBFS, V
MAGNITUDE_TOLERANCE = 0.3   # percent; locked quantization leaves about 0.15
PHASE_TOLERANCE = 0.15      # degrees

TISSUE = reformat.tissue_impedance(560, 820, 1.5e-9)


def assert_phasor(voltage, amplitude, phase_deg):
    assert abs(voltage) == pytest.approx(amplitude, rel=MAGNITUDE_TOLERANCE / 100)
    assert reformat.wrap_degrees(reformat.phase_degrees(voltage) - phase_deg) == pytest.approx(
        0, abs=PHASE_TOLERANCE)


# CARRIER RECOVERY

@pytest.mark.parametrize("phase_deg", [61.3, -127.4, 14.2, 172.5])
def test_carrier_recovered(phase_deg):
    codes, phases = carrier_codes(AMPLITUDE, phase_deg)
    voltage = reformat.phasor(codes, phases, vref=1.0)
    at_first_edge = math.degrees(2 * math.pi * reformat.F0 * T_FIRST) + phase_deg
    assert_phasor(voltage, AMPLITUDE, at_first_edge)


@pytest.mark.parametrize("offset_lsb", [20, -20])
def test_offset_removed(offset_lsb):
    codes, phases = carrier_codes(AMPLITUDE, 61.3, offset_lsb=offset_lsb)
    voltage = reformat.phasor(codes, phases, vref=1.0)
    at_first_edge = math.degrees(2 * math.pi * reformat.F0 * T_FIRST) + 61.3
    assert_phasor(voltage, AMPLITUDE, at_first_edge)


def test_reference_scales_lsb():
    codes, phases = carrier_codes(0.45, 61.3, vref=0.6)
    assert abs(reformat.phasor(codes, phases, vref=0.6)) == pytest.approx(0.45, rel=0.005)


def test_longer_record_averages_groups():
    codes, phases = carrier_codes(AMPLITUDE, -33.0, conversions=32)
    voltage = reformat.phasor(codes, phases, vref=1.0)
    assert_phasor(voltage, AMPLITUDE, math.degrees(2 * math.pi * reformat.F0 * T_FIRST) - 33.0)


# IMPEDANCE

def test_tissue_value():
    assert abs(TISSUE) == pytest.approx(358.13, abs=0.01)
    assert reformat.phase_degrees(TISSUE) == pytest.approx(-10.27, abs=0.01)


@pytest.mark.parametrize("current_phase_deg", [0.0, 37.0, -101.0])
def test_tissue_recovered(current_phase_deg):
    current = 2e-3
    codes, phases = tissue_codes(TISSUE, current, current_phase_deg)
    voltage = reformat.phasor(codes, phases, vref=1.0)
    measured = reformat.impedance(voltage, current, current_phase_deg, T_FIRST)
    magnitude_error, phase_error = reformat.impedance_errors(measured, TISSUE)
    assert magnitude_error < MAGNITUDE_TOLERANCE
    assert phase_error < PHASE_TOLERANCE


def test_excitation_taken_at_first_edge():
    # One clock early is 140.6 degrees of carrier
    current = 2e-3
    codes, phases = tissue_codes(TISSUE, current, 0.0)
    voltage = reformat.phasor(codes, phases, vref=1.0)
    measured = reformat.impedance(voltage, current, 0.0, T_FIRST - 1 / 640e3)
    assert reformat.impedance_errors(measured, TISSUE)[1] == pytest.approx(140.625, abs=PHASE_TOLERANCE)


@pytest.mark.parametrize("scale, shift_deg", [(1.02, 0.5), (0.98, -0.5)])
def test_impedance_errors_are_absolute(scale, shift_deg):
    measured = TISSUE * scale * complex(math.cos(math.radians(shift_deg)), math.sin(math.radians(shift_deg)))
    magnitude_error, phase_error = reformat.impedance_errors(measured, TISSUE)
    assert magnitude_error == pytest.approx(2.0, abs=1e-9)
    assert phase_error == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("scale, shift_deg", [(1.02, 0.5), (0.98, -0.5)])
def test_signed_errors_keep_their_sign(scale, shift_deg):
    measured = TISSUE * scale * complex(math.cos(math.radians(shift_deg)), math.sin(math.radians(shift_deg)))
    magnitude_error, phase_error = reformat.signed_impedance_errors(measured, TISSUE)
    assert magnitude_error == pytest.approx(100 * (scale - 1), abs=1e-9)
    assert phase_error == pytest.approx(shift_deg, abs=1e-9)


def test_signed_phase_error_wraps():
    reference = complex(math.cos(math.radians(179)), math.sin(math.radians(179)))
    measured = complex(math.cos(math.radians(-179)), math.sin(math.radians(-179)))
    assert reformat.signed_impedance_errors(measured, reference)[1] == pytest.approx(2.0, abs=1e-9)
    assert reformat.signed_impedance_errors(reference, measured)[1] == pytest.approx(-2.0, abs=1e-9)


def test_phase_error_wraps():
    reference = complex(math.cos(math.radians(179)), math.sin(math.radians(179)))
    measured = complex(math.cos(math.radians(-179)), math.sin(math.radians(-179)))
    assert reformat.impedance_errors(measured, reference)[1] == pytest.approx(2.0, abs=1e-9)
    assert reformat.impedance_errors(reference, measured)[1] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("angle, wrapped", [
    (0, 0), (180, 180), (-180, 180), (190, -170), (-190, 170), (540, 180), (-725, -5)])
def test_wrap_degrees(angle, wrapped):
    assert reformat.wrap_degrees(angle) == pytest.approx(wrapped)


# REJECTED RECORDS

def good_record():
    codes, phases = carrier_codes(AMPLITUDE, 61.3)
    return codes.astype(float), phases.astype(float)


@pytest.mark.parametrize("conversions", [15, 12, 0])
def test_truncated_record_rejected(conversions):
    codes, phases = carrier_codes(AMPLITUDE, 61.3, conversions=conversions)
    with pytest.raises(RecordError, match="truncated"):
        reformat.phasor(codes, phases, vref=1.0)


def test_partial_group_rejected():
    codes, phases = carrier_codes(AMPLITUDE, 61.3, conversions=18)
    with pytest.raises(RecordError, match="groups of four"):
        reformat.phasor(codes, phases, vref=1.0)


@pytest.mark.parametrize("phases", [
    np.arange(1, 17) % 4,
    np.tile([0, 1, 3, 2], 4),
    np.tile([0, 3, 2, 1], 4),
    np.r_[np.arange(8) % 4, np.arange(1, 9) % 4],
])
def test_wrong_phase_order_rejected(phases):
    codes, _ = good_record()
    with pytest.raises(RecordError, match="phase"):
        reformat.phasor(codes, phases, vref=1.0)


@pytest.mark.parametrize("bad", [1024, -1, 511.5, np.nan, np.inf])
def test_bad_code_rejected(bad):
    codes, phases = good_record()
    codes[5] = bad
    with pytest.raises(RecordError, match="code"):
        reformat.phasor(codes, phases, vref=1.0)


def test_missing_input_rejected():
    codes, phases = good_record()
    with pytest.raises(RecordError):
        reformat.phasor(None, phases, vref=1.0)
    with pytest.raises(RecordError):
        reformat.phasor(codes, None, vref=1.0)
    with pytest.raises(RecordError):
        reformat.phasor(codes, phases[:-1], vref=1.0)
    with pytest.raises(RecordError):
        reformat.phasor(codes, phases, vref=0.0)
    with pytest.raises(RecordError):
        reformat.impedance(1 + 1j, float("nan"), 0.0, T_FIRST)
    with pytest.raises(RecordError):
        reformat.tissue_impedance(560, 820, float("nan"))
