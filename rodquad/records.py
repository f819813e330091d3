import argparse
import csv
import json
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from rodquad import MeasurementError, spectrum
from rodquad.model import CURRENTS, filter_at, tuned
from rodquad.model_bench import transistor_deck, transistor_hd3
from rodquad.post import blocker_levels

AMPLITUDES_VPP = (0.05, 0.1, 0.2, 0.4, 0.8, 1.2, 1.6, 2.4)
TONES = (0.01, 0.03, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0)      # of the cutoff
LIMIT_DBC = -40.0
STEPS = 1000                                             # a period, for the long sweeps
COLUMNS = ("corner", "itune_na", "cutoff_hz", "grouping", "sweep", "tone_hz", "amplitude_vpp",
           "hd3_dbc", "source", "note")


def model_at(table, key, grouping="linearized"):
    """The model at I_min or I_max as characterised, or tuned to 100 kHz for I_nom."""
    if key == "nom":
        model, current = tuned(table, grouping=grouping)
        return model, current
    return filter_at(table, table[key]["itune_a"], grouping), table[key]["itune_a"]


def _hd3(job):
    """The model's HD3 at one point of a sweep, or no value and the reason.

    A point that fails its floor check stays in the records as a miss with its reason,
    so one clipped point does not hide the rest of the sweep.
    """
    table, key, grouping, amplitude_vpp, tone_hz = job
    model, _ = model_at(table, key, grouping)
    try:
        return model.hd3(amplitude_vpp / 2, tone_hz)["hd3_dbc"], ""
    except MeasurementError as error:
        return float("nan"), f"no reading: {error}"


def _im3(job):
    table, amplitude_vpp = job
    model, _ = model_at(table, "nom")
    # one period of 2 kHz to settle, four to read
    time, wave = model.waveform(amplitude_vpp / 2, 10e3, periods=25, steps_per_period=STEPS,
                                second_tone_hz=12e3)
    return spectrum.intermodulation_dbc(time, wave, 10e3, 12e3, 2e3, 4)


def model_rows(corner, table, pool):
    """HD3 against amplitude (tone at a tenth of the cutoff) and against tone frequency
    (100 mVpp), at I_min, I_nom and I_max, and the conventional grouping at I_nom."""
    jobs, places = [], []
    for key in CURRENTS:
        for grouping in ("linearized", "conventional") if key == "nom" else ("linearized",):
            model, current = model_at(table, key, grouping)
            cutoff = model.cutoff_hz()
            for amplitude in AMPLITUDES_VPP:
                jobs.append((table, key, grouping, amplitude, cutoff / 10))
                places.append((corner, current * 1e9, cutoff, grouping, "amplitude", cutoff / 10,
                               amplitude))
            for share in TONES:
                jobs.append((table, key, grouping, 0.1, share * cutoff))
                places.append((corner, current * 1e9, cutoff, grouping, "tone", share * cutoff, 0.1))
    rows = [(*place, hd3, "model", note) for place, (hd3, note) in zip(places, pool.map(_hd3, jobs))]
    model, current = model_at(table, "nom")
    for amplitude, im3 in zip((0.05, 0.1, 0.2), pool.map(_im3, [(table, a) for a in (0.05, 0.1, 0.2)])):
        rows.append((corner, current * 1e9, model.cutoff_hz(), "linearized", "im3 10 and 12 kHz", 10e3,
                     amplitude, im3, "model", ""))
    return rows


def _transistor(job):
    folder, header, netlist, stem, values, doubled = job
    # each point runs in a folder of its own, because the deck names its raw files
    folder = Path(folder) / stem
    folder.mkdir(exist_ok=True)
    return transistor_hd3(folder, header, netlist, stem=stem, require_rise=False, doubled=doubled,
                          **values)


def transistor_rows(runs, pool):
    """A few transistor points beside the model's lines, each with the model at its own
    tuning current, tone and amplitude.

    Each transistor run also reads twice its amplitude, and the points at fc/2 and at
    10 kHz keep that second reading as a point of its own.
    """
    points = []
    for corner in ("tt", "ss_cold"):
        if corner in runs:
            points += [(corner, "nom", {}, True), (corner, "nom", {"tone": 50e3}, True),
                       (corner, "nom", {"amp": 0.4}, False)]
    if "tt" in runs:
        table = runs["tt"]["table"]
        model, current = model_at(table, "max")
        points.append(("tt", "max", {"tone": round(model.cutoff_hz() / 10, -2), "searches": 0,
                                     "inom": table["max"]["itune_a"]}, False))
    # a point's cutoff is 100 kHz where the transistors searched for it, else the model's
    cutoffs = [100e3 if key == "nom" else model_at(runs[corner]["table"], key)[0].cutoff_hz()
               for corner, key, _, _ in points]

    jobs = []
    for index, (corner, key, values, doubled) in enumerate(points):
        run = runs[corner]
        jobs.append((run["folder"], run["header"], run["netlist"], f"records_{index}", values,
                     doubled or key == "max"))
    places, models = [], []
    for (corner, key, values, doubled), cutoff, (hd3, current, rise) in zip(
            points, cutoffs, pool.map(_transistor, jobs)):
        tone = float(values.get("tone", 10e3))
        amplitude = 2 * float(values.get("amp", 0.05))
        # A point is kept whatever its rise, which is written beside it.
        third = abs(rise - spectrum.RISE_DB) <= spectrum.RISE_TOLERANCE_DB
        note = f"rise {rise:.2f} dB" + ("" if third else ", outside 12 +- 0.5 dB, not a third-order reading")
        if np.isnan(rise):
            note = "twice the amplitude clips and is not read, so no rise"
        readings = [(amplitude, hd3, note)]
        if doubled:
            readings.append((2 * amplitude, hd3 + rise, "the same run at twice the amplitude"))
        for level, reading, text in readings:
            places.append((corner, current * 1e9, cutoff, "linearized", "point", tone, level,
                           reading, "transistors", text))
            models.append((runs[corner]["table"], current, level, tone))
    rows = []
    for place, model in zip(places, pool.map(_point_model, models)):
        rows += [place, (*place[:7], model, "model", "")]
    return rows


def _point_model(job):
    table, current, amplitude_vpp, tone = job
    model = filter_at(table, current)
    return model.hd3(amplitude_vpp / 2, tone)["hd3_dbc"]


# TWO BLOCKERS
BLOCKER_AMPLITUDES = (0.0125, 0.05)   # differential peak of each blocker, each run also at twice


def transistor_blocker(folder, header, netlist, amplitude):
    """The blocker bench's readings of the transistors with blockers of amplitude and twice
    that, at I_min, I_nom and I_max, with no rise required.

    The bench itself withholds a reading that rises under 11 dB, and at the lowest levels
    the doublet's product may even fall, so the records keep the reading and its rise.
    """
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    deck = folder / "blocker.sp"
    deck.write_text(transistor_deck(header, netlist, bench="blocker", amp=amplitude))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / "blocker.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", done.stdout + done.stderr):
        raise MeasurementError(f"the transistor blocker run failed, see {log}")
    return blocker_levels(folder)


def _blocker_transistors(job):
    folder, header, netlist, stem, amplitude = job
    return transistor_blocker(Path(folder) / stem, header, netlist, amplitude)


def _blocker_model(job):
    table, key, amplitude = job
    return filter_at(table, table[key]["itune_a"]).blocker_im3(amplitude)["im3_dbc"]


def blocker_rows(runs, pool):
    """The two-blocker IM3 of the transistors at 25, 50, 100 and 200 mVpp a blocker, with
    the model beside each, at I_nom and I_max, at tt and ss_cold."""
    corners = [corner for corner in ("tt", "ss_cold") if corner in runs]
    jobs = [(runs[corner]["folder"], runs[corner]["header"], runs[corner]["netlist"],
             f"blocker_{index}", amplitude)
            for corner in corners for index, amplitude in enumerate(BLOCKER_AMPLITUDES)]
    places, models = [], []
    for (folder, _, _, _, amplitude), (tones, levels) in zip(jobs,
                                                            pool.map(_blocker_transistors, jobs)):
        corner = next(name for name in corners if runs[name]["folder"] == folder)
        table = runs[corner]["table"]
        for key in ("nom", "max"):
            low, high = levels[key]["100"]["im3_dbc"], levels[key]["200"]["im3_dbc"]
            note = f"I_{key}, rise {high - low:.2f} dB"
            if high - low < spectrum.IM3_LEAST_RISE_DB:
                note += ", under 11 dB, which the bench would withhold"
            cutoff = tones[f"fc_{key}"]
            for level, reading in ((amplitude, low), (2 * amplitude, high)):
                places.append((corner, table[key]["itune_a"] * 1e9, cutoff, "linearized",
                               "blocker 3.0 and 5.9 fc", cutoff / 10, 2 * level, reading,
                               "transistors", note))
                models.append((table, key, level))
    rows = []
    for place, model in zip(places, pool.map(_blocker_model, models)):
        rows += [place, (*place[:7], model, "model", place[9].split(",")[0])]
    return rows


def offset_sigma_mv(values):
    """The sigma of one OTA's offset from a values.csv of the ota_offset bench's run."""
    try:
        with open(values, newline="") as handle:
            found = [row for row in csv.DictReader(handle)
                     if row.get("row") == "ota_offset_sigma" and "sigma" in row.get("where", "")]
    except OSError as error:
        raise MeasurementError(f"{values}: {error}") from None
    if len(found) != 1:
        raise MeasurementError(f"{values} holds no sigma of ota_offset_sigma")
    return float(found[0]["value"])


def summary_rows(runs, ota_sigma_mv):
    """Offset and noise of the model at 100 kHz, a row each and corner."""
    rows = []
    for corner, run in runs.items():
        model, current = tuned(run["table"])
        # The bench reads the differential output of one OTA, twice its gate offset.
        rows.append((corner, "output offset sigma", model.output_offset_sigma(ota_sigma_mv / 2), "mV"))
        rows.append((corner, "output noise, 100 Hz to 1 MHz", model.noise_uvrms(), "uVrms"))
        rows.append((corner, "tuning current for 100 kHz", current * 1e9, "nA"))
        rows.append((corner, "cutoff at I_min", model_at(run["table"], "min")[0].cutoff_hz() / 1e3, "kHz"))
        rows.append((corner, "cutoff at I_max", model_at(run["table"], "max")[0].cutoff_hz() / 1e3, "kHz"))
    return rows


def find_runs(folder):
    """Parameters, header and cells of each corner's model bench run under folder."""
    runs = {}
    for params in sorted(Path(folder).glob("**/model/*/params.json")):
        run = params.parent
        header, netlist = run / "header.spice", run / "cells.spice"
        if not (header.exists() and netlist.exists()):
            raise MeasurementError(f"{run} lacks its header or cells")
        runs[run.name] = {"table": json.loads(params.read_text()), "folder": run.resolve(),
                          "header": header.resolve(), "netlist": netlist.resolve()}
    if not runs:
        raise MeasurementError(f"no model bench run under {folder}")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rodquad.records")
    parser.add_argument("runs", help="folder of a `signoff sim ... model` run")
    parser.add_argument("offset", help="values.csv of a `signoff sim ... ota_offset` run with samples")
    parser.add_argument("output", help="folder for hd3.csv and summary.csv")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        runs = find_runs(args.runs)
        summary = summary_rows(runs, offset_sigma_mv(args.offset))
        with ProcessPoolExecutor(args.jobs) as pool:
            rows = transistor_rows(runs, pool)
            rows += blocker_rows(runs, pool)
            for corner, run in runs.items():
                rows += model_rows(corner, run["table"], pool)
    except MeasurementError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    with open(output / "hd3.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    with open(output / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "figure", "value", "unit"))
        writer.writerows(summary)
    for corner, figure, value, unit in summary:
        print(f"{corner}: model {figure} {value:.4g} {unit}")

    for corner in runs:
        for current in sorted({row[1] for row in rows if row[0] == corner and row[4] == "amplitude"}):
            for grouping in ("linearized", "conventional"):
                line = [row for row in rows if row[:2] == (corner, current) and row[3] == grouping
                        and row[4] == "amplitude"]
                reached = [row[6] for row in line if row[7] > LIMIT_DBC]
                for row in line:
                    if row[9]:
                        print(f"{corner}, {current:.4g} nA, {grouping}, {row[6]:g} Vpp at "
                              f"{row[5]:.4g} Hz: {row[9]}")
                if line:
                    print(f"{corner}, {current:.4g} nA, {grouping}: model HD3 over {LIMIT_DBC:g} dBc "
                          + (f"from {min(reached):g} Vpp" if reached else f"nowhere up to {AMPLITUDES_VPP[-1]:g} Vpp"))
    for row in rows:
        if row[4] in ("point", "im3 10 and 12 kHz", "blocker 3.0 and 5.9 fc"):
            print(" ".join(f"{value:.4g}" if isinstance(value, float) else str(value) for value in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
