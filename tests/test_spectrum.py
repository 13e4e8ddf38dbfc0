import math

import numpy as np
import pytest

from iqsar import spectrum
from iqsar.spectrum import SpectrumError


def tones(count, *parts):
    """Sum of (bin, amplitude, phase in radians) cosines over count samples."""
    index = np.arange(count)
    return sum(amplitude * np.cos(2 * np.pi * frequency_bin * index / count + phase)
               for frequency_bin, amplitude, phase in parts)


# SINE FIT

def uneven_time(count=400, stop=20e-6, seed=7):
    return np.sort(np.random.default_rng(seed).uniform(0, stop, count))


def test_fit_sine_with_offset():
    time = uneven_time()
    values = 0.37 * np.cos(2 * np.pi * 250e3 * time + 1.1) + 0.5
    fit = spectrum.fit_sine(time, values, 250e3)
    assert fit.amplitude == pytest.approx(0.37, rel=1e-9)
    assert fit.phase == pytest.approx(1.1, abs=1e-9)
    assert fit.offset == pytest.approx(0.5, abs=1e-9)
    assert fit.slope == 0
    assert fit.residual_rms < 1e-12


def test_fit_sine_with_line():
    time = uneven_time()
    values = 2e-4 * np.cos(2 * np.pi * 250e3 * time - 2.5) + 0.1 + 60.0 * time
    fit = spectrum.fit_sine(time, values, 250e3, line=True)
    assert fit.amplitude == pytest.approx(2e-4, rel=1e-7)
    assert fit.phase == pytest.approx(-2.5, abs=1e-6)
    assert fit.offset == pytest.approx(0.1, abs=1e-9)
    assert fit.slope == pytest.approx(60.0, rel=1e-7)


def test_line_matters_for_a_ramp():
    # Without the line term the ramp leaks into the sine
    time = uneven_time()
    values = 2e-4 * np.cos(2 * np.pi * 250e3 * time) + 60.0 * time
    plain = spectrum.fit_sine(time, values, 250e3)
    assert abs(plain.amplitude / 2e-4 - 1) > 0.03


def test_fit_sine_without_offset():
    time = uneven_time()
    values = 1.5 * np.sin(2 * np.pi * 250e3 * time)
    fit = spectrum.fit_sine(time, values, 250e3, offset=False)
    assert fit.amplitude == pytest.approx(1.5, rel=1e-9)
    assert fit.phase == pytest.approx(-math.pi / 2, abs=1e-9)


def test_fit_sine_rejects_bad_input():
    time = uneven_time()
    values = np.cos(2 * np.pi * 250e3 * time)
    spoiled = values.copy()
    spoiled[10] = np.nan
    with pytest.raises(SpectrumError):
        spectrum.fit_sine(time, spoiled, 250e3)
    with pytest.raises(SpectrumError):
        spectrum.fit_sine(time[:-1], values, 250e3)
    with pytest.raises(SpectrumError):
        spectrum.fit_sine(time[:3], values[:3], 250e3, line=True)
    with pytest.raises(SpectrumError):
        spectrum.fit_sine(np.full(50, 1e-6), np.ones(50), 250e3)
    with pytest.raises(SpectrumError):
        spectrum.fit_sine(time, values, 0.0)
    with pytest.raises(SpectrumError):
        spectrum.fit_sine(None, values, 250e3)


# THD

def test_third_harmonic_of_one_percent():
    samples = tones(128, (31, 1.0, 0.3), (93, 0.01, 1.2))
    assert spectrum.thd_dbc(samples) == pytest.approx(-40.0, abs=1e-6)


def test_folded_harmonics_add():
    # Harmonic 5 of bin 31 lands on bin 155 and folds to 27; harmonic 11 is not counted
    samples = tones(128, (31, 1.0, 0.0), (62, 0.01, 0.4), (155, 0.003, 2.0), (341, 0.05, 0.0))
    expected = 10 * math.log10(0.01**2 + 0.003**2)
    assert spectrum.thd_dbc(samples) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("fundamental, spur, harmonic", [(9, 41, 27), (41, 9, 5)])
def test_thd_finds_fundamental_in_either_order(fundamental, spur, harmonic):
    samples = tones(128, (fundamental, 1.0, 0.0), (spur, 0.5, 0.7), (harmonic, 0.01, 0.0))
    assert spectrum.thd_dbc(samples) == pytest.approx(-40.0, abs=1e-6)


def test_thd_with_given_cycles():
    samples = tones(128, (31, 1.0, 0.0), (93, 0.02, 0.0), (50, 2.0, 0.0))
    assert spectrum.thd_dbc(samples, cycles=31) == pytest.approx(20 * math.log10(0.02), abs=1e-6)


def test_thd_rejects_colliding_harmonics():
    with pytest.raises(SpectrumError, match="folds"):
        spectrum.thd_dbc(tones(64, (8, 1.0, 0.0)))


def test_thd_rejects_bad_records():
    with pytest.raises(SpectrumError):
        spectrum.thd_dbc(tones(8, (1, 1.0, 0.0)))
    with pytest.raises(SpectrumError):
        spectrum.thd_dbc(np.zeros(128))
    samples = tones(128, (31, 1.0, 0.0))
    samples[3] = np.nan
    with pytest.raises(SpectrumError):
        spectrum.thd_dbc(samples)
    with pytest.raises(SpectrumError):
        spectrum.thd_dbc(tones(128, (31, 1.0, 0.0)), cycles=64)


# SNDR

@pytest.mark.parametrize("spur", [5, 200])
def test_sndr_of_two_tones(spur):
    samples = tones(512, (101, 1.0, 0.2), (spur, 1e-3, 1.0))
    assert spectrum.sndr_db(samples) == pytest.approx(60.0, abs=1e-6)


@pytest.mark.parametrize("fundamental, spur", [(101, 37), (37, 101)])
def test_sndr_finds_fundamental_in_either_order(fundamental, spur):
    samples = tones(512, (fundamental, 1.0, 0.0), (spur, 0.1, 0.0))
    assert spectrum.sndr_db(samples) == pytest.approx(20.0, abs=1e-6)


def test_sndr_counts_nyquist_bin_once():
    samples = tones(512, (101, 1.0, 0.0)) + 1e-3 * (-1.0) ** np.arange(512)
    assert spectrum.sndr_db(samples) == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=1e-6)


def test_sndr_of_ideal_ten_bit_quantizer():
    samples = np.round(511.5 * np.cos(2 * np.pi * 1021 * np.arange(4096) / 4096) + 0.5) - 0.5
    assert spectrum.sndr_db(samples) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_sndr_of_white_noise():
    noise = np.random.default_rng(3).normal(0, 1e-3, 4096)
    samples = tones(4096, (1021, 1.0, 0.0)) + noise
    assert spectrum.sndr_db(samples) == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.3)


def test_sndr_rejects_pure_tone_and_short_record():
    with pytest.raises(SpectrumError):
        spectrum.sndr_db(np.cos(np.pi / 2 * np.arange(64)).round())
    with pytest.raises(SpectrumError):
        spectrum.sndr_db(np.ones(10))
