import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from rawfile import LINE, write_raw
from rodquad import MeasurementError, cmloop
from rodquad.loop import phase_margin, tian_loop_gain
from rodquad.raw import read_vectors

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(0, 8, 161)


def lines_of(text):
    return cmloop.joined_lines(text)


def split(text, cell="bq", net="cmc"):
    lines = lines_of(text)
    return cmloop.split_net(lines, cell, net, cmloop.subcircuits(lines))


FLAT = """\
.subckt bq INP VDD VSS
X7 cmc xcm_sense VDD VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X2 xgm_sinkn cmc VSS VSS sky130_fd_pr__nfet_01v8 ad=0.928 pd=6.98 as=0.928 ps=6.98 w=3.2 l=4.5
X9 cmc cmc VSS VSS sky130_fd_pr__nfet_01v8 ad=0.9106 pd=6.86 as=0.9106 ps=6.86 w=3.14 l=4.5
X4 xgm_sinkp cmc VSS VSS sky130_fd_pr__nfet_01v8 ad=0.928 pd=6.98 as=0.928 ps=6.98 w=3.2 l=4.5
X5 cmc xcm_sense VDD VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X6 xgm_foldp INP xgm_taila VSS sky130_fd_pr__nfet_01v8 w=4 l=2
Cw1 INP cmc 8.1e-15
Cw2 cmc VSS 2.0e-14
.ends bq
"""


# NETLIST TRANSFORM
def test_flat_net_is_split_by_terminals():
    lines, counts = split(FLAT)
    assert counts == {"driver": 3, "gates": 2, "wire": 2}
    body = "\n".join(lines)
    assert "X2 xgm_sinkn cmc_gates VSS VSS sky130_fd_pr__nfet_01v8" in body
    assert "X4 xgm_sinkp cmc_gates VSS VSS sky130_fd_pr__nfet_01v8" in body
    assert "X9 cmc cmc VSS VSS" in body
    assert body.count("X7 cmc xcm_sense") == 1 and body.count("X5 cmc xcm_sense") == 1
    assert "Cw2 cmc VSS 2.0e-14" in body
    assert lines.index("Vprobe_cmc cmc_gates cmc dc 0 ac 0") < lines.index(".ends bq")
    assert "Iprobe_cmc 0 cmc_gates dc 0 ac 0" in lines
    assert "X6 xgm_foldp INP xgm_taila VSS sky130_fd_pr__nfet_01v8 w=4 l=2" in lines


def test_order_of_the_devices_does_not_matter():
    head, *body, tail = FLAT.splitlines()
    shuffled = "\n".join([head, *reversed(body), tail])
    lines, counts = split(shuffled)
    assert counts == {"driver": 3, "gates": 2, "wire": 2}
    assert sum("cmc_gates" in line for line in lines if line.startswith("X")) == 2


def test_instances_are_judged_by_their_cells():
    lines = lines_of((ROOT / "spice" / "rq_bq1.spice").read_text())
    cells = {}
    for name in ("rq_ota", "rq_ota_wide", "rq_cmfb"):
        cells.update(cmloop.subcircuits(lines_of((ROOT / "spice" / f"{name}.spice").read_text())))
    for net, ota in (("CMC1", "Xgm1"), ("CMC2", "Xgm2")):
        lines, counts = cmloop.split_net(lines, "rq_bq1", net, cells)
        assert counts == {"driver": 1, "gates": 1, "wire": 1}
        moved = [line for line in lines if f"{net.lower()}_gates" in line.split()]
        assert [line.split()[0] for line in moved] == [ota, f"Vprobe_{net.lower()}",
                                                       f"Iprobe_{net.lower()}"]
        assert moved[0].split()[7] == f"{net.lower()}_gates"


def test_probed_netlists_of_the_project(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in
                                 ("rq_ota", "rq_ota_wide", "rq_cmfb", "rq_bias", "rq_bq2")))
    probed, biquad, counts = cmloop.probed_netlists(netlist, ROOT / "spice" / "rq_bq1.spice",
                                                    tmp_path)
    assert set(counts) == set(cmloop.LOOPS)
    probed_text, biquad_text = probed.read_text(), biquad.read_text()
    assert probed_text.count("Vprobe_") == 2 and biquad_text.count("Vprobe_") == 2
    assert "Vprobe_cmc1 cmc1_gates cmc1" in probed_text and "Vprobe_cmc2" in biquad_text


@pytest.mark.parametrize("text, message", [
    (FLAT.replace("cmc", "cmcx"), "0 driving and 0 gate"),
    (FLAT.replace("X9 cmc cmc", "X9 VSS VSS").replace("X7 cmc", "X7 VSS")
         .replace("X5 cmc", "X5 VSS"), "0 driving"),
    (FLAT.replace("X6 xgm_foldp INP xgm_taila", "X6 xgm_foldp INP cmc"), "source or bulk"),
    (FLAT.replace("Cw2 cmc VSS", "Rw2 cmc VSS"), "neither"),
    (FLAT.replace(".ends bq\n", ""), "no .ends"),
    (FLAT.replace("INP VDD VSS\n", "INP cmc VDD VSS\n", 1), "is a port"),
    (FLAT.replace("Cw1 INP cmc", "Cw1 INP cmc_gates"), "already holds"),
    (FLAT.replace(".subckt bq", ".subckt other"), "no subcircuit bq"),
    (FLAT.replace("X7 cmc xcm_sense VDD VDD sky130_fd_pr__pfet_01v8",
                  "X7 cmc xcm_sense VDD sky130_fd_pr__pfet_01v8"), "3 nodes"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        split(text)


def test_instance_that_both_drives_and_senses_fails():
    text = (".subckt both A VSS\nX1 A A VSS VSS sky130_fd_pr__nfet_01v8\n"
            "X2 out A VSS VSS sky130_fd_pr__nfet_01v8\n.ends\n"
            ".subckt bq VSS\nX1 cmc VSS both\nX2 cmc cmc VSS VSS sky130_fd_pr__nfet_01v8\n.ends\n")
    with pytest.raises(MeasurementError, match="driver and gates"):
        split(text)


def test_instance_of_an_unknown_cell_fails():
    with pytest.raises(MeasurementError, match="known cell"):
        split(FLAT.replace("X2 xgm_sinkn cmc VSS VSS sky130_fd_pr__nfet_01v8",
                           "X2 xgm_sinkn cmc VSS VSS rq_ota"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cells.spice"):
        cmloop.probed_netlists(tmp_path / "cells.spice", ROOT / "spice" / "rq_bq1.spice",
                               tmp_path)


# TIAN PROBE PLACED BY THE TRANSFORM, IN NGSPICE
def two_cell_loop(frequency):
    """Loop gain of both loops of tests/cases/cmc_loop.spice."""
    s = 2j * np.pi * np.asarray(frequency)
    sink = 10e-6 / (1 / 1e6 + s * 1e-12)
    sense = 5e-6 / (10e-6 + s * 0.5e-12)
    mirror = 20e-6 / (10e-6 + s * (0.1e-12 + 0.2e-12 + 0.05e-12))
    return sink * sense * mirror


@pytest.mark.parametrize("cell", ["flat", "cells"])
def test_probe_reads_the_loop_of_ngspice(tmp_path, cell):
    lines = lines_of((CASES / "cmc_loop.spice").read_text())
    lines, _ = cmloop.split_net(lines, cell, "cmc", cmloop.subcircuits(lines))
    (tmp_path / "probed.spice").write_text("\n".join(lines) + "\n")
    (tmp_path / "loop.sp").write_text(f"""tian probe placed in a linear loop
.include probed.spice
Vdd vdd 0 1.8
Xloop vdd 0 {cell}
.control
set num_threads=1
alter v.xloop.vprobe_cmc acmag=1
ac dec 20 1 100meg
let probe_v = v(xloop.cmc_gates)
let probe_i = i(v.xloop.vprobe_cmc)
write loop_v.raw probe_v probe_i
alter v.xloop.vprobe_cmc acmag=0
alter @i.xloop.iprobe_cmc[acmag]=1
ac dec 20 1 100meg
let probe_v = v(xloop.cmc_gates)
let probe_i = i(v.xloop.vprobe_cmc)
write loop_i.raw probe_v probe_i
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    names = ["frequency", "probe_v", "probe_i"]
    frequency, v1, i1 = read_vectors(tmp_path / "loop_v.raw", names)
    _, v2, i2 = read_vectors(tmp_path / "loop_i.raw", names)
    gain = tian_loop_gain(v1, i1, v2, i2)
    assert np.allclose(gain, two_cell_loop(frequency.real), rtol=1e-3)
    expected = phase_margin(frequency.real, two_cell_loop(frequency.real))
    assert phase_margin(frequency.real, gain) == pytest.approx(expected, rel=1e-3)


# READING
def one_loop(frequency, gain, first, second, folder, stem):
    """The two probe runs of a loop of transconductance gain / (1 + s/first)(1 + s/second)
    from the gate side, 1 pF of gates and a driving side of 1 uS and 2 pF."""
    s = 2j * np.pi * frequency
    forward = gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    gates, driver = s * 1e-12, 1e-6 + s * 2e-12
    v1 = driver / (gates + driver + forward)
    v2 = 1 / (gates + driver + forward)
    for run, (v, i) in (("v", (v1, -gates * v1)), ("i", (v2, 1 - gates * v2))):
        write_raw(folder / f"{stem}_{run}.raw", "AC Analysis",
                  {"frequency": frequency, "probe_v": v, "probe_i": i}, complex_data=True)
    return forward / (gates + driver)


def write_loops(folder, seconds):
    """All loop files, each loop's second pole in Hz from seconds by key, 10 MHz otherwise,
    and the expected margin of each key."""
    expected = {}
    for end in cmloop.ENDS:
        for load in cmloop.LOADS:
            for biquad, net in cmloop.LOOPS:
                key = (end, load, biquad, net)
                loop = one_loop(FREQUENCY, 1e-3, 1e3, seconds.get(key, 10e6), folder,
                                cmloop.file_stem(*key))
                expected[key] = phase_margin(FREQUENCY, loop)[1]
    return expected


WORST = {("low", "0.5", "bq1", "cmc2"): 2e6, ("low", "1.5", "bq2", "cmc1"): 3e6,
         ("high", "1.5", "bq2", "cmc2"): 1e6, ("high", "0.5", "bq1", "cmc1"): 4e6}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_loop_and_load_at_each_end(tmp_path, order):
    seconds = dict(list(WORST.items())[::order])
    expected = write_loops(tmp_path, seconds)
    margins = cmloop.loop_margins(tmp_path)
    assert set(margins) == set(expected)
    figures = dict(cmloop.figures(margins, log=sys.stdout))
    assert figures["pm_low_deg"] == pytest.approx(expected["low", "0.5", "bq1", "cmc2"], abs=0.2)
    assert figures["pm_high_deg"] == pytest.approx(expected["high", "1.5", "bq2", "cmc2"],
                                                   abs=0.2)
    assert figures["pm_high_deg"] < figures["pm_low_deg"] < 80
    assert figures["pm_high_bq1_cmc1_0p5pf_deg"] == pytest.approx(
        expected["high", "0.5", "bq1", "cmc1"], abs=0.2)
    assert len(figures) == 2 + 2 * len(cmloop.LOADS) * len(cmloop.LOOPS)
    assert all(LINE.match(f"{name} = 1.0") for name in figures)


def test_margin_of_a_known_loop(tmp_path):
    write_loops(tmp_path, {})
    unity, margin = cmloop.loop_margins(tmp_path)["low", "0.5", "bq1", "cmc1"]

    # 1 mS over the 1 uS and 3 pF of the node, with poles at 1 kHz and 10 MHz
    node = 1e-6 / (2 * np.pi * 3e-12)
    corners = (1e3, 10e6, node)
    exact = brentq(lambda f: 1e3 / np.prod([np.hypot(1, f / c) for c in corners]) - 1, 1e3, 1e8)
    assert unity == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 - sum(np.degrees(np.arctan(exact / c)) for c in corners),
                                   abs=0.3)


def test_missing_loop_file_fails(tmp_path):
    write_loops(tmp_path, {})
    (tmp_path / "cmloop_high_1.5pf_bq2_cmc2_i.raw").unlink()
    with pytest.raises(MeasurementError, match="cmloop_high_1.5pf_bq2_cmc2_i.raw"):
        cmloop.loop_margins(tmp_path)


def test_truncated_loop_file_fails(tmp_path):
    write_loops(tmp_path, {})
    path = tmp_path / "cmloop_low_1.5pf_bq1_cmc2_v.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(MeasurementError, match="cmloop_low_1.5pf_bq1_cmc2_v.raw"):
        cmloop.loop_margins(tmp_path)


def test_runs_on_other_frequencies_fail(tmp_path):
    write_loops(tmp_path, {})
    path = tmp_path / "cmloop_low_0.5pf_bq2_cmc2_v.raw"
    _, v, i = read_vectors(path, ["frequency", "probe_v", "probe_i"])
    write_raw(path, "AC Analysis", {"frequency": FREQUENCY * 1.01, "probe_v": v, "probe_i": i},
              complex_data=True)
    with pytest.raises(MeasurementError, match="differ in frequency"):
        cmloop.loop_margins(tmp_path)


def test_positive_feedback_fails(tmp_path):
    write_loops(tmp_path, {})
    one_loop(FREQUENCY, -1e-3, 1e3, 10e6, tmp_path, "cmloop_high_0.5pf_bq1_cmc2")
    with pytest.raises(MeasurementError, match="cmloop_high_0.5pf_bq1_cmc2: .*not negative"):
        cmloop.loop_margins(tmp_path)


# COMMAND
def test_schematic_biquad_2_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "spice" / "rq_bq2.spice").read_text())
    with pytest.raises(MeasurementError, match="schematic"):
        cmloop.run(tmp_path, tmp_path / "header.spice", netlist)


def test_missing_header_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT.replace("bq", "rq_bq2"))
    with pytest.raises(MeasurementError, match="header.spice is missing"):
        cmloop.run(tmp_path, tmp_path / "header.spice", netlist)


def test_command_without_its_environment_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "rodquad.cmloop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and not done.stdout and "SIGNOFF_HEADER" in done.stderr
