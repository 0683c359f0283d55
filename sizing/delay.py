#!/usr/bin/env python3
# ==============================================================================
# delay.py : inverter and latch delay tables of sg13_lv devices
# ==============================================================================
"""Writes build/delay/CORNER/inverter.csv and latch.csv from the kit's models.

Usage: python3 sizing/delay.py [--out build/delay] [--jobs N]
"""

import argparse
import csv
import math
import os
import shutil
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sizing"))

from diffusion import junctions                                       # noqa: E402
from extract import model_dir                                         # noqa: E402
from measure.raw import read_raw                                      # noqa: E402
from measure.signals import MeasureError, crossings, first_crossing   # noqa: E402

LIMITS = ROOT / "signoff" / "selbias.limits.toml"

# ------------------------------------------------------------------------------
# Inverter sweep
# ------------------------------------------------------------------------------
# Each style is a PMOS width ratio and length used by the project's inverters:
# the interface inverter (1.6, 0.2 um), the comparator's buffers (2, 0.5 um),
# and the two stages of the POR output buffer (1, 0.5 um and 2, 0.13 um).

STYLES      = [(1.6, 0.2), (2.0, 0.5), (1.0, 0.5), (2.0, 0.13)]
NMOS_WIDTHS = [0.15, 0.3, 0.5, 0.6, 0.8, 1.2, 2.0]
LOADS       = [1, 2, 5, 10, 20, 50, 100, 200]
NMOS_LENGTH = 0.13
INPUT_RAMP  = 50e-12      # s, 0 to 100 %, an ideal source
HALF_PERIOD = 40e-9
FIRST_EDGE  = 1e-9
INVERTER_STEP = 2e-12

INVERTER_FIELDS = ["wn_um", "wp_um", "lp_um", "load_ff", "input_ps",
                   "rise_ps", "fall_ps", "rise_slew_ps", "fall_slew_ps"]

# ------------------------------------------------------------------------------
# Latch sweep
# ------------------------------------------------------------------------------
# The pair is built like the StrongARM's regeneration stage: NMOS and PMOS of
# equal width at 0.5 um, outputs reset to VDD by 0.5 um switches, and a tail
# of twice the pair's width. One output is reset IMBALANCE below the other.
# The delay runs from the clock's midpoint to a difference of VDD/2, and tau
# follows from the delays at the two imbalances.

LATCH_WIDTHS = [0.5, 1.0, 2.0, 4.0]
LATCH_LOADS  = [2, 5, 10, 20]
LATCH_LENGTH = 0.5
RESET_WIDTH  = 0.5
IMBALANCES   = [1e-3, 1e-4]
CLOCK_RAMP   = 20e-12
LATCH_STOP   = 10e-9
LATCH_STEP   = 2e-12

LATCH_FIELDS = ["w_um", "load_ff", "delay_1mv_ps", "delay_100uv_ps", "tau_ps"]

JOBS_MAX = 8     # one ngspice thread a job; the machine has 8 cores


def corners():
    with LIMITS.open("rb") as handle:
        limits = tomllib.load(handle)
    table = {}
    for corner in limits.get("corner", []):
        table[corner["name"]] = {"lib": f"mos_{corner['process']}", "temp": corner["temp"],
                                 "vdd": corner["vdd"]}
    if set(table) != {"tt", "slow", "fast"}:
        sys.exit(f"delay.py: {LIMITS} gives corners {sorted(table)}, not tt, slow and fast")
    return table


# ==============================================================================
# Measurement
# ==============================================================================

def edge_delay(time, source, output, supply, edge, after=None):
    """Delay and 10-90 % transition of an inverting stage's output edge
    ("rise" or "fall") after the next opposite edge of its input."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, got {edge!r}")
    opposite = "fall" if edge == "rise" else "rise"
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    half = supply / 2
    low, high = 0.1 * supply, 0.9 * supply

    # Input edge
    # The window opens where the input leaves its rail, since a light load can
    # cross the midpoint before the input does.
    middle = first_crossing(time, source, half, opposite, after)
    leaving = crossings(time, source, high if opposite == "fall" else low, opposite)
    leaving = leaving[leaving <= middle]
    opened = leaving[-1] if len(leaving) else middle

    # Output edge
    end = first_crossing(time, output, half, edge, opened)
    wrong = crossings(time, output, half, opposite)
    if ((wrong >= opened) & (wrong < end)).any():
        raise MeasureError(f"output crosses {half:g} V the wrong way after the input edge "
                           f"at {middle:g} s")

    # Output transition
    if edge == "rise":
        near, far = low, high
    else:
        near, far = high, low
    starts = crossings(time, output, near, edge)
    starts = starts[starts <= end]
    if not len(starts):
        raise MeasureError(f"output does not start its {edge} from the rail before {end:g} s")
    finish = crossings(time, output, far, edge)
    finish = finish[finish >= end]
    if not len(finish):
        raise MeasureError(f"trace ends before the output completes its {edge} "
                           f"(last sample {time[-1]:g} s)")
    return end - middle, finish[0] - starts[-1]


def resolve_time(time, clock, winner, loser, supply, after=None):
    """Time from the clock's rising midpoint until winner leads loser by half
    the supply."""
    half = supply / 2
    start = first_crossing(time, clock, half, "rise", after)
    difference = np.asarray(winner, dtype=float) - np.asarray(loser, dtype=float)
    wrong = crossings(time, difference, -half, "fall")
    right = crossings(time, difference, half, "rise")
    wrong = wrong[wrong >= start]
    right = right[right >= start]
    if len(wrong) and (not len(right) or wrong[0] < right[0]):
        raise MeasureError(f"latch resolved against its imbalance at {wrong[0]:g} s")
    if not len(right):
        raise MeasureError(f"latch has not resolved by the end of the trace ({time[-1]:g} s)")
    return right[0] - start


# ==============================================================================
# Decks
# ==============================================================================

def device(name, drain, gate, source, bulk, model, width, length):
    area_s, area_d, perimeter_s, perimeter_d = junctions(width, 1)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width:g}u l={length:g}u ng=1 "
            f"as={area_s:.4g}p ad={area_d:.4g}p ps={perimeter_s:.4g}u pd={perimeter_d:.4g}u")


def header(title, spec, reltol):
    return [
        title,
        f".lib cornerMOSlv.lib {spec['lib']}",
        f".temp {spec['temp']}",
        f".option reltol={reltol:g} method=gear",
        f"VDD vdd 0 {spec['vdd']}",
    ]


def control(probes, stop, step):
    return [
        ".control",
        "set num_threads=1",
        f"save {' '.join(probes)}",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"write delay.raw {' '.join(probes)}",
        ".endc",
        ".end",
    ]


def inverter_cases(style):
    ratio, length = style
    return [(width, round(width * ratio, 3), length, load)
            for width in NMOS_WIDTHS for load in LOADS]


def inverter_deck(corner, spec, style):
    vdd = spec["vdd"]
    ramp = INPUT_RAMP
    lines = header(f"* inverter delay, PMOS {style[0]:g} x at {style[1]:g} um, {corner}", spec, 1e-4)
    lines.append(f"VIN in 0 PULSE(0 {vdd} {FIRST_EDGE:g} {ramp:g} {ramp:g} "
                 f"{HALF_PERIOD - ramp:g} {2 * HALF_PERIOD:g})")
    probes = ["v(in)"]
    for index, (wn, wp, lp, load) in enumerate(inverter_cases(style)):
        out = f"out{index}"
        lines.append(device(f"XP{index}", out, "in", "vdd", "vdd", "sg13_lv_pmos", wp, lp))
        lines.append(device(f"XN{index}", out, "in", "0", "0", "sg13_lv_nmos", wn, NMOS_LENGTH))
        lines.append(f"CL{index} {out} 0 {load}f")
        probes.append(f"v({out})")
    lines += control(probes, FIRST_EDGE + 2 * HALF_PERIOD, INVERTER_STEP)
    return "\n".join(lines) + "\n"


def latch_cases():
    return [(width, load, imbalance)
            for width in LATCH_WIDTHS for load in LATCH_LOADS for imbalance in IMBALANCES]


def latch_deck(corner, spec):
    vdd = spec["vdd"]
    # A 1e-4 tolerance on a 1 V node is the size of the imbalance itself
    lines = header(f"* latch delay, {corner}", spec, 1e-6)
    lines.append(f"VCLK clk 0 PULSE(0 {vdd} {FIRST_EDGE:g} {CLOCK_RAMP:g} {CLOCK_RAMP:g} "
                 f"{LATCH_STOP:g} {2 * LATCH_STOP:g})")
    probes = ["v(clk)"]
    for index, (width, load, imbalance) in enumerate(latch_cases()):
        high, low, tail, reset = f"hi{index}", f"lo{index}", f"tail{index}", f"rst{index}"
        lines.append(f"VR{index} {reset} 0 {vdd - imbalance:.9g}")
        lines += [
            device(f"XRH{index}", high, "clk", "vdd", "vdd", "sg13_lv_pmos", RESET_WIDTH, 0.13),
            device(f"XRL{index}", low, "clk", reset, "vdd", "sg13_lv_pmos", RESET_WIDTH, 0.13),
            device(f"XNH{index}", high, low, tail, "0", "sg13_lv_nmos", width, LATCH_LENGTH),
            device(f"XNL{index}", low, high, tail, "0", "sg13_lv_nmos", width, LATCH_LENGTH),
            device(f"XPH{index}", high, low, "vdd", "vdd", "sg13_lv_pmos", width, LATCH_LENGTH),
            device(f"XPL{index}", low, high, "vdd", "vdd", "sg13_lv_pmos", width, LATCH_LENGTH),
            device(f"XT{index}", tail, "clk", "0", "0", "sg13_lv_nmos", 2 * width, 0.13),
            f"CH{index} {high} 0 {load}f",
            f"CL{index} {low} 0 {load}f",
        ]
        probes += [f"v({high})", f"v({low})"]
    lines += control(probes, FIRST_EDGE + LATCH_STOP, LATCH_STEP)
    return "\n".join(lines) + "\n"


# ==============================================================================
# Runs
# ==============================================================================

def simulate(deck, label, models):
    with tempfile.TemporaryDirectory(prefix="delay_") as work:
        work = Path(work)
        shutil.copy(models / ".spiceinit", work / ".spiceinit")
        (work / "delay.sp").write_text(deck)
        env = dict(os.environ, PDK="ihp-sg13g2")
        try:
            result = subprocess.run(["ngspice", "-b", "delay.sp"], cwd=work, env=env,
                                    capture_output=True, text=True, timeout=1800)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"ngspice timed out for {label}") from None
        raw = work / "delay.raw"
        if result.returncode != 0 or not raw.exists():
            raise RuntimeError(f"ngspice failed for {label}:\n"
                               f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
        return read_raw(raw).last


def inverter_rows(corner, spec, style, models):
    plot = simulate(inverter_deck(corner, spec, style), f"inverters {style} at {corner}", models)
    time = plot.time
    source = plot.vector("v(in)")
    vdd = spec["vdd"]
    rows = []
    for index, (wn, wp, lp, load) in enumerate(inverter_cases(style)):
        output = plot.vector(f"v(out{index})")
        try:
            fall, fall_slew = edge_delay(time, source, output, vdd, "fall")
            rise, rise_slew = edge_delay(time, source, output, vdd, "rise",
                                         after=FIRST_EDGE + HALF_PERIOD / 2)
        except MeasureError as error:
            raise RuntimeError(f"{corner} inverter wn={wn}u wp={wp}u lp={lp}u "
                               f"{load} fF: {error}") from None
        rows.append({"wn_um": wn, "wp_um": wp, "lp_um": lp, "load_ff": load,
                     "input_ps": INPUT_RAMP * 1e12, "rise_ps": rise * 1e12, "fall_ps": fall * 1e12,
                     "rise_slew_ps": rise_slew * 1e12, "fall_slew_ps": fall_slew * 1e12})
    return rows


def latch_rows(corner, spec, models):
    plot = simulate(latch_deck(corner, spec), f"latches at {corner}", models)
    time = plot.time
    clock = plot.vector("v(clk)")
    delays = {}
    for index, (width, load, imbalance) in enumerate(latch_cases()):
        try:
            delays[width, load, imbalance] = resolve_time(
                time, clock, plot.vector(f"v(hi{index})"), plot.vector(f"v(lo{index})"),
                spec["vdd"])
        except MeasureError as error:
            raise RuntimeError(f"{corner} latch w={width}u {load} fF "
                               f"{imbalance * 1e3:g} mV: {error}") from None
    rows = []
    large, small = IMBALANCES
    for width in LATCH_WIDTHS:
        for load in LATCH_LOADS:
            slow_case = delays[width, load, small]
            fast_case = delays[width, load, large]
            rows.append({"w_um": width, "load_ff": load, "delay_1mv_ps": fast_case * 1e12,
                         "delay_100uv_ps": slow_case * 1e12,
                         "tau_ps": (slow_case - fast_case) / math.log(large / small) * 1e12})
    return rows


def write_table(path, fields, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{row[key]:.4g}" for key in fields})
    print(f"wrote {path} ({len(rows)} rows)")


# ==============================================================================
# All corners
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/delay")
    parser.add_argument("--jobs", type=int, default=JOBS_MAX)
    args = parser.parse_args()
    if not 1 <= args.jobs <= JOBS_MAX:
        sys.exit(f"delay.py: --jobs must lie between 1 and {JOBS_MAX}")
    models = model_dir()
    table = corners()

    jobs = [("inverter", corner, style) for corner in table for style in STYLES]
    jobs += [("latch", corner, None) for corner in table]

    def run(job):
        kind, corner, style = job
        if kind == "inverter":
            return job, inverter_rows(corner, table[corner], style, models)
        return job, latch_rows(corner, table[corner], models)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run, jobs))

    tables = {}
    for (kind, corner, _), rows in results:
        tables.setdefault((kind, corner), []).extend(rows)
    for (kind, corner), rows in tables.items():
        fields = INVERTER_FIELDS if kind == "inverter" else LATCH_FIELDS
        write_table(Path(args.out) / corner / f"{kind}.csv", fields, rows)


if __name__ == "__main__":
    main()
