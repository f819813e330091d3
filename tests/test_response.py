import numpy as np
import pytest
from scipy import signal

from rodquad import MeasurementError
from rodquad.response import cutoff_hz, gain_db, highest_gain_db, lowest_gain_db, natural_frequency

FC = 100e3
FREQUENCY = np.logspace(3, 7, 201)


def butterworth(order, fc=FC, frequency=FREQUENCY):
    numerator, denominator = signal.butter(order, 2 * np.pi * fc, analog=True)
    return signal.freqs(numerator, denominator, 2 * np.pi * frequency)[1]


def biquad(q, fc=FC, frequency=FREQUENCY):
    x = frequency / fc
    return 1 / (1 - x ** 2 + 1j * x / q)


# KNOWN RESPONSES
@pytest.mark.parametrize("order", [1, 2, 4])
def test_butterworth_cutoff(order):
    assert cutoff_hz(FREQUENCY, butterworth(order)) == pytest.approx(FC, rel=0.01)


def test_first_order_cutoff():
    assert cutoff_hz(FREQUENCY, 1 / (1 + 1j * FREQUENCY / FC)) == pytest.approx(FC, rel=0.01)


def test_fourth_order_gains():
    transfer = butterworth(4)
    assert gain_db(FREQUENCY, transfer, 2 * FC) == pytest.approx(-10 * np.log10(257), abs=0.05)
    assert lowest_gain_db(FREQUENCY, transfer, FC) == pytest.approx(
        -10 * np.log10(1 + 0.5 ** 8), abs=0.005)
    assert highest_gain_db(FREQUENCY, transfer) == pytest.approx(0.0, abs=0.005)


def test_peaking_of_a_biquad():
    q = 1.307
    peak = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q * q)))
    frequency = np.logspace(3, 7, 2001)
    assert highest_gain_db(frequency, biquad(q, frequency=frequency)) == pytest.approx(peak, abs=0.01)


def test_reference_is_the_low_frequency_gain():
    transfer = 0.5 * butterworth(2)
    assert cutoff_hz(FREQUENCY, transfer) == pytest.approx(FC, rel=0.01)
    assert highest_gain_db(FREQUENCY, transfer) == pytest.approx(-6.02, abs=0.01)


def test_lowest_gain_finds_a_dip():
    transfer = butterworth(4) * (1 - 0.3 * np.exp(-np.log(FREQUENCY / 20e3) ** 2 / 0.01))
    assert lowest_gain_db(FREQUENCY, transfer, FC) == pytest.approx(20 * np.log10(0.7), abs=0.05)


# SIGN AND EDGE
def test_inverted_output_has_the_same_cutoff():
    assert cutoff_hz(FREQUENCY, -butterworth(4)) == pytest.approx(FC, rel=0.01)


def test_attenuation_is_negative():
    assert gain_db(FREQUENCY, butterworth(4), 2 * FC) < -20


def test_high_pass_has_no_cutoff():
    numerator, denominator = signal.butter(4, 2 * np.pi * FC, btype="highpass", analog=True)
    transfer = signal.freqs(numerator, denominator, 2 * np.pi * FREQUENCY)[1]
    with pytest.raises(MeasurementError, match="never falls"):
        cutoff_hz(FREQUENCY, transfer)


def test_cutoff_is_first_crossing():
    notch = 1 - 0.8 * np.exp(-np.log(FREQUENCY / 30e3) ** 2 / 0.001)
    cutoff = cutoff_hz(FREQUENCY, butterworth(4) * notch)
    assert 25e3 < cutoff < 30e3


# BAD INPUT
def test_sweep_short_of_asked_frequency_fails():
    frequency = np.logspace(3, np.log10(1.5 * FC), 101)
    transfer = butterworth(4, frequency=frequency)
    with pytest.raises(MeasurementError, match="misses"):
        gain_db(frequency, transfer, 2 * FC)


def test_nan_fails():
    transfer = butterworth(4)
    transfer[50] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        cutoff_hz(FREQUENCY, transfer)


def test_falling_frequency_fails():
    with pytest.raises(MeasurementError, match="rising"):
        cutoff_hz(FREQUENCY[::-1], butterworth(4)[::-1])



def section(f0, quality, gain=1.0):
    return gain / (1.0 + 1j * FREQUENCY / (f0 * quality) - (FREQUENCY / f0) ** 2)


def test_natural_frequency_of_both_sections():
    for f0, quality in ((100e3, 1.307), (100e3, 0.541), (330e3, 0.9)):
        found_f0, found_q = natural_frequency(FREQUENCY, section(f0, quality, 0.98))
        assert found_f0 == pytest.approx(f0, rel=1e-6)
        assert found_q == pytest.approx(quality, rel=1e-4)


def test_natural_frequency_after_a_phase_wrap():
    # a sign inversion starts the phase at 180 degrees
    found_f0, found_q = natural_frequency(FREQUENCY, -section(100e3, 1.307))
    assert found_f0 == pytest.approx(100e3, rel=1e-6)
    assert found_q == pytest.approx(1.307, rel=1e-4)


def test_natural_frequency_needs_the_crossing():
    with pytest.raises(MeasurementError):
        natural_frequency(FREQUENCY, 1.0 / (1.0 + 1j * FREQUENCY / 1e9))
