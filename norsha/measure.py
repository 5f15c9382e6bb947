"""Edge times, frequency, fits and worst cases from sampled waveforms."""
import numpy as np


class MeasureError(ValueError):
    """Input that can't give the asked measurement."""


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which V crosses LEVEL going up ('rise') or down ('fall'), linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _checked(t, v)
    above = v > level
    if edge == "rise":
        where = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        where = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[where], v[where + 1]
    t0, t1 = t[where], t[where + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, settle=0.0, least_cycles=3):
    """Mean frequency from rising crossings after SETTLE: whole periods over their span."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= settle]
    if edges.size < least_cycles + 1:
        raise MeasureError(f"only {edges.size} rising edges after {settle:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def linear_fit(x, y):
    """Least-squares line through (x, y): slope, intercept and the residuals."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("a fit needs two equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("fit input holds a value that is not finite")
    if np.ptp(x) == 0:
        raise MeasureError("a fit needs at least two different x values")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept, y - (slope * x + intercept)


def worst(values, sense):
    """The least ('min') or greatest ('max') of VALUES, refusing an empty or non-finite set."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick a worst from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value to pick a worst from is not finite")
    if sense == "min":
        return float(values.min())
    if sense == "max":
        return float(values.max())
    raise MeasureError(f"sense must be 'min' or 'max', not {sense!r}")
