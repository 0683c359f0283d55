# ==============================================================================
# test_merge_fingers.py : known answers of the finger merge
# ==============================================================================

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, load

CASE = CASES / "merge_fingers.spice"

merge_fingers = load("merge_fingers", "layout/merge_fingers.py")
MERGED, COUNTS = merge_fingers.merge(CASE.read_text())


def devices(text):
    found = []
    for line in merge_fingers.logical_lines(text):
        device = merge_fingers.parse_mos(line) if line.startswith("X") else None
        if device is None:
            continue
        parameters = {key: merge_fingers.number(value) for key, value in device.parameters.items()}
        drain, gate, source, bulk = line.split()[1:5]
        # Junctions by net, so that the device's orientation does not matter
        parameters["area"] = {drain: parameters["ad"], source: parameters["as"]}
        parameters["perimeter"] = {drain: parameters["pd"], source: parameters["ps"]}
        found.append(((gate, bulk, frozenset((drain, source)), device.model), parameters))
    return found


def find(gate, bulk, channel, model, length):
    matches = [parameters for (key, parameters) in devices(MERGED)
               if key == (gate, bulk, frozenset(channel), model) and parameters["l"] == pytest.approx(length)]
    assert len(matches) == 1
    return matches[0]


def capacitors(text):
    found = {}
    for line in merge_fingers.logical_lines(text):
        if line.startswith("C"):
            _, positive, negative, value = line.split()
            pair = frozenset((positive, negative))
            found[pair] = found.get(pair, 0.0) + merge_fingers.number(value)
    return found


# ==============================================================================
# Counts and lines kept
# ==============================================================================

def test_counts():
    assert COUNTS == {"devices": 11, "dummies": 2, "merged": 6, "capacitors": 3}
    assert len(devices(MERGED)) == 6


def test_ports_and_other_lines_kept():
    lines = MERGED.splitlines()
    assert ".subckt case VDD VSS IN OUT BIAS" in lines
    assert "X11 IN mid VSS rhigh l=10u w=1u b=0" in lines
    assert lines[-1] == ".ends case"


# ==============================================================================
# Merged fingers
# ==============================================================================

def test_mirrored_fingers_merge_with_their_junctions():
    device = find("IN", "VSS", ("OUT", "mid"), "sg13_lv_nmos", 0.5e-6)
    assert device["ng"] == 3
    assert device["w"] == pytest.approx(3e-6)
    assert device["area"]["OUT"] == pytest.approx(1.5e-12)
    assert device["area"]["mid"] == pytest.approx(0.9e-12)
    assert device["perimeter"]["OUT"] == pytest.approx(9e-6)
    assert device["perimeter"]["mid"] == pytest.approx(6e-6)


def test_zero_source_area_takes_kit_defaults():
    # The kit computes 2u x 0.34u and 2 (2u + 0.34u) for each finger with as=0
    device = find("BIAS", "VSS", ("mid", "VSS"), "sg13_lv_nmos", 1e-6)
    assert device["ng"] == 2
    assert device["w"] == pytest.approx(4e-6)
    for net in ("mid", "VSS"):
        assert device["area"][net] == pytest.approx(1.36e-12)
        assert device["perimeter"][net] == pytest.approx(9.36e-6)


def test_other_length_or_finger_width_stays_apart():
    device = find("IN", "VSS", ("OUT", "mid"), "sg13_lv_nmos", 1e-6)
    assert device["ng"] == 1
    assert device["w"] == pytest.approx(1e-6)
    widths = sorted(parameters["w"] for (key, parameters) in devices(MERGED)
                    if key == ("BIAS", "VDD", frozenset(("VDD", "OUT")), "sg13_lv_pmos"))
    assert widths == pytest.approx([1e-6, 2e-6])


def test_only_fully_shorted_dummies_dropped():
    assert not [line for line in MERGED.splitlines() if line.startswith(("X3 ", "X9 "))]
    device = find("BIAS", "VSS", ("BIAS",), "sg13_lv_nmos", 2e-6)
    assert device["ng"] == 1


def test_capacitance_kept():
    merged = capacitors(MERGED)
    assert merged[frozenset(("OUT", "VSS"))] == pytest.approx(3e-15)
    assert merged[frozenset(("IN", "OUT"))] == pytest.approx(0.5e-15)
    assert sum(merged.values()) == pytest.approx(sum(capacitors(CASE.read_text()).values()))


# ==============================================================================
# Same currents in the kit's models
# ==============================================================================
# Both netlists see the same ramps on every port, and the drain ramp charges
# the junctions. The kit's model puts slightly more gate charge on ng fingers
# of one device than on the same fingers drawn apart (about 2% of a gate's
# charging current), so the transient currents are compared to 2% of the
# largest and the settled currents to 1e-6.

PORTS = ["VDD", "VSS", "IN", "OUT", "BIAS"]
SOURCES = {
    "VDD":  "PWL(0 0 1n 1.2)",
    "VSS":  "0",
    "IN":   "PWL(0 0 1n 0.9)",
    "OUT":  "PWL(0 0 0.5n 0 1n 0.6 1.5n 0.2)",
    "BIAS": "PWL(0 0 1n 0.7)",
}
TRANSIENT_TOLERANCE = 0.02
SETTLED_TOLERANCE = 1e-6


def simulation_deck(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    lines = [
        "merge_fingers: original and merged case side by side",
        f".lib {kit}/models/cornerMOSlv.lib mos_tt",
        f".lib {kit}/models/cornerRES.lib res_typ",
        CASE.read_text(),
        MERGED.replace(".subckt case ", ".subckt merged ").replace(".ends case", ".ends merged"),
    ]
    for copy, cell in (("a", "case"), ("b", "merged")):
        lines += [f"V{copy}_{port} {copy}_{port} 0 {SOURCES[port]}" for port in PORTS]
        lines.append(f"X{copy} {' '.join(f'{copy}_{port}' for port in PORTS)} {cell}")
    vectors = " ".join(f"i(v{copy}_{port})" for copy in "ab" for port in PORTS)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 5p 20n",
        f"wrdata currents.txt {vectors}",
        ".endc",
        ".end",
    ]
    (folder / "case.sp").write_text("\n".join(lines) + "\n")


def test_port_currents_match(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kits"
    simulation_deck(tmp_path)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0, result.stdout + result.stderr

    columns = np.loadtxt(tmp_path / "currents.txt", skiprows=1, ndmin=2)
    original = columns[:, 1:1 + len(PORTS)]
    merged = columns[:, 1 + len(PORTS):]
    scale = np.abs(original).max()
    assert scale > 1e-6
    assert np.abs(merged - original).max() < TRANSIENT_TOLERANCE * scale
    assert np.abs(merged[-1] - original[-1]).max() < SETTLED_TOLERANCE * scale
