import argparse
import csv
import statistics
import sys

from rodquad import MeasurementError

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_values(path):
    """Rows of a signoff values.csv as {row: {where: (value, unit, netlist)}}."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not records or set(records[0]) < {"row", "where", "value", "unit", "netlist"}:
        raise MeasurementError(f"{path}: not a values table")

    rows = {}
    for record in records:
        try:
            value = float(record["value"])
        except ValueError:
            raise MeasurementError(f"{path}: {record['row']} has no number") from None
        rows.setdefault(record["row"], {})[record["where"]] = (value, record["unit"],
                                                              record["netlist"])
    return rows


def corner_table(rows, corners=CORNERS, complete=False):
    """Markdown table of one figure a row and a column a corner; samples are summarised.

    With complete set, a row with no value at one of the corners fails.
    """
    lines = ["| Row | Unit | " + " | ".join(corners) + " | Netlist |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for row, places in rows.items():
        unit = next(iter(places.values()))[1]
        netlist = next(iter(places.values()))[2]
        cells = []
        for corner in corners:
            values = [value for where, (value, _, _) in places.items()
                      if where == corner or where.startswith(f"{corner} sample")]
            statistic = [value for where, (value, _, _) in places.items()
                         if where.startswith(f"{corner},")]
            if statistic:
                cells.append(f"{statistic[0]:.4g} (sigma)")
            elif len(values) > 1:
                cells.append(f"{min(values):.4g} to {max(values):.4g}, median "
                             f"{statistics.median(values):.4g} ({len(values)} samples)")
            elif values:
                cells.append(f"{values[0]:.4g}")
            elif complete:
                raise MeasurementError(f"{row} has no value at {corner}")
            else:
                cells.append("")
        lines.append(f"| {row} | {unit} | " + " | ".join(cells) + f" | {netlist} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rodquad.results")
    parser.add_argument("values", help="a values.csv that signoff wrote")
    parser.add_argument("--corners", default=",".join(CORNERS), help="columns, with commas")
    parser.add_argument("--complete", action="store_true",
                        help="fail where a row has no value at one of the corners")
    args = parser.parse_args(argv)
    try:
        print(corner_table(read_values(args.values), args.corners.split(","), args.complete))
    except MeasurementError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
