import numpy as np
import pytest

from rodquad import MeasurementError
from rodquad.offset import (common_mode_error_mv, common_mode_ring_mv, output_offset_mv,
                            step_mv)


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


# RING AFTER A KICK
def kicked(time, kick, amplitude, decay, frequency=50e3, reference=0.9):
    """A pair whose common mode rings after a 50 mV input step at kick, its reference with
    it, and a differential signal that the ring must ignore."""
    after = time >= kick
    step = 0.05 * after
    ring = amplitude * np.exp(-(time - kick) / decay) * np.sin(2 * np.pi * frequency * (time - kick))
    common = reference + step + np.where(after, ring, 0.0)
    return pair(common, 0.2 * np.sin(2 * np.pi * 1e3 * time), reference + step)


def test_ring_over_the_last_period_and_its_node():
    time = np.linspace(0, 1e-3, 20001)
    pairs = {"mid1": kicked(time, 0.5e-3, 0.01, 1e-3),    # 6.1 mV left at the end
             "out1": kicked(time, 0.5e-3, 0.04, 0.05e-3)}  # gone by the end
    value, name = common_mode_ring_mv(time, pairs, 20e-6, 0.5e-3)
    assert name == "mid1"
    envelope = 10 * np.exp(-0.5)
    assert value == pytest.approx(2 * envelope, rel=0.03)


@pytest.mark.parametrize("order", [("mid1", "out1"), ("out1", "mid1")])
def test_larger_ring_wins_in_either_order(order):
    time = np.linspace(0, 1e-3, 20001)
    rings = {"mid1": kicked(time, 0.5e-3, 0.002, 1.0), "out1": kicked(time, 0.5e-3, 0.004, 1.0)}
    value, name = common_mode_ring_mv(time, {key: rings[key] for key in order}, 20e-6, 0.5e-3)
    assert name == "out1"
    assert value == pytest.approx(8.0, rel=0.01)


def test_settled_kick_reads_no_ring():
    time = np.linspace(0, 1e-3, 20001)
    value, _ = common_mode_ring_mv(time, {"mid1": kicked(time, 0.5e-3, 0.03, 20e-6)},
                                   20e-6, 0.5e-3)
    assert value < 1e-6


def test_run_that_ends_at_the_kick_fails():
    time = np.linspace(0, 1e-3, 20001)
    with pytest.raises(MeasurementError, match="after the kick"):
        common_mode_ring_mv(time, {"mid1": kicked(time, 0.97e-3, 0.01, 1.0)}, 20e-6, 0.97e-3)


def test_ring_of_a_coarse_run_fails():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(MeasurementError, match="too few"):
        common_mode_ring_mv(time, {"mid1": kicked(time, 0.5e-3, 0.01, 1.0)}, 20e-6, 0.5e-3)


def test_nan_ring_fails():
    time = np.linspace(0, 1e-3, 20001)
    positive, negative, reference = kicked(time, 0.5e-3, 0.01, 1.0)
    positive[-3] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        common_mode_ring_mv(time, {"mid1": (positive, negative, reference)}, 20e-6, 0.5e-3)


@pytest.mark.parametrize("kick", [0.05, -0.05, 0.1])
def test_step_of_the_input(kick):
    time = np.linspace(0, 1e-3, 2001)
    wave = 0.9 + kick * (time >= 0.5e-3) + 1e-3 * np.sin(2 * np.pi * 50e3 * time)
    assert step_mv(time, wave, 0.48e-3, 20e-6) == pytest.approx(1e3 * kick, abs=0.05)


def test_step_window_before_its_time_fails():
    time = np.linspace(0, 1e-3, 2001)
    with pytest.raises(MeasurementError, match="does not follow"):
        step_mv(time, 0.9 + 0 * time, 0.99e-3, 20e-6)
