# ==============================================================================
# model.py : loop model against the transistors, final codes
# ==============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import raw, report
from measure.signals import MeasureError

from . import comp_trip
from .powerup import calibration

RBIAS_VALUES = (48e3, 60e3, 72e3)
BLOCK_CODE = 64
# One simulator a worker. Each corner runs its three transistor calibrations
# side by side, so a corner takes about as long as one of them.
WORKERS = 3

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|doAnalyses:", re.IGNORECASE)


# ==============================================================================
# Decks
# ==============================================================================

def environment_file(name):
    text = os.environ.get(name)
    if not text:
        raise MeasureError(f"{name} is not set")
    path = Path(text)
    if not path.is_file():
        raise MeasureError(f"{name} names {path}, which does not exist")
    return path


def expand(text, root):
    # Includes below the project's root are copied in, so that $ROOT in them
    # (the co-simulation library's path) is replaced as well.
    lines = []
    for line in text.replace("$ROOT", str(root)).splitlines():
        match = INCLUDE.match(line)
        if match and match.group(1).startswith(str(root)):
            path = Path(match.group(1))
            if not path.is_file():
                raise MeasureError(f"included file {path} does not exist")
            lines.append(expand(path.read_text(), root))
        else:
            lines.append(line)
    return "\n".join(lines)


def write_deck(folder, bench, root, includes, parameters):
    source = root / "benches" / bench
    if not source.is_file():
        raise MeasureError(f"deck {source} does not exist")
    title, _, body = source.read_text().partition("\n")

    lines = [title]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {name} = {value:.9g}" for name, value in parameters.items()]
    lines.append(expand(body, root))

    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    return folder


# ==============================================================================
# Runs
# ==============================================================================

def simulate(folder):
    log = folder / "run.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    failures = [line for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or failures:
        detail = failures[0].strip() if failures else f"exit code {result.returncode}"
        raise MeasureError(f"ngspice failed in {folder.name}: {detail}")
    return folder


def final_code(folder, raw_name, vddd):
    plot = raw.read_raw(folder / raw_name).last
    result = calibration(plot, vddd)
    return result["code"], result["range"]


# ==============================================================================
# Model parameters
# ==============================================================================

def block_parameters(folder):
    plots = raw.read_raw(folder / "model_blocks.raw").plots
    if len(plots) != 4:
        raise MeasureError(f"block run holds {len(plots)} plots, expected 4 (half-LSB off and on, "
                           f"RANGE low and high)")
    currents = []
    for index, plot in enumerate(plots):
        supply = plot.vector("v(vdda)")[-1]
        states = (plot.vector("v(halfen)")[-1] > supply / 2, plot.vector("v(range)")[-1] > supply / 2)
        if states != (index % 2 == 1, index >= 2):
            raise MeasureError(f"block plot {index} ran HALFEN {int(states[0])} and RANGE {int(states[1])}")
        master = plot.vector("i(vmaster)")[-1]
        copy = plot.vector("i(vcal)")[-1]
        currents.append((master, copy))
    (master, copy), (_, copy_half), (master2, copy2), (_, copy2_half) = currents
    if min(master, copy, master2, copy2) <= 0:
        raise MeasureError(f"no master or copy current at code {BLOCK_CODE} ({master:g} A, {copy:g} A, "
                           f"{master2:g} A, {copy2:g} A)")
    return {
        "i0": master,
        "ratio": copy / master,
        "ihalf": copy - copy_half,
        "ratio2": copy2 / master2,
        "ihalf2": copy2 - copy2_half,
    }


# ==============================================================================
# Figures
# ==============================================================================

def code_error(model_codes, chip_codes):
    # Near the range boundary either range is valid, so the codes are compared
    # as full-gain codes, code / (1 + RANGE), in steps of the transistors' range.
    if sorted(model_codes) != sorted(chip_codes):
        raise MeasureError("model and transistor runs cover different RBIAS values")
    errors = []
    for rbias, (chip_code, chip_range) in chip_codes.items():
        model_code, model_range = model_codes[rbias]
        errors.append(abs(model_code / (1 + model_range) - chip_code / (1 + chip_range)) * (1 + chip_range))
    return max(errors)


def main():
    root = Path.cwd()
    folder = report.run_dir()
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    vddd = float(os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD") or "nan")
    if not vddd > 0:
        raise MeasureError("neither SIGNOFF_VDDD nor SIGNOFF_VDD gives the logic supply")
    osdi = root / "build" / "model" / "selbias.osdi"
    if not osdi.is_file():
        raise MeasureError(f"{osdi} is missing; make model builds it")

    blocks = write_deck(folder / "blocks", "model_blocks.sp", root, [header, netlist], {})
    comparator = write_deck(folder / "comparator", "comp_trip.sp", root, [header, netlist], {})
    chips = {rbias: write_deck(folder / f"chip_{rbias / 1e3:.0f}k", "model_chip.sp", root,
                               [header, netlist], {"rbias": rbias})
             for rbias in RBIAS_VALUES}

    # Block runs and transistor calibrations
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        block_run = pool.submit(simulate, blocks)
        comparator_run = pool.submit(simulate, comparator)
        chip_runs = {rbias: pool.submit(simulate, deck) for rbias, deck in chips.items()}

        parameters = block_parameters(block_run.result())
        offset = comp_trip.measure(comparator_run.result())["offset_mv"]
        parameters["offset"] = offset * 1e-3

        # Model calibrations
        models = {rbias: write_deck(folder / f"model_{rbias / 1e3:.0f}k", "model_loop.sp", root,
                                    [header], {**parameters, "rbias": rbias})
                  for rbias in RBIAS_VALUES}
        model_runs = {rbias: pool.submit(simulate, deck) for rbias, deck in models.items()}

        chip_codes = {rbias: final_code(run.result(), "model_chip.raw", vddd) for rbias, run in chip_runs.items()}
        model_codes = {rbias: final_code(run.result(), "model_loop.raw", vddd) for rbias, run in model_runs.items()}

    report.figure("i0_ua", parameters["i0"] * 1e6)
    report.figure("ratio", parameters["ratio"])
    report.figure("ihalf_na", parameters["ihalf"] * 1e9)
    report.figure("ratio2", parameters["ratio2"])
    report.figure("ihalf2_na", parameters["ihalf2"] * 1e9)
    report.figure("offset_mv", offset)
    for rbias in RBIAS_VALUES:
        label = f"{rbias / 1e3:.0f}k"
        report.figure(f"model_code_{label}", model_codes[rbias][0])
        report.figure(f"chip_code_{label}", chip_codes[rbias][0])
        report.figure(f"model_range_{label}", model_codes[rbias][1])
        report.figure(f"chip_range_{label}", chip_codes[rbias][1])
    report.figure("code_error_lsb", code_error(model_codes, chip_codes))


if __name__ == "__main__":
    sys.path.insert(0, str(Path.cwd()))
    report.run(main)
