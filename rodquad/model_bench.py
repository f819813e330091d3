import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from rodquad import MeasurementError, spectrum
from rodquad.characterise import characterise
from rodquad.model import Filter, filter_at, interpolate, tuned
from rodquad.post import format_value
from rodquad.raw import RawFileError, read_vectors

ROOT = Path(__file__).resolve().parent.parent
TONE_HZ = 10e3
AMPLITUDE_V = 0.05       # differential peak, 100 mVpp
PERIODS = 8
STEP_LIMIT_DB = 0.3      # HD3 move for a halved step


def require_extracted(netlist):
    """Raise unless the rq_bq2 of the netlist is the flat, extracted one.

    A command's own decks keep their schematic copies, so a netlist with a hierarchical
    rq_bq2 means the transistor run would not simulate the drawn biquad.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"{netlist}: {error}") from None
    found = re.search(r"(?ims)^\.subckt\s+rq_bq2\b(.*?)^\.ends", text)
    if not found:
        raise MeasurementError(f"{netlist} holds no rq_bq2")
    if re.search(r"(?im)^x\S*\s.*\b(rq_ota|rq_cmfb)\s*$", found[1]):
        raise MeasurementError(f"the rq_bq2 of {netlist} is the schematic, not the extracted layout")


def transistor_deck(header, netlist, bench="hd3", **values):
    """A bench deck with the corner's models and cells ahead of the project's netlist.

    values replace the deck's own .param or .csparam lines of the same names.
    """
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n")
    deck, unused = [], dict(values)
    for line in lines:
        name = re.match(r"\.(?:cs)?param (\w+)=", line)
        if line.startswith(".include ../spice/rq_filter.spice"):
            deck += [f".include {header}", f".include {netlist}", f".include {ROOT}/spice/rq_filter.spice"]
        elif line.startswith(".include "):
            deck.append(f".include {ROOT}/benches/{line.split()[1]}")
        elif name and name[1] in values:
            deck.append(f"{line.split()[0]} {name[1]}={{{values[name[1]]}}}")
            unused.pop(name[1], None)
        else:
            deck.append(line)
    if unused:
        raise MeasurementError(f"the {bench} bench sets no {', '.join(unused)}")
    return "\n".join(deck)


def transistor_hd3(folder, header, netlist, stem="hd3", require_rise=True, doubled=True,
                   **values):
    """HD3 of the transistors, read as the hd3 bench reads it, the tuning current in A and
    the rise of HD3 at twice the amplitude.

    Without values this is the hd3 row's condition. With require_rise a rise outside
    12.0 +- 0.5 dB fails. Without doubled the run at twice the amplitude, which clips at
    large inputs, is not read and the rise is NaN.
    """
    deck = folder / f"{stem}.sp"
    deck.write_text(transistor_deck(header, netlist, **values))
    log = folder / f"{stem}.log"
    for old in folder.glob("hd3_*.raw"):
        old.unlink()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    current = re.search(r"(?m)^itune_na = (\S+)", done.stdout)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", done.stdout + done.stderr) or not current:
        raise MeasurementError(f"the transistor hd3 run failed, see {log}")

    tone = float(values.get("tone", TONE_HZ))
    readings = {}
    for level in ("100", "200") if doubled or require_rise else ("100",):
        try:
            time, vod = read_vectors(folder / f"hd3_{level}.raw", ["time", "vod"])
        except RawFileError as error:
            raise MeasurementError(str(error)) from None
        readings[level] = spectrum.accept_floor(spectrum.harmonic_distortion(time, vod, tone, PERIODS))
    if "200" not in readings:
        return readings["100"]["hd3_dbc"], float(current[1]) * 1e-9, float("nan")
    rise = readings["200"]["hd3_dbc"] - readings["100"]["hd3_dbc"]
    if require_rise:
        spectrum.check_rise(readings["100"]["hd3_dbc"], readings["200"]["hd3_dbc"])
    return readings["100"]["hd3_dbc"], float(current[1]) * 1e-9, rise


def cutoff(folder, header, netlist):
    """The model's cutoff at the nominal tuning current, from small-signal readings alone."""
    require_extracted(netlist)
    table = characterise(folder, header, netlist, ROOT, large_signal=False, ends=("nom",))
    model = Filter(*interpolate(table, table["nom"]["itune_a"], large_signal=False))
    return [("fc_khz", model.cutoff_hz() / 1e3)]


def run(folder, header, netlist):
    """Every figure of the model bench, in order."""
    require_extracted(netlist)
    table = characterise(folder, header, netlist, ROOT)
    (folder / "params.json").write_text(json.dumps(table, indent=1))

    # MODEL AT THE HD3 CONDITION
    model, current = tuned(table)
    hd3 = model.hd3(AMPLITUDE_V, TONE_HZ)["hd3_dbc"]
    halved = model.hd3(AMPLITUDE_V, TONE_HZ, points=128)["hd3_dbc"]
    if abs(halved - hd3) >= STEP_LIMIT_DB:
        raise MeasurementError(f"model HD3 moves {abs(halved - hd3):.2f} dB for twice the points")
    hd3_200 = model.hd3(2 * AMPLITUDE_V, TONE_HZ)["hd3_dbc"]

    # MODEL UNDER TWO BLOCKERS
    blockers = filter_at(table, table["nom"]["itune_a"])
    im3 = blockers.blocker_im3(AMPLITUDE_V)["im3_dbc"]

    transistors = transistor_hd3(folder, header, netlist)[0]
    return [("hd3_err_db", abs(hd3 - transistors)),
            ("hd3_dbc", hd3),
            ("hd3_tr_dbc", transistors),
            ("hd3_200_dbc", hd3_200),
            ("itune_na", current * 1e9),
            ("vn_uvrms", model.noise_uvrms()),
            ("im3_dbc", im3)]


def speed(folder, header, netlist):
    """Times of the model and of the transistors on the hd3 row's record, and their ratio.

    Both search their own 100 kHz tuning current and read 100 and 200 mVpp at 10 kHz. The
    characterisation that the model needs is not timed, as it serves every record of a run.
    """
    require_extracted(netlist)
    table = characterise(folder, header, netlist, ROOT)

    start = time.perf_counter()
    model, _ = tuned(table)
    readings = [model.hd3(level, TONE_HZ)["hd3_dbc"] for level in (AMPLITUDE_V, 2 * AMPLITUDE_V)]
    model_s = time.perf_counter() - start

    start = time.perf_counter()
    transistors = transistor_hd3(folder, header, netlist)[0]
    transistor_s = time.perf_counter() - start
    return [("model_s", model_s), ("transistor_s", transistor_s),
            ("ratio", transistor_s / model_s), ("hd3_dbc", readings[0]),
            ("hd3_tr_dbc", transistors)]


def command_main(label, bench):
    """Runs bench(folder, header, netlist) in signoff's run folder and prints its figures,
    the exit code of a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"{label}: {error.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        lines = [f"{name} = {format_value(value)}" for name, value in bench(folder, header, netlist)]
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"hd3": run, "cutoff": cutoff, "speed": speed}
    if len(argv) != 1 or argv[0] not in benches:
        print("usage: python3 -m rodquad.model_bench hd3|cutoff|speed", file=sys.stderr)
        return 2
    return command_main("model", benches[argv[0]])


if __name__ == "__main__":
    sys.exit(main())
