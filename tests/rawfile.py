import re

import numpy as np


def write_raw(path, plotname, vectors, complex_data=False):
    """Write a binary ngspice raw file with one plot, the first vector as its scale."""
    names = list(vectors)
    columns = [np.asarray(vectors[name], dtype=complex if complex_data else float)
               for name in names]
    points = len(columns[0])
    kinds = {"time": "time", "frequency": "frequency"}
    lines = ["Title: rodquad test", "Date: Thu Jan  1 00:00:00  1970",
             f"Plotname: {plotname}", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")

    table = np.stack(columns, axis=1)
    if complex_data:
        table = np.stack([table.real, table.imag], axis=2)
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii"))
        handle.write(table.astype("<f8").tobytes())


LINE = re.compile(r"^[a-z0-9_]+ = -?\d+(\.\d+)?$")


def run_step(main, folder, monkeypatch, capsys, *argv):
    """Run a post step's main in folder and return exit code, figures and stderr."""
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = main(list(argv))
    output = capsys.readouterr()
    lines = output.out.splitlines()
    assert all(LINE.match(line) for line in lines), lines
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    return code, figures, output.err


def write_blocker_run(path, base, im3_dbc, amplitude=0.05, noise=0.0):
    """A two-blocker transient with blockers of peak amplitude on bins 30 and 59 of base,
    half a period of the base to settle and one to read, the product im3_dbc under the
    lower blocker at the input and the upper product 20 dB over it."""
    time = np.arange(int(1.5 * 59 * 60) + 1) / (59 * 60 * base)
    vin = amplitude * (np.sin(2 * np.pi * 30 * base * time)
                       + np.sin(2 * np.pi * 59 * base * time))
    vod = amplitude * (10 ** (-38 / 20) * np.sin(2 * np.pi * 30 * base * time + 1.0)
                       + 10 ** (im3_dbc / 20) * np.sin(2 * np.pi * base * time)
                       + 10 ** ((im3_dbc + 20) / 20) * np.sin(2 * np.pi * 88 * base * time))
    vod = vod + np.random.default_rng(8).normal(0, noise, time.size)
    write_raw(path, "Transient Analysis", {"time": time, "vod": vod, "vin": vin})
