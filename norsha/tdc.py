"""TDC raw outputs, the readout arithmetic (a transcription of rtl/tdc_readout.sv) and the
figures of the TDC bench: Vernier step, codes per lap, floor, shaping, zero mode."""
import os
from pathlib import Path

import numpy as np

from norsha.measure import MeasureError, crossings, linear_fit
from norsha.spice import level_includes, read_table, run_ngspice

STAGES = 3                      # stages a ring; a lap (one period) is 2*STAGES stage delays
COUNT_BITS = 5                  # ripple period counter bits a ring
RAW_W = 2 + 2 * COUNT_BITS + 2 * STAGES
WRAP = 2 * STAGES << COUNT_BITS  # stage positions before the count wraps
FRAC = 8                        # fraction bits of the weights, the trim and the residue
CODE_W = 11
# raw bits, MSB first, as the tdc subcircuit's outputs
RAW_NAMES = (["early", "caught"] + [f"scnt{k}" for k in range(COUNT_BITS - 1, -1, -1)]
             + [f"fcnt{k}" for k in range(COUNT_BITS - 1, -1, -1)]
             + [f"stap{k}" for k in range(STAGES - 1, -1, -1)]
             + [f"ftap{k}" for k in range(STAGES - 1, -1, -1)])


def raw_word(bits):
    """Pack {name: 0/1} (names as RAW_NAMES) into the raw integer, MSB first."""
    word = 0
    for name in RAW_NAMES:
        if name not in bits or bits[name] not in (0, 1):
            raise MeasureError(f"raw bit {name} missing or not 0/1")
        word = (word << 1) | bits[name]
    return word


def _field(word, msb, width):
    return (word >> (msb - width + 1)) & ((1 << width) - 1)


def position(taps):
    """Stage position 0..2N-1 of the ring edge from its inverted taps (bit k = tap k)."""
    toggled = [(1 - ((taps >> k) & 1)) ^ (k & 1) for k in range(STAGES)]
    ones = sum(toggled)
    if toggled != sorted(toggled, reverse=True) and toggled != sorted(toggled):
        raise MeasureError(f"taps {taps:0{STAGES}b} are not a ring state")
    return ones if toggled[0] else (2 * STAGES - ones) % (2 * STAGES)


def ring_count(count, taps):
    """Stage count modulo WRAP: periods from the counter (ticks at position N -> N+1)."""
    return (2 * STAGES * count + (position(taps) - STAGES - 1) % (2 * STAGES)) % WRAP


# after clear: node k at k mod 2, taps inverted, counters zero
CLEARED = ring_count(0, sum((1 - (k & 1)) << k for k in range(STAGES)))


def taps_for(position_):
    """Inverted node values (bit k = tap k) of a ring whose edge is at POSITION (0..2N-1)."""
    taps = 0
    for k in range(STAGES):
        toggled = k < position_ if position_ <= STAGES else k >= position_ - STAGES
        taps |= (1 - (int(toggled) ^ (k & 1))) << k
    return taps


def word_for(slow, fast, early=0, caught=1):
    """Raw word of rings at stage counts SLOW and FAST since a clear (the count 2 is cleared)."""
    def ring(count):
        toggles = count - CLEARED
        return ((toggles + 2 * STAGES - STAGES - 1) // (2 * STAGES)) % (1 << COUNT_BITS), \
            taps_for(toggles % (2 * STAGES))
    (scnt, stap), (fcnt, ftap) = ring(slow), ring(fast)
    word = (early << 1 | caught)
    word = (word << COUNT_BITS | scnt) << COUNT_BITS | fcnt
    return (word << STAGES | stap) << STAGES | ftap


def unpack(word):
    """(early, caught, slow count, fast count) of a raw word; counts modulo WRAP."""
    top = RAW_W - 1
    early = _field(word, top, 1)
    caught = _field(word, top - 1, 1)
    scnt = _field(word, top - 2, COUNT_BITS)
    fcnt = _field(word, top - 2 - COUNT_BITS, COUNT_BITS)
    stap = _field(word, 2 * STAGES - 1, STAGES)
    ftap = _field(word, STAGES - 1, STAGES)
    return early, caught, ring_count(scnt, stap), ring_count(fcnt, ftap)


def laps(slow_steps, fast_steps):
    """Whole laps (periods) by which the slow ring ran ahead: D rounded to a multiple of 2N."""
    difference = slow_steps - fast_steps
    return (difference + STAGES + WRAP) // (2 * STAGES) - WRAP // (2 * STAGES)


class Readout:
    """Cycle model of tdc_readout: call step() once a reference cycle with the raw word
    registered at that REFCK fall; it returns what the readout shows in the low half after it
    (code and flags, the clear pulse, zero mode and trim_busy as launched at the fall) and
    takes the state the readout registers at the next rise. guard is the guard_en input."""

    TRIM_CONVERSIONS = 18

    def __init__(self, codes_per_lap, clear_offset, code_w=CODE_W, start_cleared=False):
        self.lap_weight = int(round(codes_per_lap * (1 << FRAC)))
        self.clear_weight = int(round(clear_offset * (1 << FRAC)))
        if not 0 < self.lap_weight < 1 << 16 or not -(1 << 15) <= self.clear_weight < 1 << 15:
            raise MeasureError("weights out of their register range")
        self.code_max = (1 << (code_w - 1)) - 1
        self.previous = (CLEARED, CLEARED)
        self.after_clear = True
        self.residue = 0
        self.trim = 0
        self.trim_count = 0
        self.trim_sum = 0
        self.zero = False
        self.reset_clear = not start_cleared   # after reset the rings are in no known state
        self.guard_clear = False
        self.reference = None                  # last code taken while the guard is on
        self.probe = False

    def step(self, word, trim_req=False, guard=False):
        # fall: register the word, launch clear and zero mode
        need_clear = self.reset_clear or self.guard_clear
        early, caught = _field(word, RAW_W - 1, 1), _field(word, RAW_W - 2, 1)
        timeout = bool(early or not caught)
        trim_start = not need_clear and self.trim_count == 0 and trim_req
        clear = need_clear or timeout or trim_start
        tag = 0 if need_clear else self.trim_count
        if not need_clear:
            if self.trim_count:
                if self.trim_count == self.TRIM_CONVERSIONS:
                    self.trim_count = 0
                    self.zero = False
                else:
                    self.trim_count += 1
            elif trim_req:
                self.trim_count = 1
                self.zero = True
        self.reset_clear = False
        out = {"clear": clear, "code": 0, "valid": not need_clear and tag == 0,
               "saturated": False, "unshaped": self.after_clear, "fixed": None,
               "held": False, "guard_hit": False, "zero": self.zero,
               "trim_busy": bool(self.trim_count)}

        # low half: code, flags and guard; rise: the state takes them
        self.guard_clear = False
        if need_clear:
            self.residue = 0
            self.after_clear = True
        else:
            if timeout:
                out["code"] = -self.code_max if early else self.code_max
                out["saturated"] = True
                self.residue = 0
            else:
                _, _, slow, fast = unpack(word)
                slow_steps = (slow - self.previous[0]) % WRAP
                fast_steps = (fast - self.previous[1]) % WRAP
                fixed = (slow_steps << FRAC) + laps(slow_steps, fast_steps) * self.lap_weight
                if self.after_clear:
                    fixed += self.clear_weight
                out["fixed"] = fixed
                value = fixed - self.trim + self.residue
                code = (value + (1 << (FRAC - 1))) >> FRAC
                if abs(code) > self.code_max:
                    code = self.code_max if code > 0 else -self.code_max
                    out["saturated"] = True
                    self.residue = 0
                else:
                    self.residue = value - (code << FRAC)
                out["code"] = code
                self.previous = (slow, fast)
            self.after_clear = timeout or trim_start
            if trim_start:
                self.residue = 0
                self.trim_sum = 0
            elif tag > 2:
                self.trim_sum += out["fixed"] if out["fixed"] is not None else 0
            if tag == self.TRIM_CONVERSIONS:
                self.trim = min(max(self.trim_sum >> 4, -(1 << 15)), (1 << 15) - 1)
        if clear:
            self.previous = (CLEARED, CLEARED)
        if not guard:
            self.reference = None
            self.probe = False
        elif out["valid"]:
            far = (self.reference is not None
                   and 2 * abs(out["code"] - self.reference) << FRAC > self.lap_weight)
            out["guard_hit"] = far
            out["held"] = far or out["saturated"] or (self.reference is None and self.probe)
            if far:
                self.reference = None
                self.probe = True
                self.guard_clear = True
            elif not out["saturated"]:
                self.reference = out["code"]
                self.probe = False
        return out


def calibrate(intervals, words, cleared, use=None, misread_laps=None, dropped=None):
    """Vernier step (s a slow stage), codes per lap and clear offset from conversions of
    known input interval: T = step*(slow stages + laps*codes_per_lap) + offset. WORDS are every
    conversion in order, since each starts where the last stopped; USE marks those that enter
    the fit (default all). CLEARED marks conversions that started from cleared rings; they set
    only the clear offset. With MISREAD_LAPS, while the conversion farthest from the fit lies
    more than that many lap times from it, it is left out and the fit made again (a counter that
    read a held node otherwise than its tap moves one conversion by a lap and the next back);
    the indices of those left out are appended to the list DROPPED."""
    intervals = np.asarray(intervals, dtype=float)
    use = [True] * len(words) if use is None else list(use)
    if len({len(intervals), len(words), len(cleared), len(use)}) != 1 or sum(use) < 6:
        raise MeasureError("calibration needs six or more conversions with their intervals")
    previous = (CLEARED, CLEARED)
    rows, after, fitted, where = [], [], [], []
    for index, (interval, word, was_cleared, used) in enumerate(zip(intervals, words, cleared,
                                                                     use)):
        if was_cleared:
            previous = (CLEARED, CLEARED)
        early, caught = _field(word, RAW_W - 1, 1), _field(word, RAW_W - 2, 1)
        if not used:
            # a timeout or early conversion leaves the rings in no known state
            previous = unpack(word)[2:] if caught and not early else None
            continue
        if early or not caught or not np.isfinite(interval):
            raise MeasureError("a calibration conversion timed out or came early")
        if previous is None:
            raise MeasureError("a calibration conversion follows a timeout with no clear")
        _, _, slow, fast = unpack(word)
        slow_steps = (slow - previous[0]) % WRAP
        fast_steps = (fast - previous[1]) % WRAP
        rows.append((slow_steps, laps(slow_steps, fast_steps)))
        after.append(was_cleared)
        fitted.append(interval)
        where.append(index)
        previous = (slow, fast)
    intervals = np.array(fitted)
    rows = np.array(rows, dtype=float)
    after = np.array(after, dtype=bool)
    keep = ~after
    while True:
        if keep.sum() < 4 or np.ptp(rows[keep, 1]) == 0:
            raise MeasureError("calibration needs conversions over two or more laps")
        design = np.column_stack([rows[keep, 0], rows[keep, 1], np.ones(keep.sum())])
        (step, lap_time, offset), *_ = np.linalg.lstsq(design, intervals[keep], rcond=None)
        if step <= 0 or lap_time <= 0:
            raise MeasureError("calibration gave a step or lap time that is not positive")
        if misread_laps is None:
            break
        error = np.abs(rows[:, 0] * step + rows[:, 1] * lap_time + offset - intervals)
        error[~keep] = -1.0
        worst = int(np.argmax(error))
        if error[worst] <= misread_laps * lap_time:
            break
        keep[worst] = False
        if dropped is not None:
            dropped.append(where[worst])
        if keep.sum() < 0.75 * np.count_nonzero(~after):
            raise MeasureError("more than a quarter of the calibration reads a lap or more off")
    codes_per_lap = lap_time / step
    clear_offset = 0.0
    if after.any():
        expected = (intervals[after] - offset) / step
        got = rows[after, 0] + rows[after, 1] * codes_per_lap
        clear_offset = float(np.mean(expected - got))
    return float(step), float(codes_per_lap), clear_offset


def line_fit(intervals, codes):
    """Slope (codes a second), intercept and residuals of code against interval."""
    return linear_fit(intervals, codes)


def fit_without_misreads(intervals, codes, limit=2.0, least_kept=0.75):
    """Line fit of CODES against INTERVALS that leaves out misreads: while the conversion
    farthest from the line lies more than LIMIT steps from it, that one is dropped and the line
    fitted again. Returns the slope, the intercept and the mask of the conversions kept; the
    dropped ones are the misreads. Fails when fewer than LEAST_KEPT of the conversions, or fewer
    than three, are kept."""
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if intervals.ndim != 1 or intervals.shape != codes.shape or intervals.size < 3:
        raise MeasureError("a misread fit needs equal lists of three or more conversions")
    kept = np.ones(codes.size, dtype=bool)
    while True:
        slope, intercept, _ = line_fit(intervals[kept], codes[kept])
        error = np.abs(codes - (slope * intervals + intercept))
        error[~kept] = -1.0
        worst = int(np.argmax(error))
        if error[worst] <= limit:
            return slope, intercept, kept
        kept[worst] = False
        if kept.sum() < max(3, least_kept * codes.size):
            raise MeasureError(f"more than {1 - least_kept:.0%} of the conversions lie over "
                               f"{limit:g} steps from any line")


def accumulated_error(codes, intervals, slope, intercept):
    """|sum of codes - sum of the line's codes| over equal input intervals, in steps."""
    codes = np.asarray(codes, dtype=float)
    intervals = np.asarray(intervals, dtype=float)
    if codes.size == 0 or codes.shape != intervals.shape:
        raise MeasureError("accumulated error needs equal, non-empty code and interval lists")
    return float(abs(np.sum(codes) - np.sum(slope * intervals + intercept)))


def floor_interval(intervals, codes, slope, intercept, tolerance=1.5):
    """Least interval from which every larger one reads within TOLERANCE steps of the line."""
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    order = np.argsort(intervals)
    error = np.abs(codes[order] - (slope * intervals[order] + intercept))
    if error[-1] > tolerance:
        raise MeasureError("the longest interval is off the line")
    bad = np.nonzero(error > tolerance)[0]
    first = bad[-1] + 1 if bad.size else 0
    return float(intervals[order][first])


# ---- bench decks: one conversion every 20 ns, as in the loop ----------------------------------
PERIOD = 20e-9
FIRST = 2e-9          # first START rise
EDGE = 50e-12         # source edges (10-90 % of about 40 ps)
STOP_HIGH = 3e-9      # DIVD stays high for a few DCO periods
SETUP = 50e-12        # raw outputs are read this long before REF fall


def pwl(points):
    return " ".join(f"{t:.5e} {v}" for t, v in points)


def deck(cycles, header, netlist):
    stop, clear, zero = [(0, 0)], [(0, 0)], [(0, 0)]
    for index, (kind, interval, clear_after, zero_mode) in enumerate(cycles):
        start = FIRST + index * PERIOD
        if interval is not None:
            rise = start + interval
            stop += [(rise - EDGE / 2, 0), (rise + EDGE / 2, "vdd"),
                     (rise + STOP_HIGH - EDGE / 2, "vdd"), (rise + STOP_HIGH + EDGE / 2, 0)]
        if clear_after or index == 0:
            begin = start + PERIOD / 2 + 0.1e-9
            if index == 0:
                clear += [(0.2e-9, 0), (0.2e-9 + EDGE, "vdd"), (1.5e-9, "vdd"), (1.5e-9 + EDGE, 0)]
            if not clear_after:
                continue
            clear += [(begin, 0), (begin + EDGE, "vdd"), (start + PERIOD - 0.3e-9, "vdd"),
                      (start + PERIOD - 0.3e-9 + EDGE, 0)]
        if zero_mode and not cycles[index - 1][3]:
            zero += [(start - PERIOD / 2 + 0.1e-9, 0), (start - PERIOD / 2 + 0.1e-9 + EDGE, "vdd")]
        if zero_mode and (index + 1 == len(cycles) or not cycles[index + 1][3]):
            zero += [(start + PERIOD / 2 + 0.1e-9, "vdd"), (start + PERIOD / 2 + 0.1e-9 + EDGE, 0)]
    end = FIRST + len(cycles) * PERIOD
    fix = lambda points: pwl([(t, "{vdd}" if v == "vdd" else 0) for t, v in points])  # noqa: E731
    outputs = " ".join(RAW_NAMES)
    loads = "\n".join(f"cl_{name} {name} 0 2f" for name in RAW_NAMES)
    saved = " ".join(f"v({name})" for name in RAW_NAMES)
    levels = "\n".join(level_includes(netlist, "tdc"))
    return f"""* NORSHA TDC bench
.include {header}
.include {netlist}
{levels}
vdd vdd 0 {{vdd}}
* START from REFCK: 50 MHz, 50 % duty, real edges through 50 ohms
vstart start_src 0 pulse(0 {{vdd}} {FIRST - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.4e} {PERIOD:.4e})
rstart start_src start 50
vstop stop_src 0 pwl({fix(stop)})
rstop stop_src stop 50
vzero zero_src 0 pwl({fix(zero)})
rzero zero_src zero 50
vclear clear_src 0 pwl({fix(clear)})
rclear clear_src clear 50
cl_start start 0 5f
cl_stop stop 0 5f
xdut start stop zero clear {outputs} vdd 0 tdc
* raw outputs: the readout's capture flops, estimated
{loads}
.control
set num_threads=1
tran 10p {end:.5e}
set wr_singlescale
set wr_vecnames
wrdata tdc_run.txt v(start) {saved} i(vdd)
.endc
.end
"""


def capture(table, cycles, vdd):
    """Raw words at each REF fall, conversion times and START rise times."""
    t = table["time"]
    falls = crossings(t, table["v(start)"], vdd / 2, "fall")
    rises = crossings(t, table["v(start)"], vdd / 2, "rise")
    if falls.size < len(cycles) or rises.size < len(cycles):
        raise MeasureError(f"{falls.size} REF falls for {len(cycles)} cycles")
    words, times = [], []
    caught = table["v(caught)"]
    for index in range(len(cycles)):
        at = np.searchsorted(t, falls[index] - SETUP)
        bits = {name: int(table[f"v({name})"][at] > vdd / 2) for name in RAW_NAMES}
        words.append(raw_word(bits))
        window = (t > rises[index]) & (t < falls[index])
        up = crossings(t[window], caught[window], vdd / 2, "rise")
        times.append(up[0] - rises[index] if up.size else np.nan)
    return words, np.array(times), rises




def measure_for_loop(header, netlist, folder, corner):
    """Vernier step, codes per lap, clear offset and the readout weights word at CORNER, from a
    short transistor run (15 conversions, about 90 s): for the loop bench."""
    calibration = [0.05, 0.15, 0.30, 0.60, 1.00, 1.50, 2.00, 2.50, 3.00, 0.45, 1.25, 2.25]
    cycles = [("warm", 0.5e-9, False, False), ("warm", 0.5e-9, False, False)]
    for interval in calibration:
        cycles.append(("cal", interval * 1e-9, False, False))
    cycles[-1] = cycles[-1][:2] + (True, False)
    cycles.append(("cal", 0.0, False, True))          # zero mode from cleared rings
    folder = Path(folder)
    name = f"tdc_weights_{corner}"
    run_ngspice(deck(cycles, header, netlist).replace("tdc_run.txt", f"{name}.txt"), folder, name)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    words, _, _ = capture(read_table(folder / f"{name}.txt"), cycles, vdd)
    step, codes_per_lap, clear_offset = calibrate(
        [c[1] for c in cycles], words, [i > 0 and cycles[i - 1][2] for i in range(len(cycles))],
        [c[0] == "cal" for c in cycles])
    readout = Readout(codes_per_lap, clear_offset)
    weights = (readout.lap_weight << 16) | (readout.clear_weight & 0xFFFF)
    return {"step_s": step, "codes_per_lap": codes_per_lap, "clear_offset": clear_offset,
            "weights": weights}


def ring_period(t, v, level, windows):
    """Median period of V's rising crossings inside the (begin, end) WINDOWS; a ring's period
    is 2*STAGES stage delays. Fails when the windows hold fewer than 3 periods in all."""
    spans = []
    for begin, end in windows:
        edges = crossings(t, v, level, "rise")
        edges = edges[(edges > begin) & (edges < end)]
        spans.extend(np.diff(edges))
    if len(spans) < 3:
        raise MeasureError(f"only {len(spans)} ring periods in the windows")
    return float(np.median(spans))
