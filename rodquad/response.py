import numpy as np

from rodquad import MeasurementError

HALF_POWER_DB = float(10.0 * np.log10(2.0))


def _sweep(frequency, transfer):
    frequency = np.asarray(frequency)
    transfer = np.asarray(transfer)
    if frequency.ndim != 1 or frequency.shape != transfer.shape or frequency.size < 2:
        raise MeasurementError("frequency and transfer must be equal 1-D arrays")
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag):
            raise MeasurementError("frequency is not real")
        frequency = frequency.real
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise MeasurementError("sweep holds NaN or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0):
        raise MeasurementError("transfer is zero at some frequency")
    return np.log10(frequency.astype(float)), 20.0 * np.log10(magnitude)


def gain_db(frequency, transfer, at_hz):
    """Gain in dB at at_hz, interpolated in log frequency."""
    log_frequency, gain = _sweep(frequency, transfer)
    if not at_hz > 0:
        raise MeasurementError(f"asked frequency {at_hz!r} is not positive")
    point = np.log10(at_hz)
    tolerance = 1e-9 * max(1.0, abs(point))
    if point < log_frequency[0] - tolerance or point > log_frequency[-1] + tolerance:
        raise MeasurementError(f"sweep from {10 ** log_frequency[0]:.4g} to "
                               f"{10 ** log_frequency[-1]:.4g} Hz misses {at_hz:.4g} Hz")
    return float(np.interp(point, log_frequency, gain))


def cutoff_hz(frequency, transfer, drop_db=HALF_POWER_DB):
    """First downward crossing of the gain at the lowest frequency less drop_db."""
    log_frequency, gain = _sweep(frequency, transfer)
    target = gain[0] - drop_db
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise MeasurementError(f"gain never falls {drop_db:.2f} dB under its "
                               f"low-frequency value")
    index = below[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    point = log_frequency[index - 1] + fraction * (log_frequency[index] - log_frequency[index - 1])
    return float(10 ** point)


def highest_gain_db(frequency, transfer):
    """Highest gain in dB over the sweep."""
    _, gain = _sweep(frequency, transfer)
    return float(gain.max())


def lowest_gain_db(frequency, transfer, cutoff):
    """Lowest gain in dB from the lowest frequency up to half of cutoff."""
    log_frequency, gain = _sweep(frequency, transfer)
    edge = gain_db(frequency, transfer, cutoff / 2.0)
    inside = gain[log_frequency < np.log10(cutoff / 2.0)]
    return float(min(edge, inside.min()) if inside.size else edge)


def natural_frequency(frequency, transfer):
    """Natural frequency in Hz and Q of a second-order low-pass section.

    With x = f/f0 and K the gain at the lowest frequency, K/H = 1 - x^2 + j x/Q. f0
    is where the real part first crosses zero (the -90 degree point), interpolated in
    f^2, and Q = x / Im(K/H) is interpolated to f0 in f. Both are exact for a
    second-order section.
    """
    _sweep(frequency, transfer)
    frequency = np.asarray(frequency).real.astype(float)
    start = np.asarray(transfer)[0]
    inverse = np.copysign(abs(start), start.real) / np.asarray(transfer)
    below = np.nonzero(inverse.real < 0.0)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("phase never crosses -90 degrees inside the sweep")
    pair = slice(below[0] - 1, below[0] + 1)
    squares = frequency[pair] ** 2
    real = inverse.real[pair]
    f0 = float(np.sqrt(squares[0] + real[0] / (real[0] - real[1]) * (squares[1] - squares[0])))

    quality = frequency[pair] / f0 / inverse.imag[pair]
    fraction = (f0 - frequency[pair][0]) / (frequency[pair][1] - frequency[pair][0])
    return f0, float(quality[0] + fraction * (quality[1] - quality[0]))


def gain_at(frequency, transfer, at_hz):
    """Complex transfer at the sweep point at_hz, which must be in the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    index = np.nonzero(np.abs(frequency - at_hz) <= 1e-6 * at_hz)[0]
    if index.size != 1:
        raise MeasurementError(f"sweep has no single point at {at_hz:.4g} Hz")
    value = complex(np.asarray(transfer)[index[0]])
    if not np.isfinite(value):
        raise MeasurementError(f"transfer at {at_hz:.4g} Hz is {value}")
    return value


def rejection_db(wanted, unwanted):
    """How far the unwanted gain lies under the wanted one, in dB."""
    if wanted == 0 or unwanted == 0:
        raise MeasurementError("a gain is exactly zero")
    return float(20.0 * np.log10(abs(wanted) / abs(unwanted)))
