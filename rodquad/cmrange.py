import numpy as np

from rodquad import MeasurementError
from rodquad import response


def step_figures(frequency, transfer):
    """Cutoff in Hz and the tune bench's passband and stop figures of one AC sweep."""
    fc = response.cutoff_hz(frequency, transfer)
    return {"fc": fc,
            "gain_max_db": response.highest_gain_db(frequency, transfer),
            "gain_min_db": response.lowest_gain_db(frequency, transfer, fc),
            "stop_db": response.gain_db(frequency, transfer, 2.0 * fc)}


def tracking_range_mv(offsets_mv, steps, shift=0.03, gain=1.0, stop_db=-20.0):
    """Largest symmetric common-mode offset in mV inside which every step holds.

    offsets_mv are the steps' offsets from the 0.9 V common mode, one of them 0,
    and steps their step_figures. A step holds when its cutoff lies within the
    fraction shift of the cutoff at 0, its gains within +-gain dB and its stop
    figure at most stop_db.
    """
    offsets = np.asarray(offsets_mv, dtype=float)
    if offsets.ndim != 1 or offsets.size != len(steps) or offsets.size < 3:
        raise MeasurementError("need three or more steps, one offset each")
    if len(set(offsets.tolist())) != offsets.size:
        raise MeasurementError("two steps share an offset")
    centre = np.nonzero(offsets == 0.0)[0]
    if centre.size != 1:
        raise MeasurementError("no step at the common-mode reference")
    reference = steps[centre[0]]["fc"]

    def holds(step):
        return (abs(step["fc"] / reference - 1.0) <= shift
                and step["gain_max_db"] <= gain and step["gain_min_db"] >= -gain
                and step["stop_db"] <= stop_db)

    reach = 0.0
    for size in sorted(set(np.abs(offsets).tolist())):
        inside = [step for offset, step in zip(offsets, steps) if abs(offset) <= size]
        if not all(holds(step) for step in inside):
            break
        if not (np.any(offsets == size) and np.any(offsets == -size)):
            break
        reach = size
    return reach


def largest_shift_pct(offsets_mv, steps, within):
    """Largest cutoff shift against the step at 0, in percent with its sign, over the
    steps within +-within mV. Both ends of that span must have been run."""
    offsets = np.asarray(offsets_mv, dtype=float)
    if offsets.size != len(steps):
        raise MeasurementError("need one offset a step")
    if not (np.any(offsets == 0.0) and np.any(offsets == within) and np.any(offsets == -within)):
        raise MeasurementError(f"steps do not reach 0 and +-{within:g} mV")
    reference = steps[int(np.nonzero(offsets == 0.0)[0][0])]["fc"]
    shifts = [step["fc"] / reference - 1.0
              for offset, step in zip(offsets, steps) if abs(offset) <= within]
    return 100.0 * max(shifts, key=abs)
