import numpy as np
import pytest

from rodquad import MeasurementError
from rodquad.offset import common_mode_error_mv, output_offset_mv


def clustered_time(stop=10e-3, frequency=1e3):
    """A grid dense near the crests of a 1 kHz ripple, so a plain sample mean is biased."""
    phase = np.linspace(0, 2 * np.pi * frequency * stop, 20001)
    phase = phase + 0.9 * np.cos(phase)
    return phase / (2 * np.pi * frequency)


# OUTPUT OFFSET
@pytest.mark.parametrize("offset_mv", [-4.0, 3.0])
def test_time_weighted_mean(offset_mv):
    time = clustered_time()
    vod = offset_mv * 1e-3 + 1e-3 * np.sin(2 * np.pi * 1e3 * time)
    assert abs(np.mean(vod[time >= 8e-3]) * 1e3 - offset_mv) > 0.1
    assert output_offset_mv(time, vod) == pytest.approx(offset_mv, abs=0.01)


def test_settling_before_window_is_ignored():
    time = np.linspace(0, 10e-3, 5001)
    vod = -2e-3 + 0.5 * np.exp(-time / 0.2e-3)
    assert output_offset_mv(time, vod, fraction=0.2) == pytest.approx(-2.0, abs=1e-3)


def test_window_of_a_ramp():
    time = np.linspace(0, 1, 1001)
    assert output_offset_mv(time, time, fraction=0.5) == pytest.approx(750.0, abs=1e-6)
    assert output_offset_mv(time, time, fraction=0.2) == pytest.approx(900.0, abs=1e-6)


def test_run_short_of_stop_fails():
    time = np.linspace(0, 4e-3, 1001)
    with pytest.raises(MeasurementError, match="before its stop"):
        output_offset_mv(time, np.zeros_like(time), stop=5e-3)


def test_too_few_points_fail():
    with pytest.raises(MeasurementError):
        output_offset_mv([0.0], [1.0])
    with pytest.raises(MeasurementError, match="too few"):
        output_offset_mv([0.0, 1.0], [1.0, 1.0], fraction=0.2)


def test_nan_offset_fails():
    time = np.linspace(0, 1, 101)
    vod = np.zeros_like(time)
    vod[-5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        output_offset_mv(time, vod)


# COMMON MODE
def pair(common, differential, reference=0.9):
    return common + differential / 2, common - differential / 2, reference


def test_common_mode_error_and_its_node():
    time = np.linspace(0, 1e-3, 101)
    pairs = {"mid1": pair(0.9 + 0.010 + 0 * time, 0.2),
             "out1": pair(0.9 - 0.015 + 0 * time, -0.3),
             "mid2": pair(0.9 + 0.002 + 0 * time, 0.1)}
    value, name = common_mode_error_mv(time, pairs)
    assert (value, name) == (pytest.approx(15.0), "out1")
    pairs["mid2"] = pair(0.9 + 0.002 + 0 * time, 0.1, reference=0.88)
    value, name = common_mode_error_mv(time, pairs)
    assert (value, name) == (pytest.approx(22.0), "mid2")


def test_common_mode_error_follows_a_moving_reference():
    time = np.linspace(0, 1e-3, 101)
    reference = 0.8 + 0.1 * time / 1e-3
    pairs = {"mid1": pair(reference + 0.004, 0.2, reference),
             "out1": pair(reference - 0.003, -0.1, reference)}
    value, name = common_mode_error_mv(time, pairs, at=0.5e-3)
    assert (value, name) == (pytest.approx(4.0), "mid1")


def test_common_mode_error_at_judging_time():
    time = np.linspace(0, 1e-3, 1001)
    settling = 0.9 - 0.1 * np.exp(-time / 0.1e-3)
    pairs = {"mid1": pair(settling, 0.05), "out1": pair(0.9 + 0 * time, 0.0)}
    value, name = common_mode_error_mv(time, pairs, at=0.2e-3)
    assert name == "mid1"
    assert value == pytest.approx(100 * np.exp(-2), rel=1e-3)
    assert common_mode_error_mv(time, pairs)[0] < 0.01


def test_judging_time_past_run_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError, match="judging time"):
        common_mode_error_mv(time, {"mid1": pair(0.9 + 0 * time, 0.0)}, at=2e-3)


def test_nan_common_mode_fails():
    time = np.linspace(0, 1e-3, 101)
    positive, negative, reference = pair(0.9 + 0 * time, 0.0)
    negative[3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        common_mode_error_mv(time, {"mid1": (positive, negative, reference)})
    reference = np.full_like(time, 0.9)
    reference[5] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        common_mode_error_mv(time, {"mid1": pair(0.9 + 0 * time, 0.0, reference)})
