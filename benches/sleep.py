# ==============================================================================
# sleep.py : analog supply current asleep
# ==============================================================================

from measure import raw, report, signals
from measure.signals import MeasureError

from .fullchip import deck_parameter, logic_level, ready_time

RAW_NAME = "sleep.raw"
WINDOW = 5e-6


def main():
    folder = report.run_dir()
    plot = raw.read_raw(folder / RAW_NAME).last
    vddd = deck_parameter(folder, "vddd")
    t = plot.time

    t1 = t[-1]
    t0 = t1 - WINDOW
    ready = ready_time(plot, vddd)
    if ready > t0:
        raise MeasureError(f"calibration ends at {ready * 1e6:.1f} us, inside the sleep window")
    for instant in (t0, t1):
        if not logic_level(t, plot.vector("v(l_pd)"), instant, vddd):
            raise MeasureError(f"the core is not powered down at {instant * 1e6:.1f} us")

    current = -signals.mean_between(t, plot.vector("i(vdda)"), t0, t1)
    report.figure("idd_na", current * 1e9)


if __name__ == "__main__":
    report.run(main)
