import numpy as np

from rodquad import MeasurementError
from rodquad.worst import worst


def _run(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasurementError("run has fewer than two time points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError("time holds NaN or runs backwards")
    arrays = []
    for wave in waves:
        wave = np.broadcast_to(np.asarray(wave, dtype=float), time.shape)
        if not np.all(np.isfinite(wave)):
            raise MeasurementError("waveform holds NaN or inf")
        arrays.append(wave)
    return time, arrays


def output_offset_mv(time, vod, fraction=0.2, stop=None):
    """Time-weighted mean of the differential output over the last fraction of the run, in mV."""
    time, (vod,) = _run(time, vod)
    if not 0 < fraction <= 1:
        raise MeasurementError(f"fraction {fraction!r} is outside (0, 1]")
    if stop is not None and time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"run ends at {time[-1]:.4g} s before its stop {stop:.4g} s")

    start = time[-1] - fraction * (time[-1] - time[0])
    inside = time > start
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("too few time points in the averaging window")
    window = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, vod)], vod[inside]))
    mean = np.sum(np.diff(window) * (values[1:] + values[:-1]) / 2) / (window[-1] - window[0])
    return float(mean * 1e3)


def common_mode_error_mv(time, pairs, at=None):
    """Largest |(vp + vn)/2 - reference| over the named output pairs at time at, in mV.

    pairs maps a name to (vp, vn, reference), the reference being the common mode
    that the pair must follow. at defaults to the end of the run. Returns the
    error and the name of the worst pair.
    """
    if not pairs:
        raise MeasurementError("no output pairs")
    time, _ = _run(time)
    if at is None:
        at = time[-1]
    span = time[-1] - time[0]
    if at > time[-1] + 1e-9 * span or at < time[0] - 1e-9 * span:
        raise MeasurementError(f"run from {time[0]:.4g} to {time[-1]:.4g} s does not "
                               f"reach the judging time {at:.4g} s")

    errors = {}
    for name, (positive, negative, reference) in pairs.items():
        _, (positive, negative, reference) = _run(time, positive, negative, reference)
        common = (np.interp(at, time, positive) + np.interp(at, time, negative)) / 2
        errors[name] = abs(common - np.interp(at, time, reference)) * 1e3
    return worst(errors, "max")
