import os

# One thread a run, as for ngspice: numpy's BLAS would take every core.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import math  # noqa: E402
import sys  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

from iqsar import bench, characterise, comparator, model, reformat  # noqa: E402
from iqsar.bench import BenchError  # noqa: E402
from iqsar.blocks import ROOT, SimulationError, environment, run_deck  # noqa: E402

ADC_DECK = ROOT / "benches" / "adc.sp"
ADC_TIMEOUT = 3600
CONVERSION_HOLD = 10.5 * model.CLOCK_PERIOD     # sampling edge to the DAC's return in cycle 15
NOISE_SEED = 1
EDGE_ERROR = 0.005      # assumed etch loss of a unit with no MIM beside it; the kit gives none

# Nominal tissue of benches/adc.sp (Re, Ri, Cm) and its series resistor on each side
TISSUE = (560.0, 820.0, 1.5e-9)
SERIES_OHM = 100.0
LAG_CARRIERS = {"250khz": reformat.F0, "1mhz": 1e6}


def _corner():
    """Reference and temperature of the corner that signoff runs."""
    values = {}
    for name in ("SIGNOFF_VREF", "SIGNOFF_TEMP"):
        text = os.environ.get(name, "")
        try:
            values[name] = float(text)
        except ValueError:
            raise SimulationError(f"{name} = {text!r} is not a number") from None
    return values["SIGNOFF_VREF"], values["SIGNOFF_TEMP"]


def _blocks(places, vref, temperature):
    """Every block run of the model at this corner, and the converter they give."""
    header, netlist, folder = places["header"], places["netlist"], places["folder"]
    capacitances = characterise.cdac(header, netlist, folder)
    sampler_run = characterise.sampler(header, netlist, folder)
    comparator_run = comparator.characterise(header, netlist, folder)
    jitter = characterise.jitter(header, netlist, folder)
    feedthrough = characterise.feedthrough(header, netlist, folder)
    converter = characterise.converter(capacitances, sampler_run, comparator_run, jitter, feedthrough,
                                       vref, temperature)
    return capacitances, sampler_run, comparator_run, converter


# MODEL

def model_figures(places):
    vref, temperature = _corner()
    capacitances, sampler_run, comparator_run, converter = _blocks(places, vref, temperature)

    # One fixed-seed draw of the corner's capacitor mismatch
    header = characterise.mismatch_header(places["header"], places["folder"])
    drawn = characterise.cdac(header, places["netlist"], places["folder"], name="cdac_mismatch")
    noisy = characterise.with_capacitances(converter, capacitances, drawn)

    lsb = reformat.lsb(vref)
    sampler = converter.sampler
    codes = model.sndr_codes(noisy, np.random.default_rng(NOISE_SEED))
    sndr = model.sndr_of_codes(codes)
    np.savetxt(Path(places["folder"]) / "sndr_codes.txt", codes, fmt="%d",
               header=f"codes of the model's -1 dBFS tone, {model.SNDR_CYCLES} cycles in {model.SNDR_SAMPLES} conversions")
    figures = {
        "sndr_db": sndr,
        "enob_bits": (sndr - 1.76) / 6.02,
        "sndr_deterministic_db": model.sndr(converter),
        "sndr_nominal_cdac_db": model.sndr(converter, np.random.default_rng(NOISE_SEED)),
        "quantization_mv": 1e3 * lsb / math.sqrt(12),
        "comparator_noise_estimate_mv": 1e3 * converter.comparator.noise,
        "comparator_offset_mv": 1e3 * converter.comparator.offset,
        "ktc_noise_mv": 1e3 * converter.cdac.ktc_rms(converter.temperature),
        "jitter_estimate_fs": 1e15 * sampler.jitter,
        "plate_p_pf": 1e12 * converter.cdac.plate_p,
        "plate_n_pf": 1e12 * converter.cdac.plate_n,
        "input_capacitance_pf": 1e12 * sampler.input_capacitance,
        "track_time_constant_ns": 1e9 * sampler_run.time_constant,
        "ron_ohm": sampler_run.time_constant * 2 / (converter.cdac.plate_p + converter.cdac.plate_n),
        "feedthrough_db": 20 * math.log10(sampler.feedthrough),
        "pedestal_max_mv": 1e3 * float(np.max(np.abs(sampler.pedestal))),
        "droop_max_lsb": float(np.max(np.abs(sampler.droop))) * CONVERSION_HOLD / lsb,
        "gain_error_pct": 100 * (2 * vref / float(np.sum(converter.cdac.weights(vref))) * (1 - 2**-model.BITS) - 1),
        "undecided": float(comparator_run.undecided),
    }
    figures.update(lag_figures(capacitances, sampler_run, converter))
    return figures


def lag_figures(capacitances, sampler_run, converter):
    """The sampler's lag and the nominal tissue's, term by term, at each carrier (positive: behind)."""
    cdac, sampler = converter.cdac, converter.sampler
    switch = sampler_run.time_constant
    drivers = (model.drivers_lag(capacitances.bits_p, cdac.plate_p, sampler_run.bottom_p)
               + model.drivers_lag(capacitances.bits_n, cdac.plate_n, sampler_run.bottom_n)) / 2
    figures = {
        "effective_delay_ns": -1e9 * sampler.effective_delay,
        "lag_switch_ns": 1e9 * switch,
        "lag_drivers_ns": 1e9 * drivers,
        "lag_aperture_ns": 1e9 * model.aperture_lag(sampler, switch, drivers),
    }
    for carrier, frequency in LAG_CARRIERS.items():
        source = model.tissue_source_impedance(*TISSUE, SERIES_OHM, frequency)
        budget = model.lag(source, frequency, sampler, switch, drivers)
        figures[f"lag_source_{carrier}_ns"] = 1e9 * budget.source
        figures[f"lag_total_{carrier}_ns"] = 1e9 * budget.total
        figures[f"lag_phase_{carrier}_deg"] = budget.phase
    return figures


# LINEARITY

def linearity_figures(places):
    vref, _ = _corner()
    edges = characterise.edge_units()
    capacitances = characterise.cdac(places["header"], places["netlist"], places["folder"])

    # The sampler's and comparator's share of each plate scales every weight
    # alike, so it moves neither DNL nor INL and is left out here.
    def linearity(run):
        return model.linearity(model.Cdac(run.bits_p, run.bits_n, run.total_p, run.total_n), vref)

    dnl, inl = linearity(capacitances)
    dnl_edge, inl_edge = linearity(characterise.with_edge_error(capacitances, edges, EDGE_ERROR))
    table = np.column_stack([np.arange(1, model.CODES - 1), dnl, inl, dnl_edge, inl_edge])
    np.savetxt(Path(places["folder"]) / "linearity.txt", table, fmt=["%d"] + ["%.6f"] * 4,
               header="code dnl_lsb inl_lsb dnl_edge_lsb inl_edge_lsb")
    return {
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "dnl_code": float(np.argmax(np.abs(dnl)) + 1),
        "missing_codes": float(np.count_nonzero(dnl <= -1)),
        "dnl_edge_max_lsb": float(np.max(np.abs(dnl_edge))),
        "inl_edge_max_lsb": float(np.max(np.abs(inl_edge))),
    }


# AGREEMENT

def agreement_figures(places, deck=ADC_DECK):
    vref, temperature = _corner()
    header, netlist, folder = places["header"], places["netlist"], places["folder"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        transient = pool.submit(run_deck, ROOT / deck, "adc", header, netlist, folder, timeout=ADC_TIMEOUT)
        _, _, _, converter = _blocks(places, vref, temperature)
        log = transient.result()

    scalars, codes, phases = bench.adc_record(log.parent)
    undecided = bench.read_scalars(log, ["undecided"])["undecided"]
    if abs(scalars["adc_vref"] - vref) > 1e-9:
        raise BenchError(f"the adc deck ran with vref = {scalars['adc_vref']:g} V, the corner gives {vref:g} V")

    series = bench.read_scalars(log, ["adc_series"])["adc_series"]
    tone = model.tissue_tone(scalars["adc_re"], scalars["adc_ri"], scalars["adc_cm"],
                             scalars["adc_i_exc"], scalars["adc_phi_exc"], series_ohm=series,
                             frequency=scalars["adc_f_exc"])
    instants = scalars["adc_t_first"] + reformat.T * np.arange(len(codes))
    predicted = model.convert(converter, tone, instants)
    difference = predicted - np.asarray(codes)
    table = np.column_stack([np.arange(len(codes)), phases, codes, predicted])
    np.savetxt(Path(folder) / "agreement.txt", table, fmt="%d", header="conversion phase transistor model")

    figures = {
        "code_rms_lsb": float(np.sqrt(np.mean(difference.astype(float) ** 2))),
        "code_max_lsb": float(np.max(np.abs(difference))),
        "code_mean_lsb": float(np.mean(difference)),
        "undecided": undecided,
    }
    tissue = reformat.tissue_impedance(scalars["adc_re"], scalars["adc_ri"], scalars["adc_cm"], scalars["adc_f_exc"])
    for source, record in (("model", predicted), ("transistor", codes)):
        voltage = reformat.phasor(record, phases, vref)
        measured = reformat.impedance(voltage, scalars["adc_i_exc"], scalars["adc_phi_exc"],
                                      scalars["adc_t_first"], scalars["adc_f_exc"])
        magnitude, phase = reformat.signed_impedance_errors(measured, tissue)
        figures[f"{source}_magnitude_error_signed_pct"] = magnitude
        figures[f"{source}_phase_error_signed_deg"] = phase
    return figures


# ENTRY

KINDS = {"model": model_figures, "linearity": linearity_figures, "agreement": agreement_figures}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments or arguments[0] not in KINDS or len(arguments) > (2 if arguments[0] == "agreement" else 1):
        print(f"usage: python3 -m iqsar.command {'|'.join(KINDS)} (agreement takes an adc deck too)", file=sys.stderr)
        return 2
    kind = arguments[0]
    return bench.report(f"iqsar.command {kind}", lambda: KINDS[kind](environment(), *arguments[1:]))


if __name__ == "__main__":
    sys.exit(main())
