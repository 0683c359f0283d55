# ==============================================================================
# untrimmed.py : output error and drift at the reset code
# ==============================================================================

from benches.copy_ratio import (SINKS, VREF, check_state, load_plots, needed_code, output_current, plot_code,
                                search_range)
from measure import report
from measure.signals import MeasureError

NOMINAL_RBIAS = 60e3
RBIAS_VALUES = {"code_48k": 48e3, "code_60k": 60e3, "code_72k": 72e3}
SPAN_K = 105


# ==============================================================================
# Figures
# ==============================================================================

def drift(cold, room, hot):
    if not room > 0:
        raise MeasureError(f"the sink carries {room:g} A at 27 C")
    return 100 * (hot - cold) / room


def trimmed_code(master):
    # ngspice rounds with floor(x + 0.5)
    range_bit = search_range(master, NOMINAL_RBIAS)
    return min(127, int(needed_code(master, NOMINAL_RBIAS) * (1 + range_bit) + 0.5)), range_bit


def drift_after_trim(cold, hot):
    # The trim puts the output on its target at the corner's own temperature
    return 100 * (hot - cold) / (VREF / NOMINAL_RBIAS) / SPAN_K


def main():
    plots = load_plots("untrimmed.raw", 8)
    corner_plot, master_plot, cold_plot, room_plot, hot_plot = plots[:5]
    trimmed_plots = plots[5:]

    reset_code = plot_code(corner_plot)
    if reset_code in (0, 64):
        raise MeasureError(f"plot 0 ran code {reset_code}, which cannot be the reset code")
    check_state(corner_plot, 0, reset_code)
    check_state(master_plot, 1, 64)
    for index, plot in enumerate((cold_plot, room_plot, hot_plot), start=2):
        check_state(plot, index, reset_code)

    untrimmed = output_current(corner_plot, SINKS[0])
    master = output_current(master_plot, SINKS[0])
    report.figure("error_pct", 100 * (untrimmed / (VREF / NOMINAL_RBIAS) - 1))
    report.figure("drift_pct", drift(*(output_current(plot, SINKS[0]) for plot in (cold_plot, room_plot, hot_plot))))

    code, range_bit = trimmed_code(master)
    for index, plot in enumerate(trimmed_plots, start=5):
        check_state(plot, index, code, range_bit=range_bit)
    cold, _, hot = (output_current(plot, SINKS[0]) for plot in trimmed_plots)
    report.figure("trimmed_code", code)
    report.figure("drift_after_trim_pct_per_k", drift_after_trim(cold, hot))
    for name, rbias in RBIAS_VALUES.items():
        report.figure(name, round(needed_code(master, rbias), 2))
    report.figure("i0_ua", master * 1e6)
    report.figure("trimmed_range", range_bit)


if __name__ == "__main__":
    report.run(main)
