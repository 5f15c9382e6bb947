"""Reference buffer measurements: output edge time, delay and supply power over whole periods."""
import numpy as np

from norsha import measure


def _pair_edges(t, v, vdd, edge):
    """Start and end of every full swing of V in the direction EDGE (10 % and 90 % levels)."""
    low, high = 0.1 * vdd, 0.9 * vdd
    first, second = (low, high) if edge == "rise" else (high, low)
    starts = measure.crossings(t, v, first, edge)
    ends = measure.crossings(t, v, second, edge)
    pairs = []
    for start in starts:
        later = ends[ends > start]
        if later.size == 0:
            raise measure.MeasureError(f"a {edge} edge starts at {start:.4g} s and never ends")
        pairs.append((start, later[0]))
    if not pairs:
        raise measure.MeasureError(f"no full {edge} swing")
    return np.array(pairs)


def edge_time(t, v, vdd, edge):
    """Worst 10-90 % time of the EDGE ('rise' or 'fall') edges of V."""
    pairs = _pair_edges(t, v, vdd, edge)
    return measure.worst(pairs[:, 1] - pairs[:, 0], "max")


def delay(t, v_in, v_out, vdd, edge_in, edge_out, after=0.0):
    """Mean delay from each EDGE_IN crossing of V_IN at half supply after AFTER to the next
    EDGE_OUT crossing of V_OUT."""
    starts = measure.crossings(t, v_in, vdd / 2, edge_in)
    starts = starts[starts >= after]
    ends = measure.crossings(t, v_out, vdd / 2, edge_out)
    values = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            values.append(later[0] - start)
    if not values:
        raise measure.MeasureError(f"no {edge_out} output edge follows a {edge_in} input edge")
    return float(np.mean(values))


def mean_power(t, supply_current, vdd, begin, end):
    """Mean power drawn from a supply source of VDD volts between BEGIN and END (the source's
    current is negative while it delivers)."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(supply_current, dtype=float)
    if t.shape != current.shape or t.size < 2:
        raise measure.MeasureError("time and current must be equal arrays")
    if not (t[0] <= begin < end <= t[-1]):
        raise measure.MeasureError("power window outside the run")
    inside = (t >= begin) & (t <= end)
    if inside.sum() < 2:
        raise measure.MeasureError("power window holds fewer than two samples")
    tt, ii = t[inside], current[inside]
    energy = -vdd * float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))
    power = energy / (tt[-1] - tt[0])
    if not np.isfinite(power) or power <= 0:
        raise measure.MeasureError("supply power is not a positive number")
    return power
