import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def write_table(path, columns):
    """Write columns in the layout of ngspice wrdata with wr_singlescale and wr_vecnames."""
    names, fields = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in zip(*fields):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def run_module(module, arguments, signoff_dir):
    environment = dict(os.environ, SIGNOFF_DIR=str(signoff_dir))
    return subprocess.run(
        [sys.executable, "-m", f"dentx.{module}", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        result[name.strip()] = float(value)
    return result


def assert_fails(completed):
    assert completed.returncode != 0
    assert completed.stderr.strip()
    assert completed.stdout.strip() == ""
