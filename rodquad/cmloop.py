import re
import sys
from pathlib import Path

from rodquad import MeasurementError, loop
from rodquad.characterise import _run
from rodquad.model_bench import command_main, require_extracted
from rodquad.raw import read_vectors
from rodquad.worst import worst

ROOT = Path(__file__).resolve().parent.parent
LOOPS = (("bq1", "cmc1"), ("bq1", "cmc2"), ("bq2", "cmc1"), ("bq2", "cmc2"))
ENDS = ("low", "high")
LOADS = ("0.5", "1.5")   # pF a side, the datasheet's load range
MOS = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"(?i)^sky130_fd_pr__cap_mim_\w+$")
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
               "e": 4, "g": 4, "m": 4}


# NETLIST
def joined_lines(text):
    """Lines of a netlist with continuation lines joined onto the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = f"{lines[-1]} {line[1:].strip()}"
        else:
            lines.append(line)
    return lines


def _tokens(line):
    """Tokens of one statement without its trailing comment, parameters as name=value."""
    line = re.split(r"\s\$|;", line, maxsplit=1)[0]
    return re.sub(r"\s*=\s*", "=", line.strip()).split()


def _element(line):
    """(nodes, model) of an element line, or None for a comment, a dot line or a blank."""
    tokens = _tokens(line)
    if not tokens or tokens[0][0] in "*.":
        return None
    kind = tokens[0][0].lower()
    if kind == "x":
        end = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        if end < 3:
            raise MeasurementError(f"instance without nodes or cell: {line.strip()}")
        return [node.lower() for node in tokens[1:end - 1]], tokens[end - 1].lower()
    if kind not in NODE_COUNTS or len(tokens) < NODE_COUNTS[kind] + 1:
        raise MeasurementError(f"element that cannot be read: {line.strip()}")
    return [node.lower() for node in tokens[1:NODE_COUNTS[kind] + 1]], kind


def subcircuits(lines):
    """{name: (ports, body lines)} of every .subckt in a list of joined lines."""
    cells, name = {}, None
    for line in lines:
        tokens = _tokens(line)
        head = tokens[0].lower() if tokens else ""
        if head == ".subckt":
            if name is not None or len(tokens) < 2:
                raise MeasurementError(f"subcircuit that cannot be read: {line.strip()}")
            name = tokens[1].lower()
            ports = [token.lower() for token in tokens[2:] if "=" not in token]
            cells[name] = (ports, [])
        elif head == ".ends":
            if name is None:
                raise MeasurementError(".ends without .subckt")
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if name is not None:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    return cells


def role(nodes, model, net, cells, depth=0):
    """What an element does on net: 'driver' (a drain on it, as the CMFB's mirror and
    diode), 'gates' (only gates on it, as the OTA sinks) or 'wire' (a capacitor).

    An instance of a cell in cells is judged by what its body does on the port that net
    reaches. Anything else on net raises.
    """
    if model == "c" or MIM.match(model):
        return "wire"
    if MOS.match(model):
        if len(nodes) != 4:
            raise MeasurementError(f"{model} with {len(nodes)} nodes")
        drain, gate, source, bulk = nodes
        if net in (source, bulk):
            raise MeasurementError(f"a {model} has its source or bulk on {net}")
        return "driver" if drain == net else "gates"
    if model in cells and depth < 10:
        ports, body = cells[model]
        if len(ports) != len(nodes):
            raise MeasurementError(f"an instance of {model} has {len(nodes)} nodes for "
                                   f"{len(ports)} ports")
        roles = set()
        for port in (port for port, node in zip(ports, nodes) if node == net):
            for line in body:
                element = _element(line)
                if element and port in element[0]:
                    roles.add(role(*element, port, cells, depth + 1))
        roles.discard("wire")
        if len(roles) != 1:
            raise MeasurementError(f"an instance of {model} holds "
                                   f"{' and '.join(sorted(roles)) or 'nothing'} on {net}")
        return roles.pop()
    raise MeasurementError(f"{model} on {net} is neither a MOS, a capacitor nor a known cell")


def split_net(lines, cell, net, cells):
    """The lines with net of cell split by a Tian probe, and the count of each role.

    Every element that only has gates on net (the OTA sinks) moves to NET_gates, and the
    elements that drive it (the CMFB's mirror and diode) and its wiring capacitance stay.
    The probe's voltage source runs from NET_gates to net, and its current source injects
    into NET_gates. cells holds every subcircuit that an instance on net may be.
    """
    net, cell = net.lower(), cell.lower()
    gates = f"{net}_gates"
    probes = (f"vprobe_{net}", f"iprobe_{net}")
    heads = [[token.lower() for token in _tokens(line)[:2]] for line in lines]
    start = next((index for index, head in enumerate(heads) if head == [".subckt", cell]), None)
    if start is None:
        raise MeasurementError(f"no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if heads[index][:1] == [".ends"]), None)
    if end is None:
        raise MeasurementError(f"subcircuit {cell} has no .ends")
    if net in [token.lower() for token in _tokens(lines[start])[2:]]:
        raise MeasurementError(f"{net} is a port of {cell}")

    result = list(lines)
    counts = {"driver": 0, "gates": 0, "wire": 0}
    for index in range(start + 1, end):
        element = _element(lines[index])
        if element is None:
            continue
        nodes, model = element
        name = _tokens(lines[index])[0].lower()
        if gates in nodes or name in probes:
            raise MeasurementError(f"{cell} already holds {gates} or a probe on {net}")
        if net not in nodes:
            continue
        kind = role(nodes, model, net, cells)
        counts[kind] += 1
        if kind != "gates":
            continue
        tokens = _tokens(lines[index])
        positions = [1 + place for place, node in enumerate(nodes) if node == net]
        if MOS.match(model):
            positions = [2]
        for position in positions:
            tokens[position] = gates
        result[index] = " ".join(tokens)

    if not counts["driver"] or not counts["gates"]:
        raise MeasurementError(f"{net} of {cell} has {counts['driver']} driving and "
                               f"{counts['gates']} gate elements, and needs both")
    probe = [f"* TIAN PROBE ON {net.upper()}",
             f"Vprobe_{net} {gates} {net} dc 0 ac 0",
             f"Iprobe_{net} 0 {gates} dc 0 ac 0"]
    return result[:end] + probe + result[end:], counts


def probed_netlists(netlist, schematic, folder):
    """Copies of the run's netlist and of biquad 1's schematic with the four probes in
    place, written to folder, as (netlist copy, biquad 1 copy, counts of each loop)."""
    try:
        netlist_lines = joined_lines(Path(netlist).read_text())
        biquad_lines = joined_lines(Path(schematic).read_text())
    except OSError as error:
        raise MeasurementError(f"{error.filename}: {error.strerror}") from None
    cells = subcircuits(netlist_lines)
    cells.update({name: value for name, value in subcircuits(biquad_lines).items()
                  if name not in cells})

    counts = {}
    for biquad, net in LOOPS:
        target = netlist_lines if f"rq_{biquad}" in subcircuits(netlist_lines) else biquad_lines
        try:
            split, counts[biquad, net] = split_net(target, f"rq_{biquad}", net, cells)
        except MeasurementError as error:
            raise MeasurementError(f"rq_{biquad} {net}: {error}") from None
        target[:] = split

    paths = (Path(folder) / "cells_probed.spice", Path(folder) / "rq_bq1_probed.spice")
    for path, lines in zip(paths, (netlist_lines, biquad_lines)):
        path.write_text("\n".join(lines) + "\n")
    return (*paths, counts)


# DECK
def bench_deck(header, netlist, biquad):
    """benches/cmloop.sp with the corner's models, the probed netlists and the filter."""
    lines = (ROOT / "benches" / "cmloop.sp").read_text().split("\n")
    deck, placed = [], False
    for line in lines:
        if line.startswith(".include ../spice/rq_filter.spice"):
            deck += [f'.include "{header}"', f'.include "{netlist}"', f'.include "{biquad}"',
                     f'.include "{ROOT}/spice/rq_filter.spice"']
            placed = True
        elif line.startswith(".include "):
            deck.append(f'.include "{ROOT}/benches/{line.split()[1]}"')
        else:
            deck.append(line)
    if not placed:
        raise MeasurementError("benches/cmloop.sp does not include the filter")
    return "\n".join(deck)


# READING
def file_stem(end, load, biquad, net):
    return f"cmloop_{end}_{load}pf_{biquad}_{net}"


def loop_margins(folder):
    """{(end, load, biquad, net): (unity-gain frequency, phase margin)} of a run folder.

    Each loop has two AC files, STEM_v.raw with AC 1 on its probe's voltage source and
    STEM_i.raw with AC 1 on its current source, each holding frequency, probe_v (the
    gate side of the break) and probe_i (the current through the voltage source).
    """
    margins = {}
    for end in ENDS:
        for load in LOADS:
            for biquad, net in LOOPS:
                stem = file_stem(end, load, biquad, net)
                names = ["frequency", "probe_v", "probe_i"]
                frequency, v1, i1 = read_vectors(Path(folder) / f"{stem}_v.raw", names)
                other, v2, i2 = read_vectors(Path(folder) / f"{stem}_i.raw", names)
                if frequency.shape != other.shape or not (frequency == other).all():
                    raise MeasurementError(f"{stem}: the two runs differ in frequency")
                try:
                    gain = loop.tian_loop_gain(v1, i1, v2, i2)
                    margins[end, load, biquad, net] = loop.phase_margin(frequency, gain)
                except MeasurementError as error:
                    raise MeasurementError(f"{stem}: {error}") from None
    return margins


def figure_name(end, load, biquad, net):
    return f"pm_{end}_{biquad}_{net}_{load.replace('.', 'p')}pf_deg"


def figures(margins, log=None):
    """pm_low_deg and pm_high_deg, the worst of every loop and load at each end, then
    each loop's margin. Where each worst lies goes to log (stderr)."""
    log = log or sys.stderr
    result = []
    for end in ENDS:
        chosen = {key: margin for key, (_, margin) in margins.items() if key[0] == end}
        value, key = worst(chosen, "min")
        print(f"cmloop: lowest margin at the {end} end is rq_{key[2]} {key[3]} at "
              f"{key[1]} pF", file=log)
        result.append((f"pm_{end}_deg", value))
    for key, (unity, margin) in margins.items():
        print(f"cmloop: {key[0]} end, {key[1]} pF, rq_{key[2]} {key[3]}: {margin:.2f} deg "
              f"at {unity / 1e3:.4g} kHz", file=log)
        result.append((figure_name(*key), margin))
    return result


def run(folder, header, netlist):
    """Every figure of the bench, in order."""
    require_extracted(netlist)
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasurementError(f"{path} is missing")
    folder = Path(folder)
    probed, biquad, counts = probed_netlists(netlist, ROOT / "spice" / "rq_bq1.spice", folder)
    for (cell, net), count in counts.items():
        print(f"cmloop: rq_{cell} {net}: {count['gates']} gate, {count['driver']} driving "
              f"and {count['wire']} capacitor elements", file=sys.stderr)
    for old in folder.glob("cmloop_*.raw"):
        old.unlink()
    _run(folder, "cmloop", bench_deck(Path(header).resolve(), probed.resolve(),
                                      biquad.resolve()))
    return figures(loop_margins(folder))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m rodquad.cmloop", file=sys.stderr)
        return 2
    return command_main("cmloop", run)


if __name__ == "__main__":
    sys.exit(main())
