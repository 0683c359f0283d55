# ==============================================================================
# synthetic.py : synthetic raw files and post-script runs for the tests
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def raw_bytes(columns, title, points=None, plotname="Transient Analysis", kind="voltage"):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    header = [
        f"Title: {title}",
        f"Plotname: {plotname}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else kind}" for index, name in enumerate(names)]
    header.append("Binary:")
    return ("\n".join(header) + "\n").encode() + rows.astype("<f8").tobytes()


def write_raw(path, columns, title="synthetic", points=None, kind="voltage"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(raw_bytes(columns, title, points, kind=kind))
    return path


def run_post(bench, folder, **environment):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), **environment)
    return subprocess.run([sys.executable, "-m", f"benches.{bench}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        values[name] = float(value)
    return values
