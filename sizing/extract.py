#!/usr/bin/env python3
# ==============================================================================
# extract.py : gm/ID tables of sg13_lv devices from the kit
# ==============================================================================
"""Sweeps VGS of one sg13_lv nmos and pmos per length and corner, and writes
build/gmid/CORNER/DEVICE.csv with id, gm, gds, cgg, gm/ID, ID/W, VA and fT.

Usage: python3 sizing/extract.py [--out build/gmid] [--jobs N]
"""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# ------------------------------------------------------------------------------
# Sweep definition
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":   {"lib": "mos_tt", "temp": 27},
    "slow": {"lib": "mos_ss", "temp": -20},
    "fast": {"lib": "mos_ff", "temp": 85},
}
DEVICES  = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS  = [0.13, 0.25, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 10.0, 16.0]
WIDTH    = 2.0     # um, tables are normalised per um of width
VDS      = 0.5     # V magnitude, a typical mirror drain voltage here
VGS_STEP = 0.005
VGS_MAX  = 1.2

FIELDS = ["l_um", "vgs", "id", "gm", "gds", "cgg", "vth", "gm_id", "id_w", "va", "ft"]


def model_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("extract.py: PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (path / "models" / "cornerMOSlv.lib").exists():
        sys.exit(f"extract.py: no sg13g2 models under {path}")
    return path


# ------------------------------------------------------------------------------
# One sweep
# ------------------------------------------------------------------------------

def deck_text(corner, device, length):
    spec = CORNERS[corner]
    sign = -1 if device == "pmos" else 1
    name = DEVICES[device]
    # PSP reports op values on the inner instance of the kit subcircuit
    inner = f"@n.xdut.n{name}"
    area = WIDTH * 0.48e-6 * 1e-6
    perim = 2 * (WIDTH + 0.48) * 1e-6
    lines = [
        f"* gm/ID sweep {device} L={length}u {corner}",
        f".lib cornerMOSlv.lib {spec['lib']}",
        f".temp {spec['temp']}",
        f"Xdut d g 0 0 {name} w={WIDTH}u l={length}u ng=1 as={area:.4e} ad={area:.4e} ps={perim:.4e} pd={perim:.4e}",
        f"VD d 0 {sign * VDS}",
        "VG g 0 0",
        ".control",
        "set num_threads=1",
        f"save {inner}[ids] {inner}[gm] {inner}[gds] {inner}[cgg] {inner}[vth]",
        f"dc VG 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"wrdata table.txt {inner}[ids] {inner}[gm] {inner}[gds] {inner}[cgg] {inner}[vth]",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(corner, device, length, models):
    with tempfile.TemporaryDirectory(prefix="gmid_") as work:
        work = Path(work)
        shutil.copy(models / ".spiceinit", work / ".spiceinit")
        (work / "sweep.sp").write_text(deck_text(corner, device, length))
        env = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, env=env,
                                capture_output=True, text=True, timeout=300)
        table = work / "table.txt"
        if result.returncode != 0 or not table.exists():
            raise RuntimeError(f"ngspice failed for {device} L={length} {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        rows = []
        lines = table.read_text().split("\n")
        for line in lines[1:]:
            parts = line.split()
            if len(parts) != 6:
                continue
            vgs, ids, gm, gds, cgg, vth = (float(p) for p in parts)
            ids, gm, gds = abs(ids), abs(gm), abs(gds)
            cgg = abs(cgg)
            if ids <= 0 or gm <= 0:
                continue
            gm_id = gm / ids
            rows.append({
                "l_um": length, "vgs": abs(vgs), "id": ids, "gm": gm, "gds": gds,
                "cgg": cgg, "vth": abs(vth), "gm_id": gm_id, "id_w": ids / WIDTH,
                "va": gm / gds / gm_id if gds > 0 else math.inf,
                "ft": gm / (2 * math.pi * cgg) if cgg > 0 else math.nan,
            })
        if len(rows) < 100:
            raise RuntimeError(f"short table for {device} L={length} {corner}: {len(rows)} rows")
        return rows


# ------------------------------------------------------------------------------
# All corners
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1))
    args = parser.parse_args()
    models = model_dir()

    jobs = [(c, d, l) for c in CORNERS for d in DEVICES for l in LENGTHS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: (job, run_sweep(*job, models)), jobs))

    tables = {}
    for (corner, device, _), rows in results:
        tables.setdefault((corner, device), []).extend(rows)
    for (corner, device), rows in tables.items():
        path = Path(args.out) / corner / f"{device}.csv"
        path.parent.mkdir(parents=True, exist_ok=True)
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=FIELDS)
            writer.writeheader()
            for row in rows:
                writer.writerow({k: f"{row[k]:.6g}" for k in FIELDS})
        print(f"wrote {path} ({len(rows)} points)")


if __name__ == "__main__":
    main()
