import dataclasses

import pytest

from iqsar import comparator
from iqsar.bench import BenchError

OFFSET = {"comparator_offset_v": -7.5e-05, "comparator_offset_step_v": 5.0e-05, "comparator_undecided": 0}
NOISE = {"comparator_noise_v": 2.17e-04, "comparator_integration_s": 3.756e-09,
         "comparator_thermal_v": 1.56e-04, "comparator_undecided": 1}


def write_log(folder, name, values, extra=""):
    run = folder / name
    run.mkdir()
    lines = [f"{key} = {value:.10e}" if isinstance(value, float) else f"{key} = {value}"
             for key, value in values.items()]
    # meas lines of other names, as the decks print them, must not disturb the reading
    (run / "run.log").write_text("latch_end           =  1.198660e+00\n" + "\n".join(lines) + "\n" + extra)
    return run / "run.log"


def logs(folder, offset=None, noise=None):
    return (write_log(folder, "comparator_offset", OFFSET if offset is None else offset),
            write_log(folder, "comparator_noise", NOISE if noise is None else noise))


# READING

def test_figures_from_both_logs(tmp_path):
    result = comparator.parameters(*logs(tmp_path))
    assert result == comparator.Comparator(offset_v=-7.5e-05, noise_v=2.17e-04,
                                           integration_s=3.756e-09, undecided=1)
    with pytest.raises(dataclasses.FrozenInstanceError):
        result.noise_v = 0.0


def test_offset_sign_is_kept(tmp_path):
    result = comparator.parameters(*logs(tmp_path, offset=dict(OFFSET, comparator_offset_v=1.2e-3)))
    assert result.offset_v == 1.2e-3


# MISSING AND GARBLED FIGURES

@pytest.mark.parametrize("name", ["comparator_noise_v", "comparator_integration_s", "comparator_thermal_v"])
def test_missing_noise_figure_fails(tmp_path, name):
    noise = {key: value for key, value in NOISE.items() if key != name}
    with pytest.raises(BenchError, match=name):
        comparator.parameters(*logs(tmp_path, noise=noise))


def test_missing_offset_fails(tmp_path):
    offset = {key: value for key, value in OFFSET.items() if key != "comparator_offset_v"}
    with pytest.raises(BenchError, match="comparator_offset_v"):
        comparator.parameters(*logs(tmp_path, offset=offset))


def test_missing_log_fails(tmp_path):
    offset_log, noise_log = logs(tmp_path)
    noise_log.unlink()
    with pytest.raises(BenchError, match="missing"):
        comparator.parameters(offset_log, noise_log)


@pytest.mark.parametrize("text", ["nan", "-nan", "inf", "1.2.3e-4", "", "vector not available"])
def test_garbled_offset_fails(tmp_path, text):
    with pytest.raises(BenchError, match="comparator_offset_v"):
        comparator.parameters(*logs(tmp_path, offset=dict(OFFSET, comparator_offset_v=text)))


def test_two_different_values_fail(tmp_path):
    offset_log = write_log(tmp_path, "comparator_offset", OFFSET, extra="comparator_offset_v = 2e-4\n")
    noise_log = write_log(tmp_path, "comparator_noise", NOISE)
    with pytest.raises(BenchError, match="different values"):
        comparator.parameters(offset_log, noise_log)


# RANGES

@pytest.mark.parametrize("offset", [-75e-3, 4e-3, -3.5e-3])
def test_offset_out_of_range_fails(tmp_path, offset):
    with pytest.raises(BenchError, match="outside"):
        comparator.parameters(*logs(tmp_path, offset=dict(OFFSET, comparator_offset_v=offset)))


@pytest.mark.parametrize("noise", [0.217, 2.17e-7])
def test_noise_out_of_range_fails(tmp_path, noise):
    values = dict(NOISE, comparator_noise_v=noise, comparator_thermal_v=noise / 1.4)
    with pytest.raises(BenchError, match="outside"):
        comparator.parameters(*logs(tmp_path, noise=values))


def test_integration_time_in_nanoseconds_fails(tmp_path):
    with pytest.raises(BenchError, match="comparator_integration_s"):
        comparator.parameters(*logs(tmp_path, noise=dict(NOISE, comparator_integration_s=3.756)))


@pytest.mark.parametrize("count", [0.5, -1, 27])
def test_undecided_must_be_a_small_whole_number(tmp_path, count):
    with pytest.raises(BenchError, match="comparator_undecided"):
        comparator.parameters(*logs(tmp_path, offset=dict(OFFSET, comparator_undecided=count)))


# PLAUSIBILITY

@pytest.mark.parametrize("thermal", [2.17e-05, 4.0e-04])
def test_noise_far_from_thermal_estimate_fails(tmp_path, thermal):
    with pytest.raises(BenchError, match="thermal"):
        comparator.parameters(*logs(tmp_path, noise=dict(NOISE, comparator_thermal_v=thermal)))
