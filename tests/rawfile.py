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
