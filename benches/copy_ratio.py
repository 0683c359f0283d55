# ==============================================================================
# copy_ratio.py : output to calibration copy ratio at trimmed codes
# ==============================================================================

from measure import read_raw, report
from measure.signals import MeasureError, value_at, worst

VREF = 0.6
TOP_CODE = 127
RANGE_CODE = 40
SINKS = ("i(vsnk0)", "i(vsnk1)", "i(vsnk2)", "i(vsnk3)")
SOURCES = ("i(vsrc0)", "i(vsrc1)")
CAL = "i(vcal)"

# Settled means within 0.01% of the last value over the last 10 us
SETTLE_WINDOW = 10e-6
SETTLE_TOLERANCE = 1e-4
SETTLE_FLOOR = 1e-12


# ==============================================================================
# Plots and states
# ==============================================================================

def load_plots(name, count):
    raw = read_raw(report.run_dir() / name)
    if len(raw.plots) != count:
        raise MeasureError(f"{raw.path} holds {len(raw.plots)} plots where the control block "
                           f"writes {count}")
    return raw.plots


def settled(plot, name, at=None):
    time = plot.time
    trace = plot.vector(name)
    at = time[-1] if at is None else at
    final = value_at(time, trace, at)
    earlier = value_at(time, trace, at - SETTLE_WINDOW)
    if abs(final - earlier) > max(SETTLE_TOLERANCE * abs(final), SETTLE_FLOOR):
        raise MeasureError(f"{name} is not settled at {at * 1e6:g} us: it moved from "
                           f"{earlier:.6g} to {final:.6g} over the last "
                           f"{SETTLE_WINDOW * 1e6:g} us")
    return final


def output_current(plot, name, at=None):
    # The sinks and sources drive their load sources from the minus terminal
    current = settled(plot, name, at)
    return current if name == CAL else -current


def plot_code(plot):
    supply = plot.vector("v(vdda)")[-1]
    code = 0
    for bit in range(7):
        if plot.vector(f"v(code_n{bit})")[-1] < supply / 2:
            code += 1 << bit
    return code


def halfen_on(plot):
    return bool(plot.vector("v(halfen)")[-1] > plot.vector("v(vdda)")[-1] / 2)


def plot_range(plot):
    return int(plot.vector("v(range)")[-1] > plot.vector("v(vdda)")[-1] / 2)


def check_state(plot, index, code, halfen=False, range_bit=0):
    found = (plot_code(plot), halfen_on(plot), plot_range(plot))
    if found != (code, halfen, range_bit):
        raise MeasureError(f"plot {index} ran code {found[0]} with HALFEN {'on' if found[1] else 'off'} "
                           f"and RANGE {found[2]}, expected code {code} with HALFEN "
                           f"{'on' if halfen else 'off'} and RANGE {range_bit}")


# ==============================================================================
# Codes
# ==============================================================================

def needed_code(master, rbias):
    if not master > 0:
        raise MeasureError(f"the sink current at code 64 is {master:g} A, so the reference did not start")
    return 64 * VREF / (rbias * master)


def search_range(master, rbias):
    # The search sets RANGE where full gain would need a code below 40
    return int(needed_code(master, rbias) < RANGE_CODE)


def check_trimmed(plot, index, master, rbias, step=0, halfen=False):
    # ngspice rounds the same value, printed to fewer digits
    range_bit = search_range(master, rbias)
    exact = needed_code(master, rbias) * (1 + range_bit)
    if not 0.5 <= exact < TOP_CODE + 0.5 - step:
        raise MeasureError(f"{rbias / 1e3:g} kohm needs code {exact:.2f}"
                           f"{f' plus {step}' if step else ''}, outside the DAC's 1 to {TOP_CODE}")
    code = plot_code(plot) - step
    if abs(code - exact) > 0.5 + 1e-6:
        raise MeasureError(f"plot {index} ran code {code + step}, but {rbias / 1e3:g} kohm needs "
                           f"{exact:.2f}{f' plus {step}' if step else ''}")
    check_state(plot, index, code + step, halfen, range_bit)
    return code


# ==============================================================================
# Ratios
# ==============================================================================

def ratio_errors(states, names):
    errors = {}
    for label, plot in states.items():
        cal = output_current(plot, CAL)
        for name in names:
            errors[f"{name} at {label}"] = 100 * (output_current(plot, name) / cal - 1)
    return errors


def worst_ratio(states, names):
    return worst(ratio_errors(states, names))[1]


def half_lsb_step(trimmed, halved, stepped):
    step = output_current(stepped, SINKS[0]) - output_current(trimmed, SINKS[0])
    if not step > 0:
        raise MeasureError(f"one code up changes the sink by {step:g} A")
    return (output_current(trimmed, CAL) - output_current(halved, CAL)) / step


# ==============================================================================
# Figures
# ==============================================================================

def main():
    master_plot, plot_48k, plot_72k, halved, stepped = load_plots("copy_ratio.raw", 5)

    check_state(master_plot, 0, 64)
    master = output_current(master_plot, SINKS[0])
    report.figure("needed_48k", round(needed_code(master, 48e3), 2))
    report.figure("needed_72k", round(needed_code(master, 72e3), 2))
    code_48k = check_trimmed(plot_48k, 1, master, 48e3)
    code_72k = check_trimmed(plot_72k, 2, master, 72e3)
    check_trimmed(halved, 3, master, 72e3, halfen=True)
    check_trimmed(stepped, 4, master, 72e3, step=1)

    states = {"48 kohm": plot_48k, "72 kohm": plot_72k}
    report.figure("sink_pct", worst_ratio(states, SINKS))
    report.figure("source_pct", worst_ratio(states, SOURCES))
    report.figure("code_48k", code_48k)
    report.figure("code_72k", code_72k)
    report.figure("half_lsb_step", half_lsb_step(plot_72k, halved, stepped))
    report.figure("range_48k", search_range(master, 48e3))
    report.figure("range_72k", search_range(master, 72e3))


if __name__ == "__main__":
    report.run(main)
