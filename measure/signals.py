# ==============================================================================
# signals.py : crossings, settling and window measures
# ==============================================================================

import math

import numpy as np


class MeasureError(Exception):
    pass


EDGES = ("rise", "fall", "either")


# ==============================================================================
# Input checks
# ==============================================================================

def _trace(t, y):
    if np.iscomplexobj(t) or np.iscomplexobj(y):
        raise MeasureError("time and signal must be real")
    try:
        t = np.asarray(t, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("time and signal must be numeric arrays") from None
    if t.ndim != 1 or y.ndim != 1:
        raise MeasureError("time and signal must be one-dimensional")
    if len(t) != len(y):
        raise MeasureError(f"time has {len(t)} samples but the signal has {len(y)}")
    if len(t) < 2:
        raise MeasureError(f"a trace needs at least 2 samples, got {len(t)}")
    if not np.isfinite(t).all():
        raise MeasureError("time holds NaN or infinite samples")
    if not np.isfinite(y).all():
        raise MeasureError("signal holds NaN or infinite samples")
    steps = np.diff(t)
    if (steps < 0).any():
        index = int(np.argmax(steps < 0))
        raise MeasureError(f"time is not monotonic: {t[index + 1]:g} follows {t[index]:g}")
    return t, y


def _number(value, label):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{label} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{label} must be finite, got {value}")
    return value


def _inside(t, t0, label):
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError(f"{label} {t0:g} lies outside the data ({t[0]:g} to {t[-1]:g})")


# ==============================================================================
# Crossings
# ==============================================================================

def crossings(t, y, level, edge="rise"):
    t, y = _trace(t, y)
    level = _number(level, "level")
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")

    # Samples exactly at the level carry no sign, so a trace that only touches
    # the level gives no crossing and one that rests on it crosses where it arrives
    offset = y - level
    signed = np.flatnonzero(offset != 0)
    before = signed[:-1]
    after = signed[1:]
    changes = np.sign(offset[before]) != np.sign(offset[after])
    before = before[changes]
    after = after[changes]

    rising = offset[after] > 0
    if edge == "rise":
        keep = rising
    elif edge == "fall":
        keep = ~rising
    else:
        keep = np.ones_like(rising)
    before = before[keep]
    after = after[keep]

    adjacent = after == before + 1
    fraction = offset[before] / (offset[before] - offset[after])
    interpolated = t[before] + fraction * (t[after] - t[before])
    return np.where(adjacent, interpolated, t[before + 1])


def first_crossing(t, y, level, edge="rise", after=None):
    times = crossings(t, y, level, edge)
    if after is not None:
        after = _number(after, "after")
        times = times[times >= after]
    if len(times) == 0:
        where = "" if after is None else f" after {after:g}"
        kind = {"rise": "rising", "fall": "falling", "either": "any"}[edge]
        raise MeasureError(f"no {kind} crossing of {level:g}{where}")
    return float(times[0])


# ==============================================================================
# Settling
# ==============================================================================

def settle_time(t, y, final, tol_rel=None, tol_abs=None, start=None):
    t, y = _trace(t, y)
    final = _number(final, "final value")
    if tol_rel is None and tol_abs is None:
        raise MeasureError("settle_time needs tol_rel or tol_abs")

    # The wider band applies when both tolerances are given
    band = 0.0
    if tol_rel is not None:
        tol_rel = _number(tol_rel, "tol_rel")
        if tol_rel <= 0:
            raise MeasureError(f"tol_rel must be positive, got {tol_rel:g}")
        band = tol_rel * abs(final)
    if tol_abs is not None:
        tol_abs = _number(tol_abs, "tol_abs")
        if tol_abs <= 0:
            raise MeasureError(f"tol_abs must be positive, got {tol_abs:g}")
        band = max(band, tol_abs)
    if band <= 0:
        raise MeasureError("a relative tolerance needs a non-zero final value")

    start = t[0] if start is None else _number(start, "start")
    _inside(t, start, "start")

    first = np.interp(start, t, y)
    later = t > start
    t = np.concatenate(([start], t[later]))
    y = np.concatenate(([first], y[later]))

    error = y - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise MeasureError(f"trace ends at {y[-1]:g}, outside {final:g} +/- {band:g}")
    if not outside.any():
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    edge = final + band if error[last] > 0 else final - band
    fraction = (edge - y[last]) / (y[last + 1] - y[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


# ==============================================================================
# Values and windows
# ==============================================================================

def value_at(t, y, t0):
    t, y = _trace(t, y)
    t0 = _number(t0, "time")
    _inside(t, t0, "time")
    return float(np.interp(t0, t, y))


def mean_between(t, y, t0, t1):
    t, y = _trace(t, y)
    t0 = _number(t0, "window start")
    t1 = _number(t1, "window end")
    if not t1 > t0:
        raise MeasureError(f"window {t0:g} to {t1:g} is empty or reversed")
    _inside(t, t0, "window start")
    _inside(t, t1, "window end")

    within = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[within], [t1]))
    values = np.concatenate(([np.interp(t0, t, y)], y[within], [np.interp(t1, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t1 - t0))


def worst(values, key=abs):
    if not isinstance(values, dict) or not values:
        raise MeasureError("worst needs a non-empty dict of name to value")
    chosen = None
    for name, value in values.items():
        value = _number(value, f"value of {name!r}")
        score = _number(key(value), f"key of {name!r}")
        if chosen is None or score > chosen[2]:
            chosen = (name, value, score)
    return chosen[0], chosen[1]
