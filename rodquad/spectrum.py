import numpy as np
from scipy.interpolate import CubicSpline

from rodquad import MeasurementError, sampled

FLOOR_MARGIN_DB = 25.0  # floor below the HD3 reading
RISE_DB = 12.0          # HD3 rise for a doubled amplitude
RISE_TOLERANCE_DB = 0.5
POINTS_PER_CYCLE = 4    # of the highest frequency read, for the spline
PRODUCT_ORDER = 9       # highest |m| + |n| of the products m f1 + n f2 kept out of the floor
IM3_FLOOR_MARGIN_DB = 20.0  # floor below the two-blocker reading
IM3_LEAST_RISE_DB = 11.0    # two-blocker rise for doubled blockers


def coherent_samples(time, wave, f0, periods, highest=10):
    """The last whole periods of f0 on a uniform grid, ready for a rectangular window.

    highest is the top frequency that is read, in multiples of f0.
    """
    time, wave = sampled(time, wave, what="time and waveform")
    if f0 <= 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError("f0 must be positive and periods a whole number")
    periods = int(periods)

    step = np.diff(time)
    if np.any(step < 0):
        raise MeasurementError("time runs backwards")
    keep = np.concatenate(([True], step > 0))
    time, wave = time[keep], wave[keep]

    span = periods / f0
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasurementError(f"run of {time[-1] - time[0]:.4g} s is shorter than "
                               f"{periods} periods of {f0:.4g} Hz")

    first = max(np.searchsorted(time, start) - 4, 0)
    window = time[first:]
    step = np.diff(window)
    if step.max() > 1.0 / (POINTS_PER_CYCLE * highest * f0):
        raise MeasurementError(f"time step {step.max():.3g} s is too coarse for "
                               f"{highest * f0:.4g} Hz")

    # uniform grid that fits the window exactly is used as it is
    mean_step = step.mean()
    count = span / mean_step
    if (np.all(np.abs(step - mean_step) < 1e-6 * mean_step)
            and abs(count - round(count)) < 1e-6 and round(count) < window.size):
        return wave[-int(round(count)):]

    local_step = np.median(step)
    per_period = max(4 * highest + 24, int(np.ceil(1.0 / (f0 * local_step))))
    per_period += per_period % 2
    grid = start + np.arange(periods * per_period) * (span / (periods * per_period))
    return CubicSpline(window, wave[first:])(grid)


def harmonic_distortion(time, wave, f0, periods, highest=10):
    """Fundamental amplitude, HD2, HD3 and the floor per bin, from a coherent FFT.

    The floor is the rms of the bins from DC to highest times f0 that are not DC
    or a harmonic, in dB relative to the fundamental.
    """
    samples = coherent_samples(time, wave, f0, periods, highest)
    periods = int(periods)

    spectrum = np.abs(np.fft.rfft(samples)) * 2.0 / samples.size
    fundamental = spectrum[periods]
    if not fundamental > 0:
        raise MeasurementError("no fundamental in the waveform")

    bins = np.arange(1, highest * periods + 1)
    noise = bins[bins % periods != 0]
    floor = np.sqrt(np.mean(spectrum[noise] ** 2))

    with np.errstate(divide="ignore"):
        return {
            "fundamental": fundamental,
            "hd2_dbc": 20.0 * np.log10(spectrum[2 * periods] / fundamental),
            "hd3_dbc": 20.0 * np.log10(spectrum[3 * periods] / fundamental),
            "floor_dbc": 20.0 * np.log10(floor / fundamental),
        }


def rejection_db(time, wave, f0, tone_hz, periods):
    """How far the tone at tone_hz lies under the one at f0, in dB, from a coherent FFT.

    tone_hz must fall on a bin of the window of whole periods of f0.
    """
    bin_tone = tone_hz * periods / f0
    if tone_hz <= f0 or abs(bin_tone - round(bin_tone)) > 1e-6:
        raise MeasurementError(f"{tone_hz:.4g} Hz is not on a bin of {periods} periods "
                               f"of {f0:.4g} Hz")
    samples = coherent_samples(time, wave, f0, periods, int(np.ceil(tone_hz / f0)))
    spectrum = np.abs(np.fft.rfft(samples))
    wanted, unwanted = spectrum[int(periods)], spectrum[int(round(bin_tone))]
    if not (wanted > 0 and unwanted > 0):
        raise MeasurementError("a tone is missing from the waveform")
    return float(20.0 * np.log10(wanted / unwanted))


def accept_floor(reading, margin_db=FLOOR_MARGIN_DB, figure="hd3"):
    """Raise unless the floor is at least margin_db under the reading of figure."""
    value, floor = reading[f"{figure}_dbc"], reading["floor_dbc"]
    if not (np.isfinite(value) and floor <= value - margin_db):
        raise MeasurementError(f"floor {floor:.1f} dBc is not {margin_db:g} dB under "
                               f"{figure.upper()} {value:.1f} dBc")
    return reading


def check_rise(hd3_low_dbc, hd3_high_dbc, rise_db=RISE_DB, tolerance_db=RISE_TOLERANCE_DB):
    """The HD3 rise from the low to the doubled amplitude, which must be third order."""
    rise = hd3_high_dbc - hd3_low_dbc
    if not abs(rise - rise_db) <= tolerance_db:
        raise MeasurementError(f"HD3 rises {rise:.2f} dB for a doubled amplitude, "
                               f"not {rise_db:g} +- {tolerance_db:g} dB")
    return rise


def intermodulation_dbc(time, wave, first_hz, second_hz, base_hz, periods):
    """The larger third-order product of two equal tones, against the first tone.

    Both tones and both products (2 f1 - f2 and 2 f2 - f1) must fall on bins of a
    window of whole periods of base_hz.
    """
    tones = (first_hz, second_hz, 2 * first_hz - second_hz, 2 * second_hz - first_hz)
    bins = [tone * periods / base_hz for tone in tones]
    if min(tones) <= 0 or any(abs(place - round(place)) > 1e-6 for place in bins):
        raise MeasurementError("tones and products must fall on bins above DC")
    highest = int(np.ceil(max(tones) / base_hz)) + 1
    samples = coherent_samples(time, wave, base_hz, periods, highest)
    spectrum = np.abs(np.fft.rfft(samples))
    wanted = spectrum[int(round(bins[0]))]
    if not wanted > 0:
        raise MeasurementError("the first tone is missing from the waveform")
    product = max(spectrum[int(round(place))] for place in bins[2:])
    with np.errstate(divide="ignore"):
        return float(20.0 * np.log10(product / wanted))


def product_bins(first, second, order=PRODUCT_ORDER):
    """Every bin m first + n second with |m| + |n| <= order, folded to positive bins.

    DC and both tones are among them.
    """
    bins = set()
    for m in range(-order, order + 1):
        for n in range(abs(m) - order, order - abs(m) + 1):
            bins.add(abs(m * first + n * second))
    return bins


def blocker_intermodulation(time, output, source, first_hz, second_hz, periods,
                            order=PRODUCT_ORDER):
    """The product of two blockers at 2 first_hz - second_hz, and the floor, in dBc.

    The base 2 first_hz - second_hz must be positive, with both blockers on whole
    multiples of it. The product is read at the output against the first blocker at
    the input, both over the last periods periods of the base. The floor is the rms
    per bin of the output from DC to twice the upper blocker, DC and every product up
    to order left out, against the same blocker.
    """
    base = 2.0 * first_hz - second_hz
    if not (base > 0 and first_hz > 0 and second_hz > 0):
        raise MeasurementError(f"blockers at {first_hz:.6g} and {second_hz:.6g} Hz put "
                               "no product at 2 f1 - f2 above DC")
    multiples = [first_hz / base, second_hz / base]
    if any(abs(value - round(value)) > 1e-6 for value in multiples):
        raise MeasurementError(f"blockers at {first_hz:.6g} and {second_hz:.6g} Hz are not "
                               f"on whole multiples of {base:.6g} Hz")
    first, second = (int(round(value)) for value in multiples)
    highest = 2 * max(first, second)

    spectra = []
    for wave in (output, source):
        samples = coherent_samples(time, wave, base, periods, highest)
        spectra.append(np.abs(np.fft.rfft(samples)) * 2.0 / samples.size)
    output_spectrum, source_spectrum = spectra
    periods = int(periods)

    blocker = source_spectrum[first * periods]
    if not blocker > 0:
        raise MeasurementError("the first blocker is missing from the input")
    excluded = {place * periods for place in product_bins(first, second, order)}
    noise = [place for place in range(1, highest * periods + 1) if place not in excluded]
    floor = np.sqrt(np.mean(output_spectrum[noise] ** 2))

    with np.errstate(divide="ignore"):
        return {
            "blocker": blocker,
            "im3_dbc": float(20.0 * np.log10(output_spectrum[periods] / blocker)),
            "floor_dbc": float(20.0 * np.log10(floor / blocker)),
        }


def accept_im3_floor(reading, margin_db=IM3_FLOOR_MARGIN_DB):
    """Raise unless the floor is at least margin_db under the two-blocker reading."""
    return accept_floor(reading, margin_db, "im3")


def check_im3_rise(im3_low_dbc, im3_high_dbc, least_db=IM3_LEAST_RISE_DB):
    """The two-blocker rise for doubled blockers, which must reach least_db.

    With the cubic of the wide transconductor cancelled, the product is mostly fifth
    order and rises about 19 dB, not 12, so only a least rise is set. Numerical
    residue does not rise and still fails.
    """
    rise = im3_high_dbc - im3_low_dbc
    if not rise >= least_db:
        raise MeasurementError(f"IM3 rises {rise:.2f} dB for doubled blockers, "
                               f"under {least_db:g} dB")
    return rise
