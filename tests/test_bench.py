import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from iqsar import bench, reformat
from iqsar.bench import BenchError
from synthetic import T_FIRST, tissue_codes, write_adc_record, write_scalars

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NGSPICE = CASES / "ngspice_format"

TISSUE = reformat.tissue_impedance(560, 820, 1.5e-9)
CURRENT = 2e-3
CURRENT_PHASE = 23.0


def post(kind, folder):
    """Run the post script as sign-off does, from the project root."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "iqsar.bench", kind], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


# SCALARS

def test_scalars_from_ngspice_log():
    values = bench.read_scalars(NGSPICE / "run.log", ["tcross", "vmax", "tdelay", "fexc", "ft_freq"])
    assert values == {"tcross": 4.6345e-06, "vmax": 8.131955e-01, "tdelay": 6.345087e-07,
                      "fexc": 2.5e5, "ft_freq": 250000.0}


def test_unmeasured_scalar_is_missing():
    with pytest.raises(BenchError, match="no value for tnever"):
        bench.read_scalars(NGSPICE / "run.log", ["tnever"])


def test_scalar_names_ignore_case(tmp_path):
    (tmp_path / "run.log").write_text("ADC_RE = 560\n")
    assert bench.read_scalars(tmp_path / "run.log", ["adc_re"]) == {"adc_re": 560.0}


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_unequal_repeats_rejected(tmp_path, first, second):
    (tmp_path / "run.log").write_text(f"adc_re = {first}\nadc_re = {second}\n")
    with pytest.raises(BenchError, match="different values"):
        bench.read_scalars(tmp_path / "run.log", ["adc_re"])


@pytest.mark.parametrize("line", ["adc_cm = 1.5n", "adc_cm = nan", "adc_cm =", "adc_cm = failed"])
def test_garbled_scalar_rejected(tmp_path, line):
    (tmp_path / "run.log").write_text(f"adc_cm = 1.5e-9\n{line}\n")
    with pytest.raises(BenchError, match="cannot read"):
        bench.read_scalars(tmp_path / "run.log", ["adc_cm"])


def test_missing_log_rejected(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bench.read_scalars(tmp_path / "run.log", ["adc_cm"])


# TABLES

def test_table_from_ngspice_wrdata():
    table = bench.read_table(NGSPICE / "format.txt", ["in", "out", "vdiff"])
    assert table["time"].size > 50
    assert np.allclose(table["vdiff"], table["in"] - table["out"], atol=1e-8)


@pytest.mark.parametrize("body, message", [
    ("time vin\n0 1\n1 2\n", "columns named vhold"),
    ("time vin vhold\n0 1 2\n1 2\n", "columns"),
    ("time vin vhold\n0 1 2\n1 nan 2\n", "not a number"),
    ("time vin vhold\n0 1 2\n1 2 x\n", "x"),
    ("time vin vhold\n1 1 2\n0 2 3\n", "backwards"),
    ("vin vhold\n1 2\n", "header"),
    ("time vin vhold\n", "no rows"),
])
def test_bad_table_rejected(tmp_path, body, message):
    (tmp_path / "feedthrough.txt").write_text(body)
    with pytest.raises(BenchError, match=message):
        bench.read_table(tmp_path / "feedthrough.txt", ["vin", "vhold"])


def test_missing_table_rejected(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        bench.read_table(tmp_path / "feedthrough.txt", ["vin", "vhold"])


# FEEDTHROUGH

def write_feedthrough(folder, ratio, start=2e-6, stop=22e-6):
    time = np.sort(np.r_[0, 24e-6, np.random.default_rng(5).uniform(0, 24e-6, 3000)])
    omega = 2 * np.pi * 250e3
    vin = 0.5 + 0.5 * np.cos(omega * time + 0.4)
    vhold = 0.3 + ratio * 0.5 * np.cos(omega * time - 1.0) + 40.0 * time
    np.savetxt(folder / "feedthrough.txt", np.column_stack([time, vin, vhold]), fmt="%.10e",
               header="time v(vin) v(vhold)", comments="")
    write_scalars(folder, {"ft_t_start": start, "ft_t_stop": stop, "ft_freq": 250e3})


@pytest.mark.parametrize("ratio", [5e-4, 2e-3])
def test_feedthrough_end_to_end(tmp_path, ratio):
    write_feedthrough(tmp_path, ratio)
    code, figures, errors = post("feedthrough", tmp_path)
    assert code == 0, errors
    assert figures["feedthrough_db"] == pytest.approx(20 * math.log10(ratio), abs=0.02)


@pytest.mark.parametrize("start, stop", [(2e-6, 30e-6), (-1e-6, 20e-6), (2e-6, 5e-6), (10e-6, 2e-6)])
def test_feedthrough_window_rejected(tmp_path, start, stop):
    write_feedthrough(tmp_path, 5e-4, start, stop)
    with pytest.raises(BenchError):
        bench.feedthrough_figures(tmp_path)


# THD

LSB = 1.0 / 512
TRACK = 0.5e-6          # each period tracks first, then holds


def write_thd(folder, samples=128, stop=140e-6, pedestal_lsb=1.5, opens=True, columns=("vdiff", "vin", "sample"),
              **scalars):
    """A held record: the plates follow the input in track and keep its value at each falling edge."""
    period = 1e-6
    starts = np.arange(1e-6, stop, period)
    edges = starts + TRACK
    shape = np.sort(np.concatenate([[0.0], starts - 0.5e-9, starts + 0.5e-9, edges - 0.5e-9, edges + 0.5e-9]))
    levels = np.tile([0.0, 1.2, 1.2, 0.0], starts.size)
    time = np.unique(np.concatenate([np.arange(0, stop, 10e-9), shape[shape < stop]]))
    sample = np.interp(time, shape, np.concatenate([[0.0], levels]))

    omega = 2 * np.pi * 31 / 128 * 1e6

    def driven(instants):
        return 0.9 * np.sin(omega * instants) + 0.009 * np.sin(3 * omega * instants + 0.5)

    last = np.searchsorted(edges, time, side="left") - 1
    holding = (last >= 0) & (time < starts[np.minimum(last + 1, starts.size - 1)])
    vin = driven(time)
    held = driven(edges[np.maximum(last, 0)]) + pedestal_lsb * LSB
    vdiff = np.where(holding & opens, held, vin)

    data = {"vdiff": vdiff, "vin": vin, "sample": sample}
    np.savetxt(folder / "thd.txt", np.column_stack([time] + [data[name] for name in columns]), fmt="%.10e",
               header=" ".join(["time", *columns]), comments="")
    values = {"thd_t_first": 1.95e-6, "thd_period": period, "thd_samples": samples, "thd_vhalf": 0.6, "thd_lsb": LSB}
    values.update(scalars)
    write_scalars(folder, values)


def test_thd_end_to_end(tmp_path):
    write_thd(tmp_path)
    code, figures, errors = post("thd", tmp_path)
    assert code == 0, errors
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["thd_held_error_lsb"] == pytest.approx(1.5, abs=0.02)
    assert figures["thd_held_mean_lsb"] == pytest.approx(1.5, abs=0.02)


def test_thd_negative_pedestal(tmp_path):
    write_thd(tmp_path, pedestal_lsb=-2.5)
    figures = bench.thd_figures(tmp_path)
    assert figures["thd_held_error_lsb"] == pytest.approx(2.5, abs=0.02)
    assert figures["thd_held_mean_lsb"] == pytest.approx(-2.5, abs=0.02)


def test_thd_switch_never_opens_rejected(tmp_path):
    write_thd(tmp_path, opens=False)
    code, figures, errors = post("thd", tmp_path)
    assert code != 0 and not figures
    assert "not a held one" in errors


def test_thd_pedestal_beyond_bound_rejected(tmp_path):
    write_thd(tmp_path, pedestal_lsb=bench.HELD_ERROR_LSB + 0.5)
    with pytest.raises(BenchError, match="not a held one"):
        bench.thd_figures(tmp_path)


@pytest.mark.parametrize("columns, message", [
    (("vdiff", "sample"), "columns named vin"),
    (("vdiff", "vin"), "columns named sample"),
])
def test_thd_missing_column_rejected(tmp_path, columns, message):
    write_thd(tmp_path, columns=columns)
    code, figures, errors = post("thd", tmp_path)
    assert code != 0 and not figures
    assert message in errors


def test_thd_garbled_input_rejected(tmp_path):
    write_thd(tmp_path)
    record = tmp_path / "thd.txt"
    lines = record.read_text().splitlines()
    row = lines[500].split()
    row[2] = "0.4x"
    lines[500] = " ".join(row)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        bench.thd_figures(tmp_path)


def test_thd_missing_lsb_rejected(tmp_path):
    write_thd(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("thd_lsb")))
    with pytest.raises(BenchError, match="no value for thd_lsb"):
        bench.thd_figures(tmp_path)


def test_thd_missing_edge_rejected(tmp_path):
    write_thd(tmp_path, thd_t_first=1.45e-6)
    with pytest.raises(BenchError, match="sampling edges"):
        bench.thd_figures(tmp_path)


def test_thd_beyond_data_rejected(tmp_path):
    write_thd(tmp_path, stop=120e-6)
    with pytest.raises(BenchError, match="outside the data"):
        bench.thd_figures(tmp_path)


def test_thd_fractional_count_rejected(tmp_path):
    write_thd(tmp_path, samples=127.5)
    with pytest.raises(BenchError, match="thd_samples"):
        bench.thd_figures(tmp_path)


# ADC

def adc_scalars(**changes):
    values = {"adc_t_first": T_FIRST, "adc_f_exc": 250e3, "adc_i_exc": CURRENT, "adc_phi_exc": CURRENT_PHASE,
              "adc_re": 560.0, "adc_ri": 820.0, "adc_cm": 1.5e-9, "adc_vref": 1.0, "adc_conversions": 16}
    values.update(changes)
    return values


def write_adc(folder, impedance=TISSUE, conversions=16, **changes):
    codes, phases = tissue_codes(impedance, CURRENT, CURRENT_PHASE, conversions=conversions)
    write_adc_record(folder, codes, phases)
    write_scalars(folder, adc_scalars(**changes))
    return codes, phases


def test_adc_end_to_end(tmp_path):
    write_adc(tmp_path)
    code, figures, errors = post("adc", tmp_path)
    assert code == 0, errors
    assert figures["magnitude_ohm"] == pytest.approx(abs(TISSUE), rel=0.003)
    assert figures["phase_deg"] == pytest.approx(-10.27, abs=0.15)
    assert figures["magnitude_error_pct"] < 0.3
    assert figures["phase_error_deg"] < 0.15


@pytest.mark.parametrize("scale, shift_deg", [(1.015, 0.6), (0.985, -0.6)])
def test_adc_errors_known(tmp_path, scale, shift_deg):
    write_adc(tmp_path, impedance=TISSUE * scale * np.exp(1j * np.radians(shift_deg)))
    figures = bench.adc_figures(tmp_path)
    assert figures["magnitude_error_pct"] == pytest.approx(1.5, abs=0.3)
    assert figures["phase_error_deg"] == pytest.approx(0.6, abs=0.15)
    assert figures["magnitude_error_signed_pct"] == pytest.approx(100 * (scale - 1), abs=0.3)
    assert figures["phase_error_signed_deg"] == pytest.approx(shift_deg, abs=0.15)


def test_adc_uses_first_conversions(tmp_path):
    write_adc(tmp_path, conversions=20)
    figures = bench.adc_figures(tmp_path)
    assert figures["magnitude_error_pct"] < 0.3
    assert figures["phase_error_deg"] < 0.15


def test_adc_truncated_record_rejected(tmp_path):
    write_adc(tmp_path, conversions=15)
    code, figures, errors = post("adc", tmp_path)
    assert code != 0 and not figures
    assert "15 complete valid pulses, 16 needed" in errors


def test_adc_short_count_rejected(tmp_path):
    write_adc(tmp_path, adc_conversions=15)
    with pytest.raises(reformat.RecordError, match="truncated"):
        bench.adc_figures(tmp_path)


def test_adc_wrong_phase_order_rejected(tmp_path):
    codes, phases = write_adc(tmp_path)
    write_adc_record(tmp_path, codes, (phases + 1) % 4)
    with pytest.raises(reformat.RecordError, match="phase"):
        bench.adc_figures(tmp_path)


def test_adc_wrong_first_edge_rejected(tmp_path):
    write_adc(tmp_path, adc_t_first=T_FIRST + reformat.T)
    with pytest.raises(BenchError, match="outside conversion 0"):
        bench.adc_figures(tmp_path)


def test_adc_off_carrier_rejected(tmp_path):
    write_adc(tmp_path, adc_f_exc=1e6)
    with pytest.raises(BenchError, match="adc_f_exc"):
        bench.adc_figures(tmp_path)


def test_adc_missing_scalar_rejected(tmp_path):
    write_adc(tmp_path)
    log = tmp_path / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("adc_ri")))
    code, figures, errors = post("adc", tmp_path)
    assert code != 0 and not figures
    assert "no value for adc_ri" in errors


def test_adc_garbled_line_rejected(tmp_path):
    write_adc(tmp_path)
    with (tmp_path / "run.log").open("a") as log:
        log.write("adc_cm = 1.5e-9F\n")
    with pytest.raises(BenchError, match="cannot read"):
        bench.adc_figures(tmp_path)


def test_adc_missing_record_rejected(tmp_path):
    write_adc(tmp_path)
    (tmp_path / "adc.txt").unlink()
    code, figures, errors = post("adc", tmp_path)
    assert code != 0 and not figures
    assert "adc.txt is missing" in errors


def test_adc_midrail_bit_rejected(tmp_path):
    write_adc(tmp_path)
    record = tmp_path / "adc.txt"
    lines = record.read_text().splitlines()
    rows = np.array([line.split() for line in lines[1:]], dtype=float)
    rows[:, 8] = 0.5
    np.savetxt(record, rows, fmt="%.8e", header=lines[0], comments="")
    with pytest.raises(BenchError, match="neither high nor low"):
        bench.adc_figures(tmp_path)


def test_valid_pulses_skip_partial_ends():
    time = np.arange(10.0)
    valid = np.array([1, 1, 0, 0, 1, 1, 0, 0, 1, 1], dtype=float)
    assert bench.valid_pulses(time, valid) == [(3.5, 5.5)]


# COMMAND

def test_command_needs_kind_and_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["adc"]) == 1
    assert bench.main(["nokind"]) == 2
    assert bench.main([]) == 2
