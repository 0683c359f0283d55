#!/usr/bin/env python3
# ==============================================================================
# plots.py : generates the datasheet PNGs from a sign-off run
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches.fullchip import CODE_BITS, deck_parameter
from benches.supply import HIGH_END, LOW_END, STEP_START, WINDOW
from measure import read_raw, signals
from measure.signals import MeasureError

DEFAULT_RUN = ROOT / "build" / "signoff" / "selbias"
DEFAULT_CROSSINGS = ROOT / "build" / "signoff" / "crossings"
DEFAULT_OUT = ROOT / "doc"
CORNERS = ("tt", "slow", "fast")
RBIAS_VALUES = (48e3, 60e3, 72e3)
VREF = 0.6
TARGET_UA = 1e6 * VREF / 60e3

# 600 by 400 pixels
SIZE = (6.0, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
RUN_NAME = None


# ==============================================================================
# Run folders
# ==============================================================================

def bench_folder(run, bench, case):
    folder = run / "spec" / bench / case
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing, so the sign-off run has no {bench} result at {case}")
    return folder


DRAWN = ("trim_array", "ref_legs", "bank_mirror", "comparator_core")


def netlist_label(folder):
    # signoff heads each block in cells.spice, and an extracted block says so
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells} is missing, so the netlist of the run is unknown")
    text = cells.read_text()
    drawn = [leaf for leaf in DRAWN if re.search(rf"^\* {leaf}, extracted", text, re.MULTILINE)]
    if not drawn:
        return "schematic"
    if len(drawn) == len(DRAWN):
        return "schematic, extracted core"
    names = [name.replace("_", " ") for name in drawn]
    return "schematic, extracted " + " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def post_figures(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    values = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise MeasureError(f"{log}: line cannot be parsed: '{line}'")
        values[name.strip()] = float(value)
    return values


def post_figure(folder, name):
    values = post_figures(folder)
    if name not in values:
        raise MeasureError(f"{folder / 'post.log'} holds no {name}")
    return values[name]


def source_name(run):
    # Every curve is marked as made by this script, with the run it read
    return f"doc/plots.py, {RUN_NAME or 'sign-off run ' + run.name}"


def rbias_case(corner, rbias):
    return f"{corner}_rbias_{rbias:.1f}"


# ==============================================================================
# Figures
# ==============================================================================

def new_figure(title, source):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    figure.suptitle(title, fontsize=11)
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.4")
    return figure, axes


def save(figure, path):
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"wrote {path}: {path.stat().st_size / 1024:.0f} kB")


def code_trace(plot, vddd):
    code = np.zeros(plot.points, dtype=int)
    for bit in range(CODE_BITS):
        code += (plot.vector(f"v(l_code{bit})") > 0.5 * vddd).astype(int) << bit
    return code


# ==============================================================================
# Calibration waveform
# ==============================================================================

def plot_calibration(run, out):
    folder = bench_folder(run, "powerup", rbias_case("tt", 60e3))
    plot = read_raw(folder / "powerup.raw").last
    vddd = deck_parameter(folder, "vddd")
    time = plot.time * 1e6
    ready = signals.first_crossing(plot.time, plot.vector("v(l_ready)"), 0.5 * vddd, "rise") * 1e6
    shown = time <= ready + 5

    figure, pin_axes = new_figure("Power-up calibration, tt, RBIAS 60 kOhm",
                                  f"{source_name(run)}, powerup bench, {netlist_label(folder)}")
    pin_axes.plot(time[shown], plot.vector("v(rbias)")[shown], color="tab:blue", label="RBIAS pin")
    pin_axes.axhline(VREF, color="tab:blue", linestyle=":", linewidth=1, label="VREF")
    pin_axes.set_xlabel("time (us)")
    pin_axes.set_ylabel("RBIAS pin (V)", color="tab:blue")
    pin_axes.set_ylim(0, 1.3)

    code_axes = pin_axes.twinx()
    code_axes.step(time[shown], code_trace(plot, vddd)[shown], where="post", color="tab:orange", label="code")
    code_axes.set_ylabel("code", color="tab:orange")
    code_axes.set_ylim(0, 130)
    pin_axes.axvline(ready, color="0.5", linestyle="--", linewidth=1)
    pin_axes.text(ready, 1.25, " READY", fontsize=8, color="0.4", va="top")

    lines = pin_axes.get_legend_handles_labels()
    codes = code_axes.get_legend_handles_labels()
    pin_axes.legend(lines[0] + codes[0], lines[1] + codes[1], loc="upper left", fontsize=8)
    save(figure, out / "calibration.png")


# ==============================================================================
# Trimmed and untrimmed error
# ==============================================================================

def plot_trim_error(run, out):
    # The untrimmed outputs do not see RBIAS, so the error at each resistor
    # follows from the one current at the reset code.
    untrimmed = {}
    trimmed = {}
    labels = set()
    for corner in CORNERS:
        folder = bench_folder(run, "untrimmed", corner)
        labels.add(netlist_label(folder))
        current = 1 + post_figure(folder, "error_pct") / 100
        untrimmed[corner] = [100 * (current * rbias / 60e3 - 1) for rbias in RBIAS_VALUES]
        trimmed[corner] = []
        for rbias in RBIAS_VALUES:
            folder = bench_folder(run, "powerup", rbias_case(corner, rbias))
            labels.add(netlist_label(folder))
            trimmed[corner].append(post_figure(folder, "error_signed_pct"))

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    figure.suptitle("Output error before and after calibration", fontsize=11)
    figure.text(0.99, 0.01, f"{source_name(run)}, untrimmed and powerup benches, {', '.join(sorted(labels))}",
                ha="right", va="bottom", fontsize=7, color="0.4")
    positions = np.arange(len(CORNERS))
    width = 0.25
    for axes, values, title in ((left, untrimmed, "untrimmed, reset code"), (right, trimmed, "trimmed")):
        for index, rbias in enumerate(RBIAS_VALUES):
            heights = [values[corner][index] for corner in CORNERS]
            axes.bar(positions + (index - 1) * width, heights, width, label=f"{rbias / 1e3:.0f} kOhm")
        axes.axhline(0, color="0.3", linewidth=0.8)
        axes.set_xticks(positions, CORNERS)
        axes.set_title(title, fontsize=9)
        axes.set_ylabel("error against 0.6 V/RBIAS (%)")
    right.legend(fontsize=8)
    save(figure, out / "trim_error.png")


# ==============================================================================
# Wake settling
# ==============================================================================

def worst_row(run, row):
    values = run / "spec" / "values.csv"
    if not values.is_file():
        raise MeasureError(f"{values} is missing, so the run's rows are unknown")
    rows = [line.split(",") for line in values.read_text().splitlines()[1:]]
    found = [(float(value), where) for name, where, value, *_ in rows if name == row]
    if not found:
        raise MeasureError(f"{values} holds no {row} row")
    return max(found)[1]


def draw_wake(run, out, corner, file_name):
    folder = bench_folder(run, "wake", corner)
    plot = read_raw(folder / "wake.raw").last
    vddd = deck_parameter(folder, "vddd")
    wake = signals.first_crossing(plot.time, plot.vector("v(sleep_src)"), 0.5 * vddd, "fall")
    time = (plot.time - wake) * 1e6
    shown = time >= -2

    figure, axes = new_figure(f"Wake from sleep with the code held, {corner}, RBIAS 60 kOhm",
                              f"{source_name(run)}, wake bench, {netlist_label(folder)}")
    groups = (("sinks ISNK0 to ISNK3", ("vsnk0", "vsnk1", "vsnk2", "vsnk3"), "tab:blue"),
              ("sources ISRC0, ISRC1", ("vsrc0", "vsrc1"), "tab:orange"))
    for label, names, colour in groups:
        for index, name in enumerate(names):
            current = -plot.vector(f"i({name})") * 1e6
            axes.plot(time[shown], current[shown], color=colour, linewidth=1, label=label if index == 0 else None)
    for bound in (0.98, 1.02):
        axes.axhline(TARGET_UA * bound, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("time after SLEEP falls (us)")
    axes.set_ylabel("output current (uA)")
    axes.legend(loc="lower right", fontsize=8)
    save(figure, out / file_name)


def plot_wake(run, out):
    draw_wake(run, out, "tt", "wake.png")


def plot_wake_crossing(run, out):
    # The crossing with the largest overshoot, from the crossings run
    draw_wake(run, out, worst_row(run, "wake_overshoot"), "wake_crossing.png")


# ==============================================================================
# Output current against supply
# ==============================================================================

def plot_supply(run, out):
    windows = ((STEP_START - WINDOW, STEP_START), (LOW_END - WINDOW, LOW_END), (HIGH_END - WINDOW, HIGH_END))
    outputs = (("vsnk0", "-", "ISNK0"), ("vsrc0", "--", "ISRC0"))
    labels = set()
    curves = []
    for corner in CORNERS:
        folder = bench_folder(run, "supply", corner)
        labels.add(netlist_label(folder))
        plot = read_raw(folder / "supply.raw").last
        t = plot.time
        supply = np.array([signals.mean_between(t, plot.vector("v(vdda)"), *window) for window in windows])
        order = np.argsort(supply)
        for name, style, label in outputs:
            current = np.array([-signals.mean_between(t, plot.vector(f"i({name})"), *window) for window in windows])
            curves.append((supply[order], current[order] * 1e6, style, corner, f"{label}, {corner}"))

    figure, axes = new_figure("Output current against supply after calibration, RBIAS 60 kOhm",
                              f"{source_name(run)}, supply bench, {', '.join(sorted(labels))}")
    for supply, current, style, corner, label in curves:
        axes.plot(supply, current, style, marker="o", markersize=4, color=COLOURS[corner], label=label)
    axes.axhline(TARGET_UA, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("VDDA (V)")
    axes.set_ylabel("output current (uA)")
    axes.legend(fontsize=7, ncol=3, loc="lower center")
    save(figure, out / "supply.png")


# ==============================================================================
# Main
# ==============================================================================

PLOTS = (plot_calibration, plot_trim_error, plot_wake, plot_supply)


def main():
    parser = argparse.ArgumentParser(description="Datasheet PNG curves from a finished sign-off run")
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN, help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="folder for the PNG files")
    parser.add_argument("--name", help="name of the run on the curves, by default its folder")
    parser.add_argument("--crossings", type=Path, default=DEFAULT_CROSSINGS,
                        help="sign-off run folder of the crossings configuration")
    arguments = parser.parse_args()

    global RUN_NAME
    RUN_NAME = arguments.name

    run = arguments.run.resolve()
    if not run.is_dir():
        sys.exit(f"plots: sign-off run folder {run} does not exist")
    arguments.out.mkdir(parents=True, exist_ok=True)
    crossings = arguments.crossings.resolve()
    if not crossings.is_dir():
        sys.exit(f"plots: crossings run folder {crossings} does not exist")
    try:
        for plot in PLOTS:
            plot(run, arguments.out)
        plot_wake_crossing(crossings, arguments.out)
    except MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
