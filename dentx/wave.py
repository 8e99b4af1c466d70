import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


def data_path(name):
    path = Path(name)
    if path.is_absolute():
        return path
    return Path(os.environ.get("SIGNOFF_DIR") or ".") / path


def read_table(path):
    """Return {name: array} from a wrdata file written with wr_singlescale and wr_vecnames.

    ngspice writes a complex vector as two columns of the same name (real, then
    imaginary), so a name repeated in adjacent columns becomes one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0]
    if _is_number(header[0]):
        raise ValueError(f"{path}: no header of vector names (set wr_vecnames)")

    # GROUP COLUMNS
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        if any(name == seen for seen, _, _ in columns):
            raise ValueError(f"{path}: vector {name} appears twice in the header")
        columns.append((name, index, width))
        index += width

    # PARSE ROWS
    rows = lines[1:]
    if not rows:
        raise ValueError(f"{path}: header without data rows")
    values = np.empty((len(rows), len(header)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        for column, field in enumerate(fields):
            if not _is_number(field):
                raise ValueError(f"{path}:{number}: {field!r} is not a number")
            values[number - 2, column] = float(field)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: table holds nan or inf")

    table = {}
    for name, first, width in columns:
        if width == 2:
            table[name] = values[:, first] + 1j * values[:, first + 1]
        else:
            table[name] = values[:, first]
    return table


def column(table, name, path="table"):
    if name not in table:
        raise ValueError(f"{path}: column {name} missing (has {', '.join(table)})")
    return table[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def check_trace(time_s, *traces):
    """Return float copies of a time axis and its traces, with repeated time points dropped."""
    time_s = np.asarray(time_s, dtype=float)
    traces = [np.asarray(trace, dtype=float) for trace in traces]
    if time_s.ndim != 1 or time_s.size < 2:
        raise ValueError("time axis needs at least two points")
    for trace in traces:
        if trace.shape != time_s.shape:
            raise ValueError("trace length differs from the time axis")
    if not all(np.all(np.isfinite(array)) for array in (time_s, *traces)):
        raise ValueError("trace holds nan or inf")
    step = np.diff(time_s)
    if np.any(step < 0):
        raise ValueError("time axis is not increasing")

    # ngspice can write a breakpoint twice, so keep the later sample
    keep = np.append(step > 0, True)
    return (time_s[keep], *(trace[keep] for trace in traces))


def print_figures(figures):
    """Print name = value lines, skipping None; nothing is printed when any value is not finite."""
    lines = []
    for name, value in figures.items():
        if value is None:
            continue
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {int(value)}")
        elif math.isfinite(value):
            lines.append(f"{name} = {value:.6g}")
        else:
            raise ValueError(f"{name} is {value}")
    print("\n".join(lines))


def run(program, body):
    """Run a command-line body and turn any failure into a message and exit status 1."""
    try:
        body()
    except Exception as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    parser = argparse.ArgumentParser(prog="dentx.wave", description="Summarise a wrdata table.")
    parser.add_argument("file")
    arguments = parser.parse_args()

    def body():
        table = read_table(data_path(arguments.file))
        rows = len(next(iter(table.values())))
        print_figures({"rows": rows, "vectors": len(table)})

    run("dentx.wave", body)


if __name__ == "__main__":
    main()
