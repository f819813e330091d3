import numpy as np
import pytest

from rodquad import MeasurementError
from rodquad.spectrum import (accept_floor, accept_im3_floor, blocker_intermodulation,
                              check_im3_rise, check_rise, coherent_samples, harmonic_distortion,
                              intermodulation_dbc, product_bins, rejection_db)

F0 = 10e3
AMPLITUDE = 0.05  # 100 mVpp differential


def tone(hd3_dbc, hd2_dbc=-70.0, periods=12, per_period=2000, time=None):
    """A settled tone on 0.9 V with known harmonics, on a uniform grid unless given."""
    if time is None:
        time = np.arange(periods * per_period + 1) / (per_period * F0)
    phase = 2 * np.pi * F0 * time + 0.3
    wave = (0.9 + AMPLITUDE * np.sin(phase)
            + AMPLITUDE * 10 ** (hd2_dbc / 20) * np.cos(2 * phase + 1.0)
            + AMPLITUDE * 10 ** (hd3_dbc / 20) * np.sin(3 * phase - 0.7))
    return time, wave


# KNOWN HARMONICS
@pytest.mark.parametrize("hd3", [-84.0, -40.0])
def test_known_third_harmonic(hd3):
    reading = harmonic_distortion(*tone(hd3), F0, 8)
    assert reading["hd3_dbc"] == pytest.approx(hd3, abs=0.5)
    assert reading["hd2_dbc"] == pytest.approx(-70.0, abs=0.5)
    assert reading["fundamental"] == pytest.approx(AMPLITUDE, rel=1e-3)
    assert reading["floor_dbc"] < -200


def test_doubled_harmonic_is_seen():
    single = harmonic_distortion(*tone(-84.0), F0, 8)["hd3_dbc"]
    double = harmonic_distortion(*tone(-84.0 + 20 * np.log10(2)), F0, 8)["hd3_dbc"]
    assert double - single == pytest.approx(6.02, abs=0.05)


def test_non_uniform_grid():
    rng = np.random.default_rng(5)
    steps = rng.uniform(0.3, 1.0, 40000) / (2000 * F0)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 12 / F0]
    time = np.append(time, 12 / F0)
    reading = harmonic_distortion(*tone(-84.0, time=time), F0, 8)
    assert reading["hd3_dbc"] == pytest.approx(-84.0, abs=0.5)
    assert reading["floor_dbc"] < -140


def test_uniform_grid_taken_as_is():
    time, wave = tone(-84.0)
    samples = coherent_samples(time, wave, F0, 8)
    assert samples.size == 8 * 2000
    assert np.array_equal(samples, wave[-8 * 2000:])


def test_only_last_periods_are_used():
    time, wave = tone(-84.0)
    wave = wave + 0.01 * np.exp(-time * F0 / 0.3)
    reading = accept_floor(harmonic_distortion(time, wave, F0, 8))
    assert reading["hd3_dbc"] == pytest.approx(-84.0, abs=0.5)
    with pytest.raises(MeasurementError, match="floor"):
        accept_floor(harmonic_distortion(time, wave, F0, 12))


# FLOOR
def test_floor_reads_per_bin_relative_to_fundamental():
    time, wave = tone(-84.0)
    samples = 8 * 2000
    sigma = AMPLITUDE * 10 ** (-100 / 20) * np.sqrt(samples) / 2
    wave = wave + np.random.default_rng(1).normal(0, sigma, wave.size)
    reading = harmonic_distortion(time, wave, F0, 8)
    assert reading["floor_dbc"] == pytest.approx(-100, abs=1.5)
    with pytest.raises(MeasurementError, match="floor"):
        accept_floor(reading)


def test_low_floor_is_accepted():
    time, wave = tone(-84.0)
    sigma = AMPLITUDE * 10 ** (-120 / 20) * np.sqrt(8 * 2000) / 2
    wave = wave + np.random.default_rng(2).normal(0, sigma, wave.size)
    reading = accept_floor(harmonic_distortion(time, wave, F0, 8))
    assert reading["hd3_dbc"] == pytest.approx(-84.0, abs=0.5)


def test_missing_harmonic_is_not_accepted():
    reading = harmonic_distortion(*tone(-np.inf, hd2_dbc=-np.inf), F0, 8)
    with pytest.raises(MeasurementError):
        accept_floor(reading)


# RISE
def test_rise_of_real_readings():
    low = harmonic_distortion(*tone(-84.0), F0, 8)["hd3_dbc"]
    high = harmonic_distortion(*tone(-72.0), F0, 8)["hd3_dbc"]
    assert check_rise(low, high) == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("rise", [12.2, 11.6, 12.4])
def test_rise_passes(rise):
    assert check_rise(-84.0, -84.0 + rise) == pytest.approx(rise)


@pytest.mark.parametrize("rise", [9.0, 15.0, 11.4, 12.6, -12.0, np.nan])
def test_rise_fails(rise):
    with pytest.raises(MeasurementError, match="rises"):
        check_rise(-84.0, -84.0 + rise)


# TWO TONES
def two_tones(rejection, time):
    return (0.9 + 0.025 * np.sin(2 * np.pi * F0 * time)
            + 0.025 * 10 ** (-rejection / 20) * np.sin(2 * np.pi * 500e3 * time + 1.0))


@pytest.mark.parametrize("rejection", [52.0, -6.0])
def test_known_rejection(rejection):
    rng = np.random.default_rng(4)
    time = np.concatenate(([0.0], np.cumsum(rng.uniform(10e-9, 20e-9, 30000))))
    time = np.append(time[time < 400e-6], 400e-6)
    assert rejection_db(time, two_tones(rejection, time), F0, 500e3, 2) == pytest.approx(
        rejection, abs=0.1)


def test_tone_off_bin_fails():
    time = np.linspace(0, 400e-6, 20001)
    with pytest.raises(MeasurementError, match="bin"):
        rejection_db(time, two_tones(52.0, time), F0, 502.5e3, 2)


def test_step_too_coarse_for_tone_fails():
    time = np.linspace(0, 400e-6, 601)
    with pytest.raises(MeasurementError, match="coarse"):
        rejection_db(time, two_tones(52.0, time), F0, 500e3, 2)


# BAD INPUT
def test_short_run_fails():
    with pytest.raises(MeasurementError, match="shorter"):
        harmonic_distortion(*tone(-84.0, periods=6), F0, 8)


def test_nan_fails():
    time, wave = tone(-84.0)
    wave[-10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        harmonic_distortion(time, wave, F0, 8)


def test_coarse_step_fails():
    time, wave = tone(-84.0)
    keep = np.ones(time.size, dtype=bool)
    keep[-1000:-900] = False
    with pytest.raises(MeasurementError, match="time step"):
        harmonic_distortion(time[keep], wave[keep], F0, 8)


def test_backward_time_fails():
    time, wave = tone(-84.0)
    time[-100], time[-99] = time[-99], time[-100]
    with pytest.raises(MeasurementError, match="backwards"):
        harmonic_distortion(time, wave, F0, 8)



def test_intermodulation_of_a_cubic_either_tone_order():
    # x - x^3/3 with two tones of amplitude A: products of A^3/4, tones of A - 3 A^3/4
    time = np.arange(4 * 4000 + 1) / (4000 * 2e3)
    for first, second in ((10e3, 12e3), (12e3, 10e3)):
        x = 0.1 * (np.sin(2 * np.pi * first * time) + np.sin(2 * np.pi * second * time))
        reading = intermodulation_dbc(time, x - x ** 3 / 3, first, second, 2e3, 4)
        assert reading == pytest.approx(20 * np.log10(0.1 ** 3 / 4 / (0.1 - 0.75 * 0.1 ** 3)), abs=0.01)


def test_intermodulation_off_bin_fails():
    time = np.arange(4 * 4000 + 1) / (4000 * 2e3)
    with pytest.raises(MeasurementError):
        intermodulation_dbc(time, np.sin(2 * np.pi * 10e3 * time), 10e3, 11e3, 2e3, 1)


# TWO BLOCKERS
BASE = 9987.0
FIRST, SECOND = 30 * BASE, 59 * BASE


def blockers(im3_dbc, upper_dbc=-25.0, noise_dbc=None, time=None, seed=6):
    """Input and output of two blockers, the upper one 3 dB under the lower at the input,
    with the product at 2 f1 - f2 im3_dbc and the one at 2 f2 - f1 upper_dbc under the
    lower blocker at the input. noise_dbc sets a white floor per bin of one period."""
    if time is None:
        time = np.arange(int(1.5 * 59 * 80) + 1) / (59 * 80 * BASE)
    low, high = 0.05, 0.05 * 10 ** (-3 / 20)
    source = (low * np.sin(2 * np.pi * FIRST * time)
              + high * np.sin(2 * np.pi * SECOND * time + 0.4))
    output = (low * 10 ** (-38 / 20) * np.sin(2 * np.pi * FIRST * time + 1.1)
              + high * 10 ** (-62 / 20) * np.sin(2 * np.pi * SECOND * time + 2.0)
              + low * 10 ** (im3_dbc / 20) * np.sin(2 * np.pi * BASE * time + 0.7)
              + low * 10 ** (upper_dbc / 20) * np.sin(2 * np.pi * 88 * BASE * time)
              + low * 10 ** (-70 / 20) * np.sin(2 * np.pi * 29 * BASE * time)
              + low * 10 ** (-75 / 20) * np.sin(2 * np.pi * 117 * BASE * time))
    if noise_dbc is not None:
        count = 59 * 80
        sigma = low * 10 ** (noise_dbc / 20) * np.sqrt(count) / 2
        output = output + np.random.default_rng(seed).normal(0, sigma, time.size)
    return time, output, source


@pytest.mark.parametrize("im3", [-54.5, -35.0])
def test_known_product_against_the_lower_blocker(im3):
    reading = accept_im3_floor(blocker_intermodulation(*blockers(im3), FIRST, SECOND, 1))
    assert reading["im3_dbc"] == pytest.approx(im3, abs=0.5)
    assert reading["blocker"] == pytest.approx(0.05, rel=1e-3)
    assert reading["floor_dbc"] < -150


def test_product_on_a_non_uniform_grid():
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.3, 1.0, 20000) / (59 * 100 * BASE)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < 1.5 / BASE], 1.5 / BASE)
    reading = blocker_intermodulation(*blockers(-54.5, time=time), FIRST, SECOND, 1)
    assert reading["im3_dbc"] == pytest.approx(-54.5, abs=0.5)
    assert reading["floor_dbc"] < -120


def test_floor_reads_per_bin_and_leaves_the_products_out():
    reading = blocker_intermodulation(*blockers(-54.5, noise_dbc=-90.0), FIRST, SECOND, 1)
    assert reading["floor_dbc"] == pytest.approx(-90.0, abs=1.5)
    assert accept_im3_floor(reading) is reading


def test_noisy_floor_fails():
    reading = blocker_intermodulation(*blockers(-54.5, noise_dbc=-70.0), FIRST, SECOND, 1)
    assert reading["im3_dbc"] == pytest.approx(-54.5, abs=1.0)
    with pytest.raises(MeasurementError, match="floor"):
        accept_im3_floor(reading)


def test_missing_product_is_not_accepted():
    reading = blocker_intermodulation(*blockers(-np.inf), FIRST, SECOND, 1)
    with pytest.raises(MeasurementError, match="floor"):
        accept_im3_floor(reading)


def test_product_bins_fold_to_positive():
    bins = product_bins(30, 59, 3)
    assert {0, 1, 29, 30, 59, 60, 88, 89, 90, 118, 119, 148, 177} == bins
    assert 28 not in bins and 28 in product_bins(30, 59, 5)


@pytest.mark.parametrize("first, second", [(FIRST + 3.0, SECOND), (SECOND, FIRST),
                                           (FIRST, 2 * FIRST)])
def test_blockers_off_the_base_fail(first, second):
    with pytest.raises(MeasurementError, match="blockers"):
        blocker_intermodulation(*blockers(-54.5), first, second, 1)


def test_product_window_longer_than_run_fails():
    with pytest.raises(MeasurementError, match="shorter"):
        blocker_intermodulation(*blockers(-54.5), FIRST, SECOND, 2)


@pytest.mark.parametrize("rise", [11.0, 12.0, 19.0, 24.0])
def test_im3_rise_passes(rise):
    assert check_im3_rise(-54.5, -54.5 + rise) == pytest.approx(rise)


@pytest.mark.parametrize("rise", [10.9, 6.0, 0.0, -6.0, np.nan])
def test_im3_rise_fails(rise):
    with pytest.raises(MeasurementError, match="rises"):
        check_im3_rise(-54.5, -54.5 + rise)
