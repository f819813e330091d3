import argparse
import os
import sys

import numpy as np

from rodquad import MeasurementError
from rodquad import cmrange, margins, offset, response, spectrum
from rodquad.raw import RawFileError, read_vectors
from rodquad.worst import worst

OTA_OUTPUTS = {  # common-mode pair of each OTA output, and the input pair that it follows
    "mid1": ("v(mid1p)", "v(mid1n)", "input"),
    "out1": ("v(out1p)", "v(out1n)", "input"),
    "mid2": ("v(mid2p)", "v(mid2n)", "out1"),
    "out2": ("v(outp)", "v(outn)", "out1"),
}
INPUTS = ("v(inp)", "v(inn)")  # filter input, the input of biquad 1
OUTPUT_ALIASES = ("v(out2p)", "v(out2n)")  # filter output under the name of its OTA


def _path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def _sweep(name):
    return read_vectors(_path(name), ["frequency", "vod"])


def transfer_of(name):
    """Frequency and vod over source of an AC raw file."""
    frequency, output, source = read_vectors(_path(name), ["frequency", "vod", "source"])
    if np.any(source == 0):
        raise MeasurementError(f"{name}: source is zero at some frequency")
    return frequency.real, output / source


def _output_pairs(name):
    """Time, the input common mode and each OTA output pair with its biquad's input common
    mode, from a transient raw file."""
    names = ["time", *INPUTS] + [node for *pair, _ in OTA_OUTPUTS.values() for node in pair]
    try:
        time, inp, inn, *nodes = read_vectors(_path(name), names)
    except RawFileError as error:
        try:
            time, inp, inn, *nodes = read_vectors(_path(name), names[:-2] + list(OUTPUT_ALIASES))
        except RawFileError:
            raise error from None
    outputs = {ota: (nodes[2 * index], nodes[2 * index + 1])
               for index, ota in enumerate(OTA_OUTPUTS)}
    references = {"input": (inp + inn) / 2, "out1": sum(outputs["out1"]) / 2}
    pairs = {ota: (*outputs[ota], references[OTA_OUTPUTS[ota][2]]) for ota in OTA_OUTPUTS}
    return time, references["input"], pairs


def _common_mode(name, at=None):
    """Worst OTA output common mode against its own biquad's input common mode."""
    time, _, pairs = _output_pairs(name)
    return offset.common_mode_error_mv(time, pairs, at)


# SUBCOMMANDS
def hd3(options):
    """HD3 of the differential output at 100 and 200 mVpp.

    Reads hd3_100.raw and hd3_200.raw (transient, vectors time and vod). Both
    floors must lie 25 dB under their HD3, and HD3 must rise 12.0 +- 0.5 dB
    from 100 to 200 mVpp.
    """
    readings = {}
    for level in ("100", "200"):
        time, vod = read_vectors(_path(f"hd3_{level}.raw"), ["time", "vod"])
        try:
            readings[level] = spectrum.accept_floor(
                spectrum.harmonic_distortion(time, vod, options.f0, options.periods))
        except MeasurementError as error:
            raise MeasurementError(f"hd3_{level}.raw: {error}") from None
    rise = spectrum.check_rise(readings["100"]["hd3_dbc"], readings["200"]["hd3_dbc"])
    return [("hd3_dbc", readings["100"]["hd3_dbc"]),
            ("hd3_floor_dbc", readings["100"]["floor_dbc"]),
            ("hd3_rise_db", rise)]


def _scalar(name, vector):
    """The one finite value of a vector that a deck wrote from a scalar."""
    if vector.size != 1 or not np.isfinite(vector[0]) or np.iscomplexobj(vector):
        raise MeasurementError(f"{name} is not one finite real number")
    return float(vector[0])


BLOCKER_ENDS = ("min", "nom", "max")  # tuning currents of the blocker benches


def blocker_tones(path, first_multiple=3.0, second_multiple=5.9):
    """The cutoffs, blocker frequencies and window that a blocker deck wrote.

    The file holds fc_END (the cutoff that the deck measured), first_END and
    second_END (the blocker frequencies that its sources ran), for END min, nom and
    max, and window, the whole periods of the base 2 f1 - f2 that are read. Each
    blocker must sit at its multiple of its own current's cutoff.
    """
    name = os.path.basename(path)
    names = [f"{key}_{end}" for key in ("fc", "first", "second") for end in BLOCKER_ENDS]
    names.append("window")
    vectors = read_vectors(path, names)
    try:
        tones = {key: _scalar(key, vector) for key, vector in zip(names, vectors)}
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None
    window = tones["window"]
    if not (window >= 1 and window == int(window)):
        raise MeasurementError(f"{name}: window of {window:g} periods is not a whole number")

    for end in BLOCKER_ENDS:
        fc = tones[f"fc_{end}"]
        for key, multiple in (("first", first_multiple), ("second", second_multiple)):
            tone = tones[f"{key}_{end}"]
            if not abs(tone / (multiple * fc) - 1.0) <= 1e-3:
                raise MeasurementError(f"{name}: {key}_{end} is {tone / fc:.4g} times the "
                                       f"cutoff, not {multiple:g}")
    return tones


def blocker_reading(path, tones, end):
    """The two-blocker reading of one transient (time, vod and vin, the differential
    input at the filter pins) at current END, its floor 20 dB under the product."""
    time, vod, vin = read_vectors(path, ["time", "vod", "vin"])
    try:
        return spectrum.accept_im3_floor(spectrum.blocker_intermodulation(
            time, vod, vin, tones[f"first_{end}"], tones[f"second_{end}"], tones["window"]))
    except MeasurementError as error:
        raise MeasurementError(f"{os.path.basename(path)}: {error}") from None


def blocker_levels(folder, first_multiple=3.0, second_multiple=5.9):
    """Two-blocker readings of a blocker bench run folder, at every current and level.

    blocker_tones.raw is read by blocker_tones. blocker_END_LEVEL.raw, for LEVEL
    100 and 200 (the deck's amp and twice it), are read by blocker_reading, and the
    blocker of the second level must be twice that of the first. Returns the tones
    and {END: {LEVEL: reading}}.
    """
    tones = blocker_tones(os.path.join(folder, "blocker_tones.raw"), first_multiple,
                          second_multiple)
    readings = {}
    for end in BLOCKER_ENDS:
        levels = {level: blocker_reading(os.path.join(folder, f"blocker_{end}_{level}.raw"),
                                         tones, end)
                  for level in ("100", "200")}
        ratio = levels["200"]["blocker"] / levels["100"]["blocker"]
        if not abs(ratio - 2.0) <= 0.05:
            raise MeasurementError(f"I_{end}: the blocker at 200 mVpp is {ratio:.3g} times "
                                   "the one at 100 mVpp, not 2")
        readings[end] = levels
    return tones, readings


def blocker(options):
    """Two-blocker IM3 at the lowest, nominal and highest tuning currents.

    im3 is the product at 2 f1 - f2 at the output against the first blocker at the
    input, read by blocker_levels. Each current's reading must rise 11 dB or more at
    200 mVpp. im3_dbc is the worst current at 100 mVpp, and im3_floor_dbc the highest
    floor of the three at that level.
    """
    tones, levels = blocker_levels(os.environ.get("SIGNOFF_DIR", "."), options.first,
                                   options.second)
    readings, rises, floors = {}, {}, {}
    for end in BLOCKER_ENDS:
        try:
            rises[end] = spectrum.check_im3_rise(levels[end]["100"]["im3_dbc"],
                                                 levels[end]["200"]["im3_dbc"])
        except MeasurementError as error:
            raise MeasurementError(f"I_{end}: {error}") from None
        readings[end] = levels[end]["100"]["im3_dbc"]
        floors[end] = levels[end]["100"]["floor_dbc"]
        print(f"blocker: I_{end} IM3 {readings[end]:.2f} dBc at 100 mVpp, "
              f"{levels[end]['200']['im3_dbc']:.2f} dBc at 200 mVpp", file=sys.stderr)

    value, end = worst(readings, "max")
    print(f"blocker: the largest product is at I_{end}", file=sys.stderr)
    return ([("im3_dbc", value)]
            + [(f"im3_{end}_dbc", readings[end]) for end in BLOCKER_ENDS]
            + [(f"im3_rise_{end}_db", rises[end]) for end in BLOCKER_ENDS]
            + [("im3_floor_dbc", worst(floors, "max")[0])]
            + [(f"fc_{end}_khz", tones[f"fc_{end}"] / 1e3) for end in BLOCKER_ENDS])


def function(options):
    """Two-tone rejection from function.raw (transient, vectors time and vod).

    reject_db is how far the tone at --tone lies under the one at --f0 at the
    output, read over the last --periods periods of --f0. Both tones enter
    at the same amplitude.
    """
    time, vod = read_vectors(_path("function.raw"), ["time", "vod"])
    return [("reject_db", spectrum.rejection_db(time, vod, options.f0, options.tone,
                                                options.periods))]


def cutoff(options):
    """Cutoff of cutoff.raw, and the natural frequency and Q of each biquad.

    cutoff.raw is an AC run with vectors frequency, vod (filter output for a 1 V
    differential source), vod1 (output of biquad 1) and vin (filter input pins).
    """
    frequency, output, middle, source = read_vectors(_path("cutoff.raw"),
                                                     ["frequency", "vod", "vod1", "vin"])
    figures = [("fc_khz", response.cutoff_hz(frequency, output) / 1e3)]
    for section, transfer in (("1", middle / source), ("2", output / middle)):
        f0, quality = response.natural_frequency(frequency, transfer)
        figures += [(f"f0_{section}_khz", f0 / 1e3), (f"q_{section}", quality)]
    return figures


def tune(options):
    """Tuning ends from tune_min.raw and tune_max.raw (AC, vectors frequency and vod).

    The gain figures are the worse of the two ends: the highest gain anywhere,
    the lowest gain up to half of the end's cutoff, and the highest gain at
    twice the end's cutoff.
    """
    figures = []
    highest, lowest, stop = {}, {}, {}
    for end in ("min", "max"):
        name = f"tune_{end}.raw"
        frequency, transfer = _sweep(name)
        try:
            fc = response.cutoff_hz(frequency, transfer)
            highest[end] = response.highest_gain_db(frequency, transfer)
            lowest[end] = response.lowest_gain_db(frequency, transfer, fc)
            stop[end] = response.gain_db(frequency, transfer, 2.0 * fc)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
        figures.append((f"fc_{end}_khz", fc / 1e3))

    figures.append(("gain_max_db", worst(highest, "max")[0]))
    figures.append(("gain_min_db", worst(lowest, "min")[0]))
    figures.append(("stop_db", worst(stop, "max")[0]))
    return figures


def offset_run(options):
    """Output offset and common-mode error from offset.raw.

    offset.raw is a transient with time, vod, the filter inputs v(inp) and v(inn)
    and the eight OTA outputs (v(mid1p), v(mid1n), v(out1p), v(out1n), v(mid2p),
    v(mid2n), and v(outp) and v(outn) or v(out2p) and v(out2n)). vos_mv is the
    mean of vod over the last fraction of the run, and cm_err_mv the largest
    common-mode error at its end, each OTA output against the common mode of its
    own biquad's input (the filter input for biquad 1, its output for biquad 2).
    An optional offset_ac.raw (AC, frequency and vod) adds its cutoff and gains.
    """
    time, vod = read_vectors(_path("offset.raw"), ["time", "vod"])
    figures = [("vos_mv", offset.output_offset_mv(time, vod, options.fraction, options.stop)),
               ("cm_err_mv", _common_mode("offset.raw")[0])]

    if os.path.exists(_path("offset_ac.raw")):
        frequency, transfer = _sweep("offset_ac.raw")
        fc = response.cutoff_hz(frequency, transfer)
        figures += [("ac_fc_khz", fc / 1e3),
                    ("ac_gain_min_db", response.lowest_gain_db(frequency, transfer, fc)),
                    ("ac_gain_max_db", response.highest_gain_db(frequency, transfer))]
    return figures


def cmin(options):
    """Input common-mode range at the nominal and highest tuning current.

    Files cmin_nom_K.raw and cmin_max_K.raw (AC, frequency and vod) hold step K
    of the input common mode, --start + K --step mV from 0.9 V, for K from 0 to
    --count - 1. cm_range_mv is the worse of the two currents' ranges: the
    largest symmetric offset inside which the cutoff stays within --shift of its
    value at 0.9 V and the tune bench's passband and stop figures hold.
    """
    offsets = [options.start + index * options.step for index in range(options.count)]
    figures, ranges = [], {}
    for end in ("nom", "max"):
        steps = []
        for index in range(options.count):
            name = f"cmin_{end}_{index}.raw"
            try:
                steps.append(cmrange.step_figures(*_sweep(name)))
            except MeasurementError as error:
                raise MeasurementError(f"{name}: {error}") from None
        ranges[end] = cmrange.tracking_range_mv(offsets, steps, shift=options.shift)
        figures += [(f"range_{end}_mv", ranges[end]),
                    (f"shift_{end}_pct", cmrange.largest_shift_pct(offsets, steps, 100.0))]
    value, end = worst(ranges, "min")
    print(f"cmin: the narrower range is at I_{end}", file=sys.stderr)
    return [("cm_range_mv", value)] + figures


def cmrr(options):
    """Common-mode rejection at --at Hz and at each of --bands from cmrr_dm.raw and cmrr_cm.raw.

    Both are AC runs with frequency, vod and source: the differential source in
    the first, the common-mode source in the second. cmrr_db is the figure at
    --at, and cmrr_Fk_db the one at each band F in kHz.
    """
    points = [("cmrr_db", options.at)]
    for text in filter(None, options.bands.split(",")):
        try:
            band = float(text)
        except ValueError:
            raise MeasurementError(f"band {text!r} is not a frequency") from None
        points.append((f"cmrr_{band / 1e3:g}k_db", band))

    transfers = {}
    for drive in ("dm", "cm"):
        name = f"cmrr_{drive}.raw"
        try:
            transfers[drive] = transfer_of(name)
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None

    figures = []
    for figure, at in points:
        gains = {}
        for drive, transfer in transfers.items():
            try:
                gains[drive] = response.gain_at(*transfer, at)
            except MeasurementError as error:
                raise MeasurementError(f"cmrr_{drive}.raw: {error}") from None
        figures.append((figure, response.rejection_db(gains["dm"], gains["cm"])))
    return figures


def startup(options):
    """Worst common-mode error of the start-up runs, each input case at each current, and
    the worst ring after a common-mode kick.

    Files startup_CASE_min.raw, startup_CASE_nom.raw and startup_CASE_max.raw,
    for each CASE of --cases, are transients with time, v(inp), v(inn) and the
    eight OTA outputs. cm_err_mv is judged at each run's own time (--at-min, --at-nom,
    --at-max) against its own biquad's input common mode. There the input common mode
    steps by --kick mV, and cm_ring_mv is the largest peak-to-peak of that error over
    the run's last period (--period-min, --period-nom, --period-max).
    """
    errors, rings = {}, {}
    for case in options.cases.split(","):
        for end, at, period in (("min", options.at_min, options.period_min),
                                ("nom", options.at_nom, options.period_nom),
                                ("max", options.at_max, options.period_max)):
            name = f"startup_{case}_{end}.raw"
            try:
                time, common, pairs = _output_pairs(name)
                value, ota = offset.common_mode_error_mv(time, pairs, at)
                kick = offset.step_mv(time, common, at, period)
                if not abs(abs(kick) - options.kick) <= 0.1 * options.kick:
                    raise MeasurementError(f"the input common mode steps by {kick:.3g} mV "
                                           f"after {at:.4g} s, not by {options.kick:g} mV")
                ring, ringing = offset.common_mode_ring_mv(time, pairs, period, at)
            except MeasurementError as error:
                raise MeasurementError(f"{name}: {error}") from None
            errors[f"{name} {ota}"] = value
            rings[f"{name} {ringing}"] = ring
    value, where = worst(errors, "max")
    print(f"startup: worst common mode in {where}", file=sys.stderr)
    ring, where = worst(rings, "max")
    print(f"startup: largest ring after the kick in {where}", file=sys.stderr)
    return [("cm_err_mv", value), ("cm_ring_mv", ring)]


def margins_run(options):
    """Smallest saturation margin (Vds - Vdsat) at the tuning ends and I_nom.

    Files margins_min.txt, margins_nom.txt and margins_max.txt hold ngspice's
    `show m : vds vdsat` at the lowest, nominal and highest tuning current. The
    five tightest devices of each current go to stderr.
    """
    figures = []
    for end in ("min", "nom", "max"):
        devices = margins.read_show(_path(f"margins_{end}.txt"))
        tightest = margins.smallest_margins(devices)
        for margin, name in tightest:
            print(f"margins: I_{end} {name} {margin * 1e3:.1f} mV", file=sys.stderr)
        figures.append((f"margin_{end}_mv", tightest[0][0] * 1e3))
    return figures


# COMMAND LINE
def format_value(value):
    """Plain decimal with five significant digits, never exponent notation."""
    if not np.isfinite(value):
        raise MeasurementError(f"figure is {value}")
    return np.format_float_positional(float(value), precision=5, unique=False,
                                      fractional=False, trim="-")


def command_parser(prog, description):
    """A parser of subcommands and the function that adds one, its help from a handler."""
    top = argparse.ArgumentParser(prog=prog, description=description)
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, handler):
        sub = commands.add_parser(name, help=handler.__doc__.splitlines()[0],
                                  description=handler.__doc__,
                                  formatter_class=argparse.RawDescriptionHelpFormatter)
        sub.set_defaults(handler=handler)
        return sub

    return top, command


def parser():
    top, command = command_parser("python3 -m rodquad.post", "Reads the raw files of a bench "
                                  "from $SIGNOFF_DIR and prints its figures.")

    sub = command("hd3", hd3)
    sub.add_argument("--f0", type=float, default=10e3, help="tone frequency in Hz")
    sub.add_argument("--periods", type=int, default=8, help="whole periods in the FFT window")
    sub = command("blocker", blocker)
    sub.add_argument("--first", type=float, default=3.0,
                     help="lower blocker in multiples of the measured cutoff")
    sub.add_argument("--second", type=float, default=5.9,
                     help="upper blocker in multiples of the measured cutoff")
    sub = command("function", function)
    sub.add_argument("--f0", type=float, default=10e3, help="passband tone in Hz")
    sub.add_argument("--tone", type=float, default=500e3, help="stopband tone in Hz")
    sub.add_argument("--periods", type=int, default=2, help="whole periods of f0 read")
    command("cutoff", cutoff)
    command("tune", tune)
    sub = command("offset", offset_run)
    sub.add_argument("--fraction", type=float, default=0.2,
                     help="final fraction of the run that is averaged")
    sub.add_argument("--stop", type=float, default=None,
                     help="stop time in s that the run must reach")
    sub = command("cmin", cmin)
    sub.add_argument("--start", type=float, default=-150.0, help="first offset from 0.9 V in mV")
    sub.add_argument("--step", type=float, default=25.0, help="offset step in mV")
    sub.add_argument("--count", type=int, default=13, help="number of steps")
    sub.add_argument("--shift", type=float, default=0.03,
                     help="largest cutoff shift against the one at 0.9 V, as a fraction")
    sub = command("cmrr", cmrr)
    sub.add_argument("--at", type=float, default=1e3, help="frequency of cmrr_db in Hz")
    sub.add_argument("--bands", default="10e3,50e3",
                     help="further frequencies in Hz, separated by commas")
    sub = command("startup", startup)
    sub.add_argument("--cases", default="held,driven",
                     help="input cases of the run, separated by commas")
    sub.add_argument("--at-min", type=float, default=10e-3, help="judging time at I_min in s")
    sub.add_argument("--at-nom", type=float, default=500e-6, help="judging time at I_nom in s")
    sub.add_argument("--at-max", type=float, default=35e-6, help="judging time at I_max in s")
    sub.add_argument("--period-min", type=float, default=200e-6,
                     help="last period read for the ring at I_min in s")
    sub.add_argument("--period-nom", type=float, default=10e-6,
                     help="last period read for the ring at I_nom in s")
    sub.add_argument("--period-max", type=float, default=667e-9,
                     help="last period read for the ring at I_max in s")
    sub.add_argument("--kick", type=float, default=50.0,
                     help="common-mode step at the input after the judging time in mV")
    command("margins", margins_run)
    return top


def main(argv=None):
    options = parser().parse_args(argv)

    # figures are printed only once every one of them is measured
    try:
        lines = [f"{name} = {format_value(value)}" for name, value in options.handler(options)]
    except MeasurementError as error:
        print(f"post {options.command}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
