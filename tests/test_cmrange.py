import numpy as np
import pytest
from scipy import signal

from rodquad import MeasurementError
from rodquad.cmrange import largest_shift_pct, step_figures, tracking_range_mv

OFFSETS = [-150, -125, -100, -75, -50, -25, 0, 25, 50, 75, 100, 125, 150]


def butterworth(fc, gain=1.0):
    frequency = np.logspace(2, 7, 401)
    numerator, denominator = signal.butter(4, 2 * np.pi * fc, analog=True)
    return frequency, gain * signal.freqs(numerator, denominator, 2 * np.pi * frequency)[1]


def steps(cutoffs, gains=None):
    gains = gains or [1.0] * len(cutoffs)
    return [step_figures(*butterworth(fc, gain)) for fc, gain in zip(cutoffs, gains)]


def test_step_figures_of_a_butterworth():
    figures = step_figures(*butterworth(100e3))
    assert figures["fc"] == pytest.approx(100e3, rel=1e-3)
    assert figures["gain_max_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["gain_min_db"] == pytest.approx(-10 * np.log10(1 + 0.5 ** 8), abs=1e-3)
    assert figures["stop_db"] == pytest.approx(-10 * np.log10(1 + 2.0 ** 8), abs=0.01)


def test_range_ends_where_the_cutoff_leaves_three_percent():
    # 1% a step upward, 2% a step downward: -50 mV gives 4%, +75 mV gives 3%
    cutoffs = [100e3 * (1 + (0.01 if offset > 0 else 0.02) * offset / 25) for offset in OFFSETS]
    assert tracking_range_mv(OFFSETS, steps(cutoffs)) == 25
    assert tracking_range_mv(OFFSETS, steps(cutoffs), shift=0.05) == 50


def test_range_is_symmetric_in_either_order():
    cutoffs = [100e3] * len(OFFSETS)
    cutoffs[OFFSETS.index(100)] = 90e3
    assert tracking_range_mv(OFFSETS, steps(cutoffs)) == 75
    assert tracking_range_mv(OFFSETS, steps(cutoffs[::-1])) == 75
    assert tracking_range_mv(OFFSETS[::-1], steps(cutoffs[::-1])) == 75


def test_range_is_the_whole_sweep_when_every_step_holds():
    assert tracking_range_mv(OFFSETS, steps([100e3] * len(OFFSETS))) == 150


def test_passband_gain_ends_the_range():
    gains = [1.0] * len(OFFSETS)
    gains[OFFSETS.index(-125)] = 0.85
    assert tracking_range_mv(OFFSETS, steps([100e3] * len(OFFSETS), gains)) == 100


def test_failing_centre_gives_no_range():
    gains = [1.0] * len(OFFSETS)
    gains[OFFSETS.index(0)] = 1.2
    assert tracking_range_mv(OFFSETS, steps([100e3] * len(OFFSETS), gains)) == 0


def test_largest_shift_keeps_its_sign():
    cutoffs = [100e3 * (1 + 0.0002 * offset) for offset in OFFSETS]
    cutoffs[OFFSETS.index(-100)] = 97.5e3
    assert largest_shift_pct(OFFSETS, steps(cutoffs), 100) == pytest.approx(-2.5, abs=0.05)
    cutoffs[OFFSETS.index(-100)] = 98.5e3
    assert largest_shift_pct(OFFSETS, steps(cutoffs), 100) == pytest.approx(2.0, abs=0.05)


def test_missing_reference_or_end_fails():
    figures = steps([100e3] * 3)
    with pytest.raises(MeasurementError, match="reference"):
        tracking_range_mv([-50, 25, 50], figures)
    with pytest.raises(MeasurementError, match="share"):
        tracking_range_mv([0, 50, 50], figures)
    with pytest.raises(MeasurementError, match="100"):
        largest_shift_pct([-50, 0, 50], figures, 100)
    with pytest.raises(MeasurementError):
        tracking_range_mv([0, 50], figures)
