"""Pieces shared by the loop decks: register presets, the REF source, the logic's cycle log,
and the time-error measurements of a loop run."""

import numpy as np

from norsha.spice import SimulationError, read_table

T_REF = 20e-9

# register map of the loop logic (the logic's block note); read-only status from 0x10
(CTRL, FCW_LO, FCW_HI, GAIN, DTC_OFFSET, KP, KI, BAND, FINE, TDC_W0, TDC_W1, TDC_TRIM, SETPOINT,
 CAL, PHASE_OFFSET, CODES_PER_TDCO) = range(16)
STATE, CODES, GAIN_NOW, TRIM_NOW, GUARD_HITS, FLAGS, LOL = range(0x10, 0x17)
(MON_DIV_EDGES, MON_MOD_SUM, MON_VALID, MON_MEAN, MON_SPREAD, MON_STEP_FS, MON_MEAN_FS,
 MON_SPREAD_FS) = range(0x18, 0x20)
STATE_TRACK = 7
RUN = 1
# the loop logic's sources in rtl/, in compile order, norsha_logic last
LOGIC_RTL = ["mash1.sv", "dtc_ctrl.sv", "loop_filter.sv", "regs.sv", "seq.sv", "freq_search.sv",
             "dtc_lms.sv", "lock_detect.sv", "monitor.sv", "tdc_readout.sv", "norsha_logic.sv"]
KEEP_TRIM = 1 << 4
CAPTURE_PHASE = 1 << 5
AUTO_START = 1 << 6     # lock from a cold start: bias wait, band and fine search, ALIGN, ACQUIRE
CAL_ON = 1 << 7         # DTC gain LMS in TRACK
MONITOR_LOG2_SHIFT = 8  # CTRL[11:8]: monitor window, log2 of its cycles (6 to 13)


def fcw_words(fcw):
    """FCW_LO and FCW_HI for a frequency word from 12.0 to 16.0."""
    if not 12.0 <= fcw <= 16.0:
        raise ValueError(f"FCW {fcw} is outside 12.0 to 16.0")
    integer = int(fcw)
    fraction = round((fcw - integer) * 2**20)
    if fraction == 2**20:
        integer, fraction = integer + 1, 0
    if integer == 16 and fraction:
        raise ValueError("FCW above 16.0")
    return fraction & 0xFFFF, (integer << 4) | (fraction >> 16)


def preset_file(writes, source):
    """Text of the host's write list: one 'cycle address value' line a write."""
    lines = [f"# cycle address value, written by {source}"]
    for cycle, address, value in writes:
        if not 0 <= value <= 0xFFFF:
            raise ValueError(f"register {address:#x} value {value} is not 16 bits")
        lines.append(f"{cycle} {address:02x} {value:04x}")
    return "\n".join(lines) + "\n"


def ref_source(cycles, step_cycle=None, step_ps=0.0, first=5e-9, edge=0.4e-9, vdd=1.8, steps=()):
    """PWL text of REF_IN at 50 MHz with EDGE ramps. From STEP_CYCLE on, every edge comes STEP_PS
    earlier, which raises the time error at the TDC pins by STEP_PS; STEPS adds more such
    (cycle, ps) steps, a negative one moving the edges later."""
    shifts = list(steps)
    if step_cycle is not None:
        shifts.append((step_cycle, step_ps))
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = first + cycle * T_REF - sum(ps for at, ps in shifts if cycle >= at) * 1e-12
        for mid, low, high in ((start, 0.0, vdd), (start + T_REF / 2, vdd, 0.0)):
            points += [(mid - edge / 2, low), (mid, vdd / 2), (mid + edge / 2, high)]
    times = [t for t, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("REF steps move an edge past its neighbour")
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def read_cycles(path):
    """The logic's per-cycle log as {column: array}: a header line, then one line a cycle."""
    return read_table(path)


def time_errors(ref, divd, window=10e-9):
    """DIVD minus REF for each REF rising edge, from the nearest DIVD edge within WINDOW;
    NaN where there is none."""
    ref = np.asarray(ref, dtype=float)
    divd = np.asarray(divd, dtype=float)
    errors = np.full(len(ref), np.nan)
    if len(divd) == 0:
        return errors
    for index, start in enumerate(ref):
        nearest = divd[np.argmin(np.abs(divd - start))]
        if -window < nearest - start <= window:
            errors[index] = nearest - start
    return errors


def settling_index(values, start, target, tolerance, tail=10):
    """First index at or after START from which every value stays within TOLERANCE of TARGET;
    raises when the run ends unsettled or fewer than TAIL values later."""
    values = np.asarray(values, dtype=float)
    if start >= len(values) - tail or np.isnan(values[start:]).any():
        raise SimulationError("too few values, or a missing one, after the step")
    outside = np.nonzero(np.abs(values[start:] - target) > tolerance)[0]
    if len(outside) == 0:
        return start
    settled = start + outside[-1] + 1
    if settled > len(values) - tail:
        raise SimulationError(f"the time error has not settled {tail} cycles before the end")
    return settled


def mean_between(t, v, start, stop):
    """Time average of V over [START, STOP] (trapezoids)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise SimulationError("averaging window outside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (stop - start))
