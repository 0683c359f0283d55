# ==============================================================================
# knee.py : sink and source compliance at the trimmed code
# ==============================================================================

import os

from benches.copy_ratio import SINKS, SOURCES, check_state, check_trimmed, load_plots, output_current
from measure import report
from measure.signals import MeasureError, first_crossing, value_at

COMPLIANCE = 0.35
SWEEP_SPAN = 0.6
SWEEP = (40e-6, 100e-6)
BAND = 0.01
DEFAULT_RBIAS = 60e3


# ==============================================================================
# Knee
# ==============================================================================

# The knee is the output voltage (for a source, the headroom from VDDA) at
# which the current, swept down from 0.6 V, first leaves a band of 1% around
# its value at 0.6 V, so the output stays within 1% everywhere above it.

def knee_voltage(plot, current_name, voltage):
    time = plot.time
    start, stop = SWEEP[0], min(SWEEP[1], time[-1])
    for at, expected in ((start, SWEEP_SPAN), (stop, 0.0)):
        found = value_at(time, voltage, at)
        if abs(found - expected) > 1e-3:
            raise MeasureError(f"{current_name} sees {found:.4g} V at {at * 1e6:g} us where the "
                               f"sweep gives {expected:g} V")

    reference = output_current(plot, current_name, at=start)
    current = -plot.vector(current_name)
    deviation = abs(current / reference - 1)
    try:
        leaves = first_crossing(time, deviation, BAND, "rise", after=start)
    except MeasureError:
        raise MeasureError(f"{current_name} never leaves its 1% band during the sweep") from None
    return value_at(time, voltage, leaves)


# ==============================================================================
# Figures
# ==============================================================================

def main():
    master_plot, sink_plot, source_plot = load_plots("knee.raw", 3)

    # signoff names the row's RBIAS, and the deck's own default holds otherwise
    rbias = float(os.environ.get("SIGNOFF_RBIAS", DEFAULT_RBIAS))

    check_state(master_plot, 0, 64)
    master = output_current(master_plot, SINKS[1])
    check_trimmed(sink_plot, 1, master, rbias)
    check_trimmed(source_plot, 2, master, rbias)

    sink_knee = knee_voltage(sink_plot, SINKS[0], sink_plot.vector("v(snk0)"))
    headroom = source_plot.vector("v(vdda)") - source_plot.vector("v(src0)")
    source_knee = knee_voltage(source_plot, SOURCES[0], headroom)

    report.figure("sink_knee_v", sink_knee)
    report.figure("source_knee_v", source_knee)
    report.figure("sink_margin_v", COMPLIANCE - sink_knee)
    report.figure("source_margin_v", COMPLIANCE - source_knee)


if __name__ == "__main__":
    report.run(main)
