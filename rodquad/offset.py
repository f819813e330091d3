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


def common_mode_ring_mv(time, pairs, period, kick):
    """Largest peak-to-peak of (vp + vn)/2 - reference over the last period of the run, in mV.

    pairs is as for common_mode_error_mv. The run must reach two periods past the kick
    time, so that the window holds the response and not the kick itself. Returns the
    peak-to-peak and the name of the worst pair.
    """
    if not pairs:
        raise MeasurementError("no output pairs")
    time, _ = _run(time)
    if not period > 0:
        raise MeasurementError(f"period {period!r} is not positive")
    start = time[-1] - period
    if start < kick + period:
        raise MeasurementError(f"run ends at {time[-1]:.4g} s, less than two periods of "
                               f"{period:.4g} s after the kick at {kick:.4g} s")
    inside = time > start
    if np.count_nonzero(inside) < 4:
        raise MeasurementError("too few time points in the last period")

    rings = {}
    for name, (positive, negative, reference) in pairs.items():
        _, (positive, negative, reference) = _run(time, positive, negative, reference)
        error = (positive + negative) / 2 - reference
        window = np.concatenate(([np.interp(start, time, error)], error[inside]))
        rings[name] = float(np.ptp(window)) * 1e3
    return worst(rings, "max")


def step_mv(time, wave, at, period):
    """Change of a waveform from time at to the mean of the run's last period, in mV."""
    time, (wave,) = _run(time, wave)
    start = time[-1] - period
    if not time[0] <= at < start:
        raise MeasurementError(f"the last period from {start:.4g} s does not follow "
                               f"{at:.4g} s inside the run")
    window = np.concatenate(([start], time[time > start]))
    values = np.interp(window, time, wave)
    mean = np.sum(np.diff(window) * (values[1:] + values[:-1]) / 2) / (window[-1] - window[0])
    return float(mean - np.interp(at, time, wave)) * 1e3
