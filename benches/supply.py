# ==============================================================================
# supply.py : supply sensitivity of the trimmed outputs
# ==============================================================================

from measure import raw, report, signals
from measure.signals import MeasureError

from .fullchip import OUTPUTS, code_at, deck_parameter, logic_level, output_currents, ready_time

RAW_NAME = "supply.raw"

# Hold windows, as in supply.sp, each measured over its last 2 us
LOW_END = 67e-6
HIGH_END = 79e-6
STEP_START = 55e-6
WINDOW = 2e-6


def main():
    folder = report.run_dir()
    plot = raw.read_raw(folder / RAW_NAME).last
    vddd = deck_parameter(folder, "vddd")
    t = plot.time

    ready = ready_time(plot, vddd)
    if ready > STEP_START:
        raise MeasureError(f"calibration ends at {ready * 1e6:.1f} us, after the supply steps begin")
    for instant in (LOW_END, HIGH_END):
        if not logic_level(t, plot.vector("v(l_rstn)"), instant, vddd):
            raise MeasureError(f"reset is asserted at {instant * 1e6:.1f} us, during a supply step")
    if code_at(plot, LOW_END, vddd) != code_at(plot, HIGH_END, vddd):
        raise MeasureError("the code moved between the supply steps")

    vlow = signals.mean_between(t, plot.vector("v(vdda)"), LOW_END - WINDOW, LOW_END)
    vhigh = signals.mean_between(t, plot.vector("v(vdda)"), HIGH_END - WINDOW, HIGH_END)
    low = output_currents(plot, LOW_END - WINDOW, LOW_END)
    high = output_currents(plot, HIGH_END - WINDOW, HIGH_END)

    sensitivity = {name: 100.0 * (high[name] - low[name]) / (0.5 * (high[name] + low[name])) / (vhigh - vlow)
                   for name in OUTPUTS}
    _, worst = signals.worst(sensitivity)
    report.figure("sens_pct_per_v", abs(worst))
    report.figure("sens_signed_pct_per_v", worst)


if __name__ == "__main__":
    report.run(main)
