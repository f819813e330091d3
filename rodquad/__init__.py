import numpy as np


class MeasurementError(Exception):
    """A figure that cannot be measured, or that fails its own acceptance."""


def sampled(scale, values, least=4, what="sweep"):
    """The two as float arrays, or MeasurementError unless they are equal, 1-D, long
    enough and finite."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values, dtype=float)
    if scale.ndim != 1 or scale.shape != values.shape or scale.size < least:
        raise MeasurementError(f"{what} must be equal 1-D arrays of {least} points or more")
    if not (np.all(np.isfinite(scale)) and np.all(np.isfinite(values))):
        raise MeasurementError(f"{what} holds NaN or inf")
    return scale, values
