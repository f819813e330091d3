"""Generates the datasheet plots in doc/ from the runs of `make datasheet` and `make records`."""
import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from rodquad import MeasurementError
from rodquad.datasheet import tuning_point
from rodquad.raw import read_vectors

SIZE = (6, 4)  # inches, at DPI
DPI = 100
CORNER_STYLES = {"tt": "-", "ss_cold": "--"}
END_LABELS = {"min": "I_min", "nom": "I_nom", "max": "I_max"}
TUNING_POINTS = 9


def _run(root, bench, corner):
    folder = Path(root) / bench / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"no {bench} run at {corner} in {root}")
    return folder


def _figure():
    figure = Figure(figsize=SIZE, dpi=DPI)
    return figure, figure.subplots()


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)


# RESPONSE AT THE TUNING ENDS
def response(root, path):
    figure, axes = _figure()
    for corner, style in CORNER_STYLES.items():
        folder = _run(root, "response", corner)
        for (end, label), colour in zip(END_LABELS.items(), ("C0", "C1", "C2")):
            frequency, output, source = read_vectors(folder / f"response_{end}.raw",
                                                     ["frequency", "vod", "source"])
            axes.semilogx(frequency.real, 20 * np.log10(np.abs(output / source)), style,
                          color=colour, label=f"{label}, {corner}")
    axes.set_ylim(-100, 5)
    axes.set_xlim(10, 1e8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, ncol=2, loc="lower left")
    _save(figure, path)


# CUTOFF AND POWER AGAINST TUNING CURRENT
def tuning(root, path):
    folder = _run(root, "tuning", "tt")
    points = np.array([tuning_point(folder, point) for point in range(TUNING_POINTS)])
    current, cutoff, power = points[:, 0] * 1e9, points[:, 1] / 1e3, points[:, 2] * 1e6

    figure = Figure(figsize=SIZE, dpi=DPI)
    cutoff_axes, power_axes = figure.subplots(2, 1, sharex=True)
    cutoff_axes.loglog(current, cutoff, "o-", color="C0")
    cutoff_axes.set_ylabel("Cutoff (kHz)")
    cutoff_axes.set_title("tt, 1.8 V, 27 C", fontsize=9)
    power_axes.loglog(current, power, "s-", color="C3")
    power_axes.set_ylabel("Supply power (uW)")
    power_axes.set_xlabel("Tuning current (nA)")
    for axes in (cutoff_axes, power_axes):
        axes.grid(True, which="both", alpha=0.3)
    _save(figure, path)


# OUTPUT NOISE DENSITY
def noise(root, path):
    figure, axes = _figure()
    for corner, style in CORNER_STYLES.items():
        frequency, density = read_vectors(_run(root, "density", corner) / "density.raw",
                                          ["frequency", "density"])
        axes.loglog(frequency.real, density.real * 1e9, style, color="C0",
                    label=f"{corner}, I_nom")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential output noise (nV/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path)


# HD3 OF THE MODEL BESIDE THE TRANSISTORS
MODEL_STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}
TRANSISTOR_MARKERS = {"tt": "o", "ss_cold": "s"}


def _records(root):
    path = Path(root).parent / "records" / "hd3.csv"
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not rows:
        raise MeasurementError(f"{path} holds no rows")
    for row in rows:
        for key in ("itune_na", "cutoff_hz", "tone_hz", "amplitude_vpp", "hd3_dbc"):
            row[key] = float(row[key])
    return rows


def _end(row):
    """I_min, I_nom or I_max, by the row's cutoff against 100 kHz."""
    return "I_min" if row["cutoff_hz"] < 50e3 else "I_max" if row["cutoff_hz"] > 200e3 else "I_nom"


def _line(rows, points):
    if not points:
        raise MeasurementError("a line of the records is empty")
    return zip(*sorted(points))


def hd3_amplitude(root, path):
    rows = _records(root)
    figure, axes = _figure()
    for corner, style in MODEL_STYLES.items():
        for grouping, colour in (("linearized", "C0"), ("conventional", "C3")):
            points = [(row["amplitude_vpp"], row["hd3_dbc"]) for row in rows
                      if row["corner"] == corner and row["sweep"] == "amplitude"
                      and row["grouping"] == grouping and _end(row) == "I_nom"]
            axes.semilogx(*_line(rows, points), style, color=colour,
                          label=f"model, {grouping}, {corner}")

    # transistor HD3 against amplitude from the swing bench
    figures = Path(root) / "figures.csv"
    try:
        with open(figures, newline="") as handle:
            swing = [row for row in csv.DictReader(handle) if re.fullmatch(r"hd3_\d+_dbc", row["figure"])]
    except OSError as error:
        raise MeasurementError(f"{figures}: {error}") from None
    for corner, marker in TRANSISTOR_MARKERS.items():
        points = [(int(row["figure"].split("_")[1]) / 1e3, float(row["value"]))
                  for row in swing if row["corner"] == corner]
        axes.semilogx(*_line(rows, points), marker, color="k", fillstyle="none",
                      label=f"transistors, {corner}")
    axes.axhline(-40, color="grey", linewidth=0.8)
    axes.set_xlabel("Differential input (Vpp), tone at a tenth of the cutoff")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title("100 kHz cutoff", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    _save(figure, path)


def hd3_tone(root, path):
    rows = _records(root)
    figure, axes = _figure()
    for end, grouping, colour in (("I_min", "linearized", "C2"), ("I_nom", "linearized", "C0"),
                                  ("I_max", "linearized", "C1"), ("I_nom", "conventional", "C3")):
        points = [(row["tone_hz"] / row["cutoff_hz"], row["hd3_dbc"]) for row in rows
                  if row["corner"] == "tt" and row["sweep"] == "tone" and row["grouping"] == grouping
                  and _end(row) == end]
        axes.semilogx(*_line(rows, points), "-", color=colour, label=f"model, {end}, {grouping}, tt")
    for source, marker in (("transistors", "o"), ("model", "x")):
        points = [(row["tone_hz"] / row["cutoff_hz"], row["hd3_dbc"]) for row in rows
                  if row["sweep"] == "point" and row["source"] == source and row["corner"] == "tt"]
        axes.semilogx(*_line(rows, points), marker, color="k", fillstyle="none",
                      label=f"{source} points, tt")
    axes.set_xlabel("Tone frequency over the cutoff, 100 mVpp")
    axes.set_ylabel("HD3 (dBc)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    _save(figure, path)


PLOTS = {"response": response, "tuning": tuning, "noise": noise, "hd3_amplitude": hd3_amplitude,
         "hd3_tone": hd3_tone}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rodquad.plots", description=__doc__)
    parser.add_argument("root", help="folder of the datasheet runs (build/datasheet), with the "
                                     "records of `make records` beside it")
    parser.add_argument("folder", help="folder the PNG files are written to")
    parser.add_argument("plots", nargs="*", default=list(PLOTS), help="plots to draw")
    args = parser.parse_args(argv)
    for name in args.plots:
        if name not in PLOTS:
            print(f"plots: unknown plot {name}", file=sys.stderr)
            return 1
        try:
            PLOTS[name](args.root, Path(args.folder) / f"{name}.png")
        except MeasurementError as error:
            print(f"plots {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
