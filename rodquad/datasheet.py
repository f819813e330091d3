import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from rodquad import MeasurementError, sampled
from rodquad import response, spectrum
from rodquad.response import gain_at, rejection_db
from rodquad.post import (BLOCKER_ENDS, blocker_reading, blocker_tones, command_parser,
                          format_value, transfer_of)
from rodquad.raw import read_vectors

SETTLE_TOLERANCE = 0.01        # of the final envelope
AMPLITUDE_TOLERANCE_DB = 0.1  # final tone against the AC response
HD3_TARGET_DBC = -40.0
IM3_TARGET_DBC = -40.0
PAIRS = (("mid1", "mid1p", "mid1n"), ("out1", "out1p", "out1n"),
         ("mid2", "mid2p", "mid2n"), ("out2", "out2p", "out2n"))
UNITS = (("_dbc", "dBc"), ("_db", "dB"), ("_us", "us"), ("_mvpp", "mVpp"), ("_vpp", "Vpp"),
         ("_khz", "kHz"), ("_uw", "uW"), ("_mv", "mV"), ("_na", "nA"), ("_uvrms", "uVrms"),
         ("_nv", "nV/rtHz"))
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$")


def _path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


# GROUP DELAY
def group_delay(frequency, transfer):
    """Group delay in s, the negative derivative of the unwrapped phase over omega."""
    omega = 2.0 * np.pi * np.asarray(frequency).real
    phase = np.unwrap(np.angle(np.asarray(transfer)))
    return -np.gradient(phase, omega)


def delay_figures(frequency, transfer, start_hz):
    """Delay at start_hz, and its spread (max less min) from start_hz to the cutoff, in s."""
    frequency = np.asarray(frequency).real
    fc = response.cutoff_hz(frequency, transfer)
    if not frequency[0] < start_hz < fc:
        raise MeasurementError(f"sweep from {frequency[0]:.4g} Hz with cutoff {fc:.4g} Hz "
                               f"cannot read the delay from {start_hz:.4g} Hz")
    delay = group_delay(frequency, transfer)
    log_frequency = np.log10(frequency)
    edges = np.interp(np.log10([start_hz, fc]), log_frequency, delay)
    inside = delay[(frequency > start_hz) & (frequency < fc)]
    band = np.concatenate((edges, inside))
    return float(edges[0]), float(band.max() - band.min()), fc


# SETTLING
def envelope(time, wave, tone_hz, per_period=200):
    """Amplitude of the tone over a sliding window of one period, at the window centres."""
    time, wave = sampled(time, wave, what="time and waveform")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, wave = time[keep], wave[keep]
    period = 1.0 / tone_hz
    if np.diff(time).max() > period / 20:
        raise MeasurementError(f"time step {np.diff(time).max():.3g} s is too coarse for "
                               f"{tone_hz:.4g} Hz")
    if time[-1] - time[0] < 2 * period:
        raise MeasurementError("run is shorter than two periods of the tone")

    grid = time[0] + np.arange(int((time[-1] - time[0]) / period * per_period)) * (
        period / per_period)
    samples = CubicSpline(time, wave)(grid) * np.exp(-2j * np.pi * tone_hz * grid)
    amplitude = np.abs(np.convolve(samples, np.ones(per_period), "valid")) * 2.0 / per_period
    return grid[:amplitude.size] + period / 2, amplitude


def step_start(time, current):
    """First time the current leaves its initial value by 1% of its whole step."""
    current = np.asarray(current, dtype=float)
    change = current - current[0]
    total = current[-1] - current[0]
    if not abs(total) > 1e-3 * max(abs(current[0]), abs(current[-1])):
        raise MeasurementError("the tuning current does not step")
    moved = np.nonzero(np.abs(change) > 0.01 * abs(total))[0]
    return float(np.asarray(time, dtype=float)[moved[0]])


def settling(time, amplitude, start, tolerance=SETTLE_TOLERANCE, final_span=50e-6):
    """Final amplitude and the time after start at which it stays within tolerance of it.

    The final amplitude is the mean over the last final_span, and the run must hold
    within a tenth of the tolerance there to count as settled.
    """
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    tail = time >= time[-1] - final_span
    if not start < time[-1] - final_span:
        raise MeasurementError("the step comes too late for the run")
    final = float(amplitude[tail].mean())
    if not final > 0:
        raise MeasurementError("no tone at the end of the run")
    if np.abs(amplitude[tail] - final).max() > 0.1 * tolerance * final:
        raise MeasurementError("the envelope is still moving at the end of the run")
    outside = np.nonzero((np.abs(amplitude - final) > tolerance * final) & (time >= start))[0]
    if outside.size == 0:
        raise MeasurementError("the envelope never leaves the band after the step")
    return final, float(time[outside[-1]] - start)


# DISTORTION AGAINST AMPLITUDE
def crossing_amplitude(amplitudes, readings, target=HD3_TARGET_DBC):
    """Amplitude where a distortion reading first rises through target, in log amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if amplitudes.size < 2 or amplitudes.shape != readings.shape:
        raise MeasurementError("need two or more amplitudes, one reading each")
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0:
        raise MeasurementError("amplitudes must be positive and rising")
    if not np.all(np.isfinite(readings)):
        raise MeasurementError("a reading is NaN or inf")
    if readings[0] >= target:
        raise MeasurementError(f"the lowest amplitude already reads {readings[0]:.1f} dBc")
    above = np.nonzero(readings >= target)[0]
    if above.size == 0:
        raise MeasurementError(f"no amplitude up to {amplitudes[-1]:.3g} reaches "
                               f"{target:g} dBc (highest {readings.max():.1f} dBc)")
    index = above[0]
    level = np.log10(amplitudes[index - 1:index + 1])
    low, high = readings[index - 1:index + 1]
    return float(10 ** (level[0] + (target - low) / (high - low) * (level[1] - level[0])))


def peak_to_peak(time, wave, f0, periods):
    """Peak-to-peak amplitude of the fundamental over the last whole periods."""
    reading = spectrum.harmonic_distortion(time, wave, f0, periods)
    return 2.0 * reading["fundamental"]


def common_mode_excursion(time, pairs, vcm, start):
    """Largest |(p + n)/2 - vcm| from start on, over named (p, n) pairs, as (value, name)."""
    time = np.asarray(time, dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples in the read window")
    worst_value, worst_name = -1.0, None
    for name, (positive, negative) in pairs.items():
        common = (np.asarray(positive) + np.asarray(negative)) / 2.0 - np.asarray(vcm)
        value = float(np.abs(common[window]).max())
        if not np.isfinite(value):
            raise MeasurementError(f"common mode of {name} is NaN")
        if value > worst_value:
            worst_value, worst_name = value, name
    return worst_value, worst_name


# SUPPLY AND NOISE
def supply_power(time, filter_current, tune_current, supply, fraction=2 / 3):
    """Power from the supply in W, tuning current included, averaged over the last fraction.

    The currents are those of the voltage sources, which ngspice counts negative
    when the source delivers.
    """
    time = np.asarray(time, dtype=float)
    window = time >= time[-1] * (1.0 - fraction)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples in the averaging window")
    drawn = -(np.asarray(filter_current) + np.asarray(tune_current))[window]
    power = float(np.mean(np.asarray(supply)[window] * drawn))
    if not power > 0:
        raise MeasurementError(f"supply power {power:.3g} W is not positive")
    return power


def integrated_noise(frequency, density, low, high):
    """Rms of a density in V/rtHz from low to high Hz, trapezoidal in the density squared."""
    frequency = np.asarray(frequency).real.astype(float)
    density = np.asarray(density).real.astype(float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"sweep misses {low:.4g} to {high:.4g} Hz")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasurementError("density holds NaN, inf or a negative value")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])))


# BENCH POST STEPS
def rejection(options):
    """PSRR and CMRR at 1 kHz, balanced and with one input resistor 1% high.

    Reads rejection_{dm,cm,supply}_{balanced,rin}.raw (AC, frequency, vod and source).
    """
    figures = []
    for case, suffix in (("balanced", ""), ("rin", "_rin")):
        gains = {}
        for drive in ("dm", "cm", "supply"):
            name = f"rejection_{drive}_{case}.raw"
            frequency, transfer = transfer_of(name)
            try:
                gains[drive] = gain_at(frequency, transfer, options.at)
            except MeasurementError as error:
                raise MeasurementError(f"{name}: {error}") from None
        figures += [(f"psrr{suffix}_db", rejection_db(gains["dm"], gains["supply"])),
                    (f"cmrr{suffix}_db", rejection_db(gains["dm"], gains["cm"]))]
    return figures


def delay(options):
    """Group delay at --start and its spread from --start to the cutoff, from delay.raw."""
    frequency, transfer = transfer_of("delay.raw")
    at_start, spread, fc = delay_figures(frequency, transfer, options.start)
    return [("gd_us", at_start * 1e6), ("gd_var_us", spread * 1e6), ("fc_khz", fc / 1e3)]


def settle(options):
    """Settling of the tone envelope after the tuning step, from settle.raw and settle_ac.raw.

    settle.raw is a transient with time, vod, source and itune (the current of the
    tuning supply), and settle_ac.raw the AC response at the final current. The
    final output amplitude must match the AC gain at the tone within
    AMPLITUDE_TOLERANCE_DB.
    """
    time, output, source, tune = read_vectors(_path("settle.raw"),
                                              ["time", "vod", "source", "itune"])
    start = step_start(time, tune)
    centres, amplitude = envelope(time, output, options.tone)
    final, settle_time = settling(centres, amplitude, start)

    _, driven = envelope(time, source, options.tone)
    frequency, transfer = transfer_of("settle_ac.raw")
    expected_db = response.gain_db(frequency, transfer, options.tone)
    final_db = float(20 * np.log10(final / np.median(driven)))
    if not abs(final_db - expected_db) <= AMPLITUDE_TOLERANCE_DB:
        raise MeasurementError(f"final gain {final_db:.3f} dB at the tone is not the AC "
                               f"gain {expected_db:.3f} dB")
    return [("settle_us", settle_time * 1e6), ("final_gain_db", final_db),
            ("ac_gain_db", expected_db)]


def swing(options):
    """HD3 at each amplitude of swing_LEVEL.raw, and where it crosses -40 dBc.

    Each file is a transient with time, vod, source, vcm (the common mode of the
    filter's input pins) and the eight OTA outputs. The source amplitude must
    match the LEVEL in mVpp of the name. Levels are read in rising order up to the
    first whose HD3 is above -40 dBc. Past it the filter clips, and at ss_cold the
    clipped run has no steady floor, so the levels above are left unread.
    """
    written = {path.name for path in Path(_path(".")).glob("swing_*.raw")}
    unread = written - {f"swing_{level}.raw" for level in options.levels}
    if unread:
        raise MeasurementError(f"{', '.join(sorted(unread))} not among --levels")

    figures, amplitudes, readings = [], [], []
    for level in options.levels:
        name = f"swing_{level}.raw"
        nodes = [node for _, positive, negative in PAIRS for node in (positive, negative)]
        time, output, source, vcm, *outputs = read_vectors(
            _path(name), ["time", "vod", "source", "vcm"] + nodes)
        try:
            driven = peak_to_peak(time, source, options.f0, options.periods)
            if abs(driven / (level * 1e-3) - 1) > 0.01:
                raise MeasurementError(f"source is {driven * 1e3:.1f} mVpp, not {level}")
            reading = spectrum.accept_floor(
                spectrum.harmonic_distortion(time, output, options.f0, options.periods))
            pairs = {ota: (outputs[2 * index], outputs[2 * index + 1])
                     for index, (ota, _, _) in enumerate(PAIRS)}
            start = time[-1] - options.periods / options.f0
            excursion, ota = common_mode_excursion(time, pairs, vcm, start)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None

        window = np.asarray(time) >= start
        lowest = min(float(np.min(np.asarray(node)[window])) for node in outputs)
        highest = max(float(np.max(np.asarray(node)[window])) for node in outputs)
        print(f"swing: {level} mVpp, largest common-mode excursion at {ota}", file=sys.stderr)
        amplitudes.append(driven)
        readings.append(reading["hd3_dbc"])
        figures += [(f"hd3_{level}_dbc", reading["hd3_dbc"]),
                    (f"gain_{level}_db", 20 * np.log10(2 * reading["fundamental"] / driven)),
                    (f"cm_{level}_mv", excursion * 1e3),
                    (f"low_{level}_mv", lowest * 1e3), (f"high_{level}_mv", highest * 1e3)]
        if reading["hd3_dbc"] >= HD3_TARGET_DBC:
            break
    figures.append(("amp_40dbc_vpp", crossing_amplitude(amplitudes, readings)))
    return figures


def doubling_rise_db(levels, readings):
    """Rise of a product between two levels, in dB per doubling of the level."""
    span = np.log2(levels[1] / levels[0])
    if not span > 0:
        raise MeasurementError("levels must be positive and rising")
    return float((readings[1] - readings[0]) / span)


def blocker_level(options):
    """Blocker level for a -40 dBc product at each tuning current, and the lowest of them.

    level_tones.raw holds the cutoffs and tones as the blocker bench's tones do, and
    level_END_LEVEL.raw, for END min, nom and max and LEVEL in mVpp a blocker, are
    its transients, read as the blocker bench reads them. The first blocker at the
    input must match the LEVEL of the name. Levels are read in rising order up to
    the first whose product is above -40 dBc, and between the two levels around
    that crossing the product must rise 11 dB or more per doubling, as the blocker
    bench requires, so that residue is not taken for a product. The crossing is
    interpolated in dB of level.
    """
    folder = Path(_path("."))
    expected = {f"level_{end}_{level}.raw" for end in BLOCKER_ENDS for level in options.levels}
    written = {path.name for path in folder.glob("level_*_*.raw")}
    if written - expected:
        raise MeasurementError(f"{', '.join(sorted(written - expected))} not among --levels")
    tones = blocker_tones(folder / "level_tones.raw", options.first, options.second)

    figures, crossings = [], {}
    for end in BLOCKER_ENDS:
        levels, readings = [], []
        for level in options.levels:
            name = f"level_{end}_{level}.raw"
            reading = blocker_reading(folder / name, tones, end)
            driven = 2e3 * reading["blocker"]
            if abs(driven / level - 1) > 0.01:
                raise MeasurementError(f"{name}: the first blocker is {driven:.1f} mVpp, "
                                       f"not {level}")
            levels.append(level)
            readings.append(reading["im3_dbc"])
            figures.append((f"im3_{end}_{level}_dbc", reading["im3_dbc"]))
            if reading["im3_dbc"] >= IM3_TARGET_DBC:
                break
        try:
            crossings[end] = crossing_amplitude(levels, readings, IM3_TARGET_DBC)
        except MeasurementError as error:
            raise MeasurementError(f"I_{end}: {error}") from None
        rise = doubling_rise_db(levels[-2:], readings[-2:])
        if not rise >= spectrum.IM3_LEAST_RISE_DB:
            raise MeasurementError(f"I_{end}: the product rises {rise:.2f} dB per doubling "
                                   f"from {levels[-2]} to {levels[-1]} mVpp, under "
                                   f"{spectrum.IM3_LEAST_RISE_DB:g} dB")
        figures += [(f"level_{end}_mvpp", crossings[end]), (f"rise_{end}_db", rise)]

    end = min(crossings, key=crossings.get)
    print(f"blocker_level: the lowest level is at I_{end}", file=sys.stderr)
    return [("level_40dbc_mvpp", crossings[end]),
            ("level_margin_db", 20 * np.log10(crossings[end] / options.reference))] + figures


def response_ends(options):
    """Cutoff of response_min.raw, response_nom.raw and response_max.raw."""
    figures = []
    for end in ("min", "nom", "max"):
        frequency, transfer = transfer_of(f"response_{end}.raw")
        figures.append((f"fc_{end}_khz", response.cutoff_hz(frequency, transfer) / 1e3))
    return figures


def tuning_point(folder, point):
    """Tuning current in A, cutoff in Hz and supply power in W of one point of the tuning bench."""
    folder = Path(folder)
    frequency, output, source = read_vectors(folder / f"tuning_{point}_ac.raw",
                                             ["frequency", "vod", "source"])
    time, filter_current, tune_current, supply = read_vectors(
        folder / f"tuning_{point}_supply.raw", ["time", "idd", "itune", "vsup"])
    current = -float(np.mean(tune_current))
    if not current > 0:
        raise MeasurementError(f"tuning point {point}: tuning current {current:.3g} A")
    return (current, response.cutoff_hz(frequency.real, output / source),
            supply_power(time, filter_current, tune_current, supply))


def tuning(options):
    """Tuning current, cutoff and supply power at each point of the tuning bench."""
    figures = []
    for point in range(options.points):
        current, fc, power = tuning_point(os.environ.get("SIGNOFF_DIR", "."), point)
        figures += [(f"itune_{point}_na", current * 1e9), (f"fc_{point}_khz", fc / 1e3),
                    (f"p_{point}_uw", power * 1e6)]
    return figures


def density(options):
    """Output noise from density.raw, in band and at 1 kHz."""
    frequency, spectral = read_vectors(_path("density.raw"), ["frequency", "density"])
    at_1k = 10 ** np.interp(3.0, np.log10(frequency.real), np.log10(spectral.real))
    return [("vn_uvrms", integrated_noise(frequency, spectral, options.low, options.high) * 1e6),
            ("density_1k_nv", at_1k * 1e9)]


# FIGURE TABLE
def unit_of(figure):
    """Unit of a figure from the end of its name."""
    for suffix, unit in UNITS:
        if figure.endswith(suffix):
            return unit
    if figure.startswith(("psrr", "cmrr")):
        return "dB"
    raise MeasurementError(f"figure {figure} has no unit in its name")


def read_figures(path):
    """The name = number lines of a run or post log, in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    return [(match[1], float(match[2])) for match in map(FIGURE_LINE.match, text.splitlines())
            if match]


def collect(root, groups):
    """Rows of figure, corner, value, unit and run from the run folders under root.

    Each group is (out, corners): out is the folder, under root, of one `signoff sim`
    of the bench named like its last part, and corners are the names of its run
    folders, where * matches mismatch samples. Every run must exist and have
    printed one figure at least.
    """
    rows = []
    for out, corners in groups:
        bench = Path(out).name
        folder = Path(root) / out / "spec" / bench
        for corner in corners:
            runs = sorted(folder.glob(corner)) if "*" in corner else [folder / corner]
            if not runs:
                raise MeasurementError(f"{bench}: no run matches {corner}")
            for run in runs:
                if not (run / "run.log").is_file():
                    raise MeasurementError(f"{bench}: no run at {run.name}")
                figures = read_figures(run / "run.log")
                if (run / "post.log").exists():
                    figures += read_figures(run / "post.log")
                if not figures:
                    raise MeasurementError(f"{bench} at {run.name}: no figures")
                rows += [(name, run.name, value, unit_of(name), str(run))
                         for name, value in figures]
    return rows


def _group(text):
    out, colon, corners = text.partition(":")
    if not (out and colon and corners):
        raise argparse.ArgumentTypeError(f"{text!r} is not OUT:CORNER,CORNER")
    return out, corners.split(",")


def table(options):
    """figures.csv from the runs of `make datasheet`."""
    rows = collect(options.root, options.runs)
    with open(options.output, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["figure", "corner", "value", "unit", "run"])
        for name, corner, value, unit, run in rows:
            writer.writerow([name, corner, format_value(value), unit, run])
    print(f"{len(rows)} figures in {options.output}")
    return 0


# COMMAND LINE
def parser():
    top, command = command_parser("python3 -m rodquad.datasheet",
                                  "Datasheet figures from the raw files of a bench in "
                                  "$SIGNOFF_DIR, or their table.")

    sub = command("rejection", rejection)
    sub.add_argument("--at", type=float, default=1e3, help="frequency read, in Hz")
    sub = command("delay", delay)
    sub.add_argument("--start", type=float, default=1e3, help="low end of the band, in Hz")
    sub = command("settle", settle)
    sub.add_argument("--tone", type=float, default=100e3, help="tone frequency in Hz")
    sub = command("swing", swing)
    sub.add_argument("--levels", type=lambda text: [int(level) for level in text.split(",")],
                     required=True, help="amplitudes in mVpp, with commas, as the deck runs them")
    sub.add_argument("--f0", type=float, default=10e3, help="tone frequency in Hz")
    sub.add_argument("--periods", type=int, default=8, help="whole periods in the FFT window")
    sub = command("blocker_level", blocker_level)
    sub.add_argument("--levels", type=lambda text: [int(level) for level in text.split(",")],
                     required=True,
                     help="blocker levels in mVpp, with commas, as the deck runs them")
    sub.add_argument("--first", type=float, default=3.0,
                     help="lower blocker in multiples of the measured cutoff")
    sub.add_argument("--second", type=float, default=5.9,
                     help="upper blocker in multiples of the measured cutoff")
    sub.add_argument("--reference", type=float, default=100.0,
                     help="level in mVpp that the margin is read against")
    command("response", response_ends)
    sub = command("tuning", tuning)
    sub.add_argument("--points", type=int, default=9, help="tuning points of the deck")
    sub = command("density", density)
    sub.add_argument("--low", type=float, default=100.0, help="band start in Hz")
    sub.add_argument("--high", type=float, default=1e6, help="band end in Hz")

    sub = command("table", table)
    sub.add_argument("root", help="folder of the datasheet runs")
    sub.add_argument("runs", nargs="+", type=_group,
                     help="OUT:CORNER,CORNER for each signoff output folder under root")
    sub.add_argument("--output", required=True, help="CSV file written")
    return top


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        if options.command == "table":
            return table(options)
        lines = [f"{name} = {format_value(value)}" for name, value in options.handler(options)]
    except MeasurementError as error:
        print(f"datasheet {options.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
