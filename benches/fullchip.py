# ==============================================================================
# fullchip.py : shared readings of the whole-circuit benches
# ==============================================================================

import os

from measure import signals
from measure.signals import MeasureError

CODE_BITS = 7
SINKS = ["vsnk0", "vsnk1", "vsnk2", "vsnk3"]
SOURCES = ["vsrc0", "vsrc1"]
OUTPUTS = SINKS + SOURCES


# ==============================================================================
# Parameters of the run
# ==============================================================================

def environment_number(name):
    text = os.environ.get(name)
    if text is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number ({text!r})") from None


def deck_parameter(folder, name):
    # The run deck holds the parameter lines that signoff wrote, and the last
    # one is the value in force.
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"run deck {deck} is missing")
    value = None
    for line in deck.read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 4 and words[0].lower() == ".param" and words[1].lower() == name and words[2] == "=":
            value = words[3]
    if value is None:
        raise MeasureError(f"run deck sets no parameter {name}")
    try:
        return float(value.strip("{}"))
    except ValueError:
        raise MeasureError(f"parameter {name} is not a number ({value!r})") from None


# ==============================================================================
# Logic signals
# ==============================================================================

def logic_level(t, y, t0, vddd):
    return signals.value_at(t, y, t0) > 0.5 * vddd


def code_at(plot, t0, vddd):
    t = plot.time
    code = 0
    for bit in range(CODE_BITS):
        if logic_level(t, plot.vector(f"v(l_code{bit})"), t0, vddd):
            code |= 1 << bit
    return code


def ready_time(plot, vddd):
    return signals.first_crossing(plot.time, plot.vector("v(l_ready)"), 0.5 * vddd, "rise")


# ==============================================================================
# Outputs
# ==============================================================================

def output_currents(plot, t0, t1, names=OUTPUTS):
    # Every load source sees its output leave its positive node, so the
    # delivered current is the negative of the branch current.
    t = plot.time
    currents = {}
    for name in names:
        current = -signals.mean_between(t, plot.vector(f"i({name})"), t0, t1)
        if current <= 0:
            raise MeasureError(f"output {name} delivers no current ({current:g} A)")
        currents[name] = current
    return currents


def output_traces(plot, names=OUTPUTS):
    return {name: -plot.vector(f"i({name})") for name in names}


def peak_ratio(t, traces, finals, start, end):
    # The largest ratio of any output's peak between start and end to its own
    # final value.
    window = (t >= start) & (t <= end)
    if not window.any():
        raise MeasureError(f"no samples between {start * 1e6:.2f} us and {end * 1e6:.2f} us")
    return max(traces[name][window].max() / finals[name] for name in traces)
