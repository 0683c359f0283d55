# ==============================================================================
# gmid.py : lookup of the extracted gm/ID tables
# ==============================================================================
"""lookup("tt", "nmos", 4.0, 25, "id_w") returns ID/W in A/um at gm/ID = 25 V^-1.

Fields: vgs, id_w (A/um), gds/id via va (V), cgg per um (F/um), ft (Hz), vth.
Lengths are the ones extracted; other lengths are an error, not an estimate.
"""

import csv
from functools import lru_cache
from pathlib import Path

import numpy as np

TABLE_ROOT = Path(__file__).resolve().parent.parent / "build" / "gmid"
WIDTH_UM = 2.0


@lru_cache(maxsize=None)
def _table(corner, device):
    path = TABLE_ROOT / corner / f"{device}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} missing: run 'make tables' first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    data = {}
    for row in rows:
        data.setdefault(float(row["l_um"]), []).append({k: float(v) for k, v in row.items()})
    return data


def lengths(corner="tt", device="nmos"):
    return sorted(_table(corner, device))


def lookup(corner, device, l_um, gm_id, field):
    data = _table(corner, device)
    if l_um not in data:
        raise KeyError(f"L = {l_um} um not extracted for {device} at {corner}")
    rows = data[l_um]
    curve = np.array([r["gm_id"] for r in rows])
    values = np.array([r[field] for r in rows])
    # keep the branch above the weak-inversion peak, where gm/ID falls with VGS
    peak = int(np.argmax(curve))
    curve, values = curve[peak:], values[peak:]
    if not curve[-1] <= gm_id <= curve[0]:
        raise ValueError(f"gm/ID {gm_id} outside {curve[-1]:.1f} to {curve[0]:.1f} for {device} L={l_um} at {corner}")
    if field == "cgg":
        values = values / WIDTH_UM
    return float(np.interp(gm_id, curve[::-1], values[::-1]))


def width_for(corner, device, l_um, gm_id, current):
    """Width in um that carries current (A) at gm_id."""
    return current / lookup(corner, device, l_um, gm_id, "id_w")
