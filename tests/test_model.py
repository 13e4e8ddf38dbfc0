import math
import re

import numpy as np
import pytest

from iqsar import characterise, command, model, reformat
from iqsar.bench import BenchError
from iqsar.blocks import SimulationError
from iqsar.model import ModelError

UNIT = 3.6e-15
VREF = 1.0
LSB = reformat.lsb(VREF)


def ideal_cdac(msb_units=512, rest=UNIT):
    bits = [UNIT * 2**bit for bit in range(model.BITS)]
    bits[-1] = UNIT * msb_units
    return model.Cdac(bits, bits, sum(bits) + rest, sum(bits) + rest)


def ideal_converter(noise=0.0, offset=0.0, cdac=None, jitter=0.0):
    levels = (-1.0, -0.5, 0.0, 0.5, 1.0)
    sampler = model.Sampler(4e-12, 0.0, levels, (0.0,) * 5, (0.0,) * 5, 0.0, jitter)
    return model.Converter(VREF, 300.0, cdac or ideal_cdac(), sampler, model.Comparator(offset, noise))


# KNOWN ANSWERS

def test_ktc_of_one_picofarad_each_side():
    cdac = model.Cdac([1e-13] * 10, [1e-13] * 10, 1e-12 + 1e-30, 1e-12 + 1e-30)
    expected = math.sqrt(model.BOLTZMANN * 300 * 2 / 1e-12)
    assert cdac.ktc_rms(300) == pytest.approx(expected, rel=1e-9)
    assert cdac.ktc_rms(300) == pytest.approx(91.0e-6, rel=2e-3)


@pytest.mark.parametrize("steps", [-512, -300, -1, 0, 1, 7, 300, 511])
def test_codes_follow_the_input_with_its_sign(steps):
    weights = ideal_cdac().weights(VREF)
    vd = (steps + 0.5) * LSB
    code = model.successive_approximation(np.full((1, model.BITS), vd), weights)[0]
    assert code == model.SAMPLE_STATE + steps


def test_weights_halve_with_each_bit():
    weights = ideal_cdac().weights(VREF)
    assert weights[-1] == pytest.approx(VREF, rel=1e-12)
    assert weights[0] == pytest.approx(LSB, rel=1e-12)
    assert np.allclose(weights[1:] / weights[:-1], 2)


def test_offset_moves_the_codes_down():
    weights = ideal_cdac().weights(VREF)
    plates = np.full((1, model.BITS), 10.5 * LSB)
    plain = model.successive_approximation(plates, weights)[0]
    shifted = model.successive_approximation(plates, weights, offset=3 * LSB)[0]
    assert plain - shifted == 3


def test_ideal_array_is_linear():
    dnl, inl = model.linearity(ideal_cdac(), VREF)
    assert np.max(np.abs(dnl)) < 0.05
    assert np.max(np.abs(inl)) < 0.05


def test_msb_one_unit_short_narrows_code_511():
    dnl, _ = model.linearity(ideal_cdac(msb_units=511), VREF)
    assert np.argmin(dnl) + 1 == 511
    assert dnl[510] == pytest.approx(-1.0, abs=0.05)


def test_sndr_of_the_quantiser_alone():
    # 10 bits at -1 dBFS: 6.02 N + 1.76 - 1 dB
    assert model.sndr(ideal_converter()) == pytest.approx(60.96, abs=0.4)


def test_comparator_noise_of_one_quantisation_step_costs_3_db():
    quiet = model.sndr(ideal_converter())
    noisy = model.sndr(ideal_converter(noise=LSB / math.sqrt(12)), np.random.default_rng(1))
    assert quiet - noisy == pytest.approx(3.0, abs=0.6)


def test_jitter_limit_of_a_tone():
    # Jitter alone, far above the quantiser: SNR = -20 log(2 pi f sigma)
    converter = ideal_converter(jitter=2e-9)
    frequency = model.SNDR_CYCLES / (model.SNDR_SAMPLES * reformat.T)
    expected = -20 * math.log10(2 * math.pi * frequency * 2e-9)
    assert model.sndr(converter, np.random.default_rng(2)) == pytest.approx(expected, abs=1.0)


def test_source_lag_of_an_rc():
    tone = model.Tone(250e3, 1.0 + 0j, 1000.0)
    node = tone.node_phasor(ideal_converter().sampler)
    assert math.degrees(math.atan2(node.imag, node.real)) == pytest.approx(
        -math.degrees(math.atan(2 * math.pi * 250e3 * 1000 * 4e-12)), rel=1e-9)


def test_tissue_tone_is_current_times_impedance():
    tone = model.tissue_tone(560, 820, 1.5e-9, 2e-3, 30.0, 100.0)
    tissue = reformat.tissue_impedance(560, 820, 1.5e-9)
    assert abs(tone.phasor) == pytest.approx(abs(tissue) * 2e-3)
    assert tone.source_impedance == pytest.approx(tissue / 2 + 100)


# BAD INPUT

def test_cdac_with_a_bit_missing_fails():
    with pytest.raises(ModelError, match="9 values, 10 needed"):
        model.Cdac([UNIT] * 9, [UNIT] * 10, 1e-12, 1e-12)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1e-15, 0.0])
def test_cdac_with_a_bad_capacitance_fails(value):
    bits = [UNIT] * 10
    bits[3] = value
    with pytest.raises(ModelError):
        model.Cdac(bits, [UNIT] * 10, 1e-12, 1e-12)


def test_sampler_levels_out_of_order_fail():
    with pytest.raises(ModelError, match="rising order"):
        model.Sampler(4e-12, 0.0, (0.0, -1.0, 0.5, 1.0), (0,) * 4, (0,) * 4, 0.0, 0.0)


def test_sampler_with_a_garbled_pedestal_fails():
    with pytest.raises(ModelError, match="pedestal"):
        model.Sampler(4e-12, 0.0, (-1.0, 0.0, 0.5, 1.0), (0, float("nan"), 0, 0), (0,) * 4, 0.0, 0.0)


def cdac_log(monkeypatch, tmp_path, text):
    """characterise.cdac on a deck log of the given text, with no ngspice."""
    log = tmp_path / "run.log"
    log.write_text(text)
    monkeypatch.setattr(characterise, "run_deck", lambda *arguments, **keywords: log)
    return characterise.cdac(None, None, tmp_path)


def full_cdac_log(**changes):
    values = {f"cdac_c{side}{bit}": f"{UNIT * 2**bit:.6e}" for side in "pn" for bit in range(model.BITS)}
    values.update(cdac_totalp="3.7e-12", cdac_totaln="3.7e-12")
    values.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in values.items() if value is not None)


def test_cdac_figures_are_read(monkeypatch, tmp_path):
    run = cdac_log(monkeypatch, tmp_path, full_cdac_log())
    assert run.bits_p[9] == pytest.approx(UNIT * 512)
    assert run.total_n == pytest.approx(3.7e-12)


def test_missing_block_figure_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="cdac_cn3"):
        cdac_log(monkeypatch, tmp_path, full_cdac_log(cdac_cn3=None))


@pytest.mark.parametrize("value", ["nan", "3.6fF", "failed"])
def test_garbled_block_figure_fails(monkeypatch, tmp_path, value):
    with pytest.raises(BenchError, match="cdac_cp2"):
        cdac_log(monkeypatch, tmp_path, full_cdac_log(cdac_cp2=value))


def test_block_figure_out_of_range_fails(monkeypatch, tmp_path):
    with pytest.raises(BenchError, match="cdac_cp4"):
        cdac_log(monkeypatch, tmp_path, full_cdac_log(cdac_cp4="3.6e-3"))


def test_mismatch_header_of_a_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerCAP.lib cap_wcs\n.option seed=1\n")
    text = characterise.mismatch_header(header, tmp_path).read_text()
    assert ".lib /kit/cornerCAP.lib cap_wcs_mismatch\n" in text
    assert "mos_ss\n" in text


def test_mismatch_header_without_capacitors_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(SimulationError, match="0 capacitor sections"):
        characterise.mismatch_header(header, tmp_path)


# LAG

def lag_sampler(effective_delay, input_capacitance=4.8e-12):
    levels = (-1.0, -0.5, 0.0, 0.5, 1.0)
    return model.Sampler(input_capacitance, effective_delay, levels, (0.0,) * 5, (0.0,) * 5, 0.0, 0.0)


def test_source_lag_takes_half_the_tissue_and_the_series_resistor():
    source = model.tissue_source_impedance(560, 820, 1.5e-9, 100.0)
    tissue = reformat.tissue_impedance(560, 820, 1.5e-9)
    assert source == pytest.approx(tissue / 2 + 100)
    assert model.source_lag(source, 4.8e-12) == pytest.approx((352.39 / 2 + 100) * 4.8e-12, rel=1e-4)


def test_tissue_resistance_falls_at_1_mhz():
    low = model.tissue_source_impedance(560, 820, 1.5e-9, 100.0, 250e3)
    high = model.tissue_source_impedance(560, 820, 1.5e-9, 100.0, 1e6)
    assert 2 * (low.real - 100) == pytest.approx(352.39, abs=0.01)
    assert 2 * (high.real - 100) == pytest.approx(334.09, abs=0.01)


def test_drivers_of_equal_time_constant_give_it_back_over_the_plate():
    bits = [UNIT * 2**bit for bit in range(model.BITS)]
    lag = model.drivers_lag(bits, UNIT * 1024, [1e-9] * model.BITS)
    assert lag == pytest.approx(1e-9 * 1023 / 1024, rel=1e-12)


def test_msb_driver_alone_gives_r_c_squared_over_the_plate():
    bits = [UNIT * 2**bit for bit in range(model.BITS)]
    constants = [0.0] * (model.BITS - 1) + [360 * bits[-1]]
    assert model.drivers_lag(bits, 4.04e-12, constants) == pytest.approx(360 * bits[-1] ** 2 / 4.04e-12, rel=1e-12)


def test_lag_adds_its_terms_and_turns_them_into_phase():
    budget = model.Lag(250e3, 1.0e-9, 0.5e-9, 0.3e-9, 0.2e-9)
    assert budget.total == pytest.approx(2.0e-9, rel=1e-12)
    assert budget.phase == pytest.approx(0.18, rel=1e-12)


def test_aperture_is_the_rest_of_a_lagging_effective_delay():
    sampler = lag_sampler(-1.5e-9)
    assert model.aperture_lag(sampler, 0.9e-9, 0.7e-9) == pytest.approx(-0.1e-9, rel=1e-9)
    budget = model.lag(complex(300, -40), 1e6, sampler, 0.9e-9, 0.7e-9)
    assert budget.source == pytest.approx(300 * 4.8e-12, rel=1e-12)
    assert budget.total == pytest.approx(300 * 4.8e-12 + 1.5e-9, rel=1e-12)


def test_lag_phase_matches_the_model_held_value():
    # The held value of convert() is the node phasor one effective delay late
    sampler = lag_sampler(-1.5e-9)
    source = model.tissue_source_impedance(560, 820, 1.5e-9, 100.0, 1e6)
    tone = model.Tone(1e6, 1.0 + 0j, source)
    held = tone.node_phasor(sampler) * np.exp(2j * math.pi * 1e6 * sampler.effective_delay)
    budget = model.lag(source, 1e6, sampler, 0.9e-9, 0.7e-9)
    assert -math.degrees(np.angle(held)) == pytest.approx(budget.phase, rel=2e-3)


def test_lag_figures_of_the_nominal_tissue():
    capacitances = characterise.Capacitances(
        tuple(UNIT * 2**bit for bit in range(model.BITS)), tuple(UNIT * 2**bit for bit in range(model.BITS)),
        3.7e-12, 3.7e-12)
    cdac = model.Cdac(capacitances.bits_p, capacitances.bits_n, UNIT * 1024, UNIT * 1024)
    converter = model.Converter(VREF, 300.0, cdac, lag_sampler(-1.5e-9), model.Comparator(0.0, 0.0))
    constants = (1e-9,) * model.BITS
    run = characterise.SamplerRun(0.5, 0.5, 4.8e-12, 0.9e-9, -1.5e-9, (), (), (), constants, constants)
    figures = command.lag_figures(capacitances, run, converter)

    source = (352.39 / 2 + 100) * 4.8e-3
    assert figures["effective_delay_ns"] == pytest.approx(1.5, rel=1e-9)
    assert figures["lag_switch_ns"] == pytest.approx(0.9, rel=1e-9)
    assert figures["lag_drivers_ns"] == pytest.approx(1023 / 1024, rel=1e-9)
    assert figures["lag_aperture_ns"] == pytest.approx(1.5 - 0.9 - 1023 / 1024, rel=1e-9)
    assert figures["lag_source_250khz_ns"] == pytest.approx(source, rel=1e-4)
    assert figures["lag_total_250khz_ns"] == pytest.approx(source + 1.5, rel=1e-4)
    assert figures["lag_phase_250khz_deg"] == pytest.approx(0.09 * (source + 1.5), rel=1e-4)
    assert figures["lag_source_1mhz_ns"] == pytest.approx((334.09 / 2 + 100) * 4.8e-3, rel=1e-4)


def test_lag_tissue_is_the_adc_bench_tissue():
    text = (characterise.ROOT / "benches" / "adc.sp").read_text()
    params = dict(re.findall(r"(\w+)=([\w.]+)", " ".join(line for line in text.splitlines()
                                                        if line.startswith(".param"))))
    re_ohm, ri_ohm, cm = command.TISSUE
    assert (float(params["re"]), float(params["ri"])) == (re_ohm, ri_ohm)
    assert params["cm"] == "1.5n" and cm == 1.5e-9
    assert float(params["r_series"]) == command.SERIES_OHM


def sampler_log(monkeypatch, tmp_path, **changes):
    """characterise.sampler on a deck log with the given figures changed, with no ngspice."""
    values = {}
    for level in range(characterise.LEVELS):
        values.update({f"sampler_input{level}": -1.0 + 0.5 * level, f"sampler_pedestal{level}": 1e-4,
                       f"sampler_droop{level}": 0.0})
        for side in "pn":
            values.update({f"sampler_cin{side}{level}": 4.8e-12, f"sampler_tau{side}{level}": 0.9e-9})
    for side in "pn":
        values[f"sampler_msb_share{side}"] = 0.45
        values.update({f"sampler_bottom{side}{bit}": 8e-10 for bit in range(model.BITS)})
    values["sampler_effective_delay"] = -1.48e-9
    values.update(changes)
    log = tmp_path / "run.log"
    log.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    monkeypatch.setattr(characterise, "run_deck", lambda *arguments, **keywords: log)
    return characterise.sampler(None, None, tmp_path)


def test_driver_time_constants_are_read(monkeypatch, tmp_path):
    run = sampler_log(monkeypatch, tmp_path, sampler_bottomn9=7.2e-10)
    assert run.time_constant == pytest.approx(0.9e-9)
    assert run.bottom_p == (8e-10,) * model.BITS
    assert run.bottom_n[9] == pytest.approx(7.2e-10)


@pytest.mark.parametrize("value", ["-8e-10", "0", "6e-8"])
def test_driver_time_constant_out_of_range_fails(monkeypatch, tmp_path, value):
    with pytest.raises(BenchError, match="driver time constants"):
        sampler_log(monkeypatch, tmp_path, sampler_bottomp9=value)
