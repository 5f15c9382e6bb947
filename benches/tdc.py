"""TDC bench: one ngspice run of the transistor TDC through a sequence of conversions, one
every 20 ns as in the loop; the codes come from the readout arithmetic (norsha.tdc.Readout,
cross-checked against rtl/tdc_readout.sv by tests/test_tdc.py)."""
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norsha import tdc  # noqa: E402
from norsha.cost import cost_line  # noqa: E402
from norsha.measure import MeasureError  # noqa: E402
from norsha.spice import SimulationError, read_table, run_ngspice  # noqa: E402
PERIOD = tdc.PERIOD

# Time step. The rings' stage delays in the TDC deck's 15-conversion fit at tt (ngspice's own
# settings, 5 jobs side by side, median of the counter-clock periods): 59.90 ps slow and 53.49
# fast with a 5 ps cap (60,791 points, 11.3 minutes), 60.11 and 53.49 with the 10 ps cap
# (30,589 points, 6.2 minutes), 60.42 and 53.97 with TRTOL 1 under a 100 ps cap (6,994 points,
# 2.5 minutes), and 65.11 and 58.77 with ngspice's default TRTOL 7 (3,826 points): the setting
# below is within 0.9 % of the 5 ps run's stage delays and 0.7 % of its Vernier difference
MAX_STEP_S = 100e-12
TRTOL = 1
# a conversion farther than this from the line is a misread
MISREAD_STEPS = 2.0

# the calibration's intervals, ns: 0.05 ns read as an early conversion at ss (a 5 ps-capped
# fit deck read it so at tt too), which leaves the rings in no known state for the rest of the
# sequence, so it starts at 0.15 ns like the loop benches' fits; the loop works near 1 ns
CALIBRATION = [0.15, 0.30, 0.60, 1.00, 1.50, 2.00, 2.50, 3.00]
BOUNDARY = [0.80 + 0.06 * k for k in range(8)]


def stepped(text):
    """The deck with its time step set by the local truncation error (TRTOL) under a MAX_STEP_S
    cap, in place of the deck's 10 ps cap, which holds the step through the 17 ns of a cycle that
    the rings stand still; started from zero node voltages (uic), since on two mismatch samples
    at ss the operating point failed gmin and source stepping and fell to a transient operating
    point that ran past 30 minutes. The deck clears the rings before the first START, and the
    first two conversions warm up."""
    transient = re.compile(r"(?m)^tran 10p (\S+)$")
    if len(transient.findall(text)) != 1:
        raise SimulationError("the TDC deck has no single 'tran 10p STOP' line to set")
    return transient.sub(lambda found: f"option trtol={TRTOL:g}\ntran 10p {found.group(1)} 0 "
                         f"{MAX_STEP_S:.3e} uic", text)


def schedule(step_only=False):
    """Cycles: (kind, interval in s or None, clear in the low phase after it, zero mode). With
    STEP_ONLY (the mismatch samples, whose row is the step alone) the sequence ends after the
    lap sweep."""
    cycles = [("warm", 0.5e-9, False, False), ("warm", 0.5e-9, False, False)]
    for interval in CALIBRATION:
        cycles.append(("cal", interval * 1e-9, False, False))
    cycles += [("lap", t * 1e-9, False, False) for t in BOUNDARY]
    if step_only:
        return cycles
    cycles[-1] = cycles[-1][:2] + (True, False)                 # trim request: clear
    cycles += [("zero", 0.5e-9, False, True) for _ in range(18)]
    cycles += [("l3a", 150e-12, False, False) for _ in range(8)]
    cycles += [("l3b", 1.5e-9, False, False) for _ in range(3)]
    cycles += [("missing", None, True, False)]
    cycles += [("early", -1.0e-9, True, False) for _ in range(3)]
    cycles += [("l3c", 150e-12, False, False) for _ in range(32)]
    return cycles


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # a mismatch sample (signoff sets a seed only there) runs the step's part of the sequence,
    # and so does --step-only (the TDC core's configuration, whose one row is the step)
    step_only = bool(os.environ.get("SIGNOFF_SEED")) or "--step-only" in sys.argv[1:]
    if set(sys.argv[1:]) - {"--step-only"}:
        raise SystemExit(f"tdc bench: unknown arguments {sys.argv[1:]}")
    cycles = schedule(step_only)
    reason = "a mismatch sample" if os.environ.get("SIGNOFF_SEED") else "--step-only"
    print(f"# sequence: {len(cycles)} conversions"
          + (f", the step's part ({reason})" if step_only else ""))
    if not os.environ.get("TDC_BENCH_REREAD"):
        run_ngspice(stepped(tdc.deck(cycles, header, netlist)), folder, "tdc_run")
    table = read_table(folder / "tdc_run.txt")
    words, times, rises = tdc.capture(table, cycles, vdd)
    kinds = [c[0] for c in cycles]
    intervals = np.array([c[1] if c[1] is not None else np.nan for c in cycles])
    cleared = [index > 0 and cycles[index - 1][2] for index in range(len(cycles))]
    shaped = ("cal", "lap", "l3a", "l3b", "l3c")

    # stage delays straight from the counter clocks (tap 0 of each ring): slow ring over the cycle
    # whose STOP is missing (it runs until REF falls), fast ring over the 1.5 ns conversions; in
    # the step's part both over the calibration's conversions of 1.5 ns and more
    t = table["time"]
    if step_only:
        long = [(rises[i], rises[i] + PERIOD / 2) for i, k in enumerate(kinds)
                if k == "cal" and intervals[i] >= 1.5e-9]
        slow_windows = fast_windows = long
    else:
        missing = kinds.index("missing")
        slow_windows = [(rises[missing] + 1e-9, rises[missing] + 9e-9)]
        fast_windows = [(rises[i], rises[i] + PERIOD / 2) for i, k in enumerate(kinds)
                        if k == "l3b"]
    slow_period = tdc.ring_period(t, table["v(stap0)"], vdd / 2, slow_windows)
    fast_period = tdc.ring_period(t, table["v(ftap0)"], vdd / 2, fast_windows)
    print(f"stage_slow_ps = {slow_period / 2 / tdc.STAGES * 1e12:.4g}")
    print(f"stage_fast_ps = {fast_period / 2 / tdc.STAGES * 1e12:.4g}")
    print(f"delta_rings_ps = {(slow_period - fast_period) / 2 / tdc.STAGES * 1e12:.4g}")
    valid = [i for i, k in enumerate(kinds) if k in shaped and np.isfinite(times[i])]
    print(f"conversion_ns_max = {np.max(times[valid]) * 1e9:.4g}")
    lap_cycles = [i for i, k in enumerate(kinds) if k == "lap"]
    span = (t >= rises[lap_cycles[1]]) & (t <= rises[lap_cycles[-1]])
    energy = -np.trapezoid(table["i(vdd)"][span], t[span]) * vdd
    print(f"power_mw = {energy / (t[span][-1] - t[span][0]) * 1e3:.4g}")

    # weights from every shaped conversion of known interval (not a held-out set; the first
    # reading after the L3 clear is held out); every conversion carries the rings' state on
    cal = [k in shaped and not cleared[i] for i, k in enumerate(kinds)]
    # the first zero-mode conversion starts from cleared rings at a known interval (zero at the
    # pins): it sets the clear offset
    if not step_only:
        cal[kinds.index("zero")] = True
    zero_at = np.array([0.0 if k == "zero" else intervals[i] for i, k in enumerate(kinds)])
    # without the conversions that read a lap or more off the fit (R3's counter and tap that
    # decide a held node apart), which would otherwise set the weights
    left_out = []
    step, codes_per_lap, clear_offset = tdc.calibrate(zero_at, words, cleared, cal,
                                                      misread_laps=0.5, dropped=left_out)
    for index in left_out:
        print(f"# calibration: conversion {index} ({kinds[index]}) read half a lap or more off "
              f"the fit: left out of it")

    readout = tdc.Readout(codes_per_lap, clear_offset, start_cleared=True)
    results = []
    for index, word in enumerate(words):
        trim_req = index + 1 < len(cycles) and cycles[index + 1][3] and not cycles[index][3]
        results.append(readout.step(word, trim_req=trim_req))
        if results[-1]["clear"] != cycles[index][2]:
            raise MeasureError(f"cycle {index} ({kinds[index]}): the readout's clear request "
                               f"differs from the bench's clear schedule")
        if results[-1]["zero"] != (index + 1 < len(cycles) and cycles[index + 1][3]):
            raise MeasureError(f"cycle {index}: the readout's zero mode differs from the bench's")
    codes = np.array([r["code"] for r in results], dtype=float)
    # untrimmed codes for the line: the trim is set only after the zero cycles
    untrimmed = codes.copy()
    if not step_only:
        untrimmed[kinds.index("l3a"):] += readout.trim / (1 << tdc.FRAC)
    linear = np.array([i for i, k in enumerate(kinds) if k in shaped
                       and not results[i]["saturated"] and not results[i]["unshaped"]])
    figures, failures = {"delta_ps": step * 1e12, "codes_per_lap": codes_per_lap,
                         "clear_offset_lsb": clear_offset,
                         "calibration_misreads": len(left_out)}, []

    def figure(name, compute):
        try:
            value = float(compute())
        except (MeasureError, ValueError, IndexError) as failure:
            failures.append(f"{name}: {failure}")
            return None
        if not np.isfinite(value):
            failures.append(f"{name} is not finite")
            return None
        figures[name] = value
        return value

    # the line over the sequence's range (0.15 to 3 ns), without the conversions that read more
    # than half a lap off it (the logic's guard holds such codes out of the loop, counts them and
    # clears the rings); `misreads` counts the rest that lie more than MISREAD_STEPS from it (the
    # design review's R3: it must be 0)
    slope, intercept, kept = tdc.fit_without_misreads(intervals[linear], untrimmed[linear],
                                                      codes_per_lap / 2)
    residual = untrimmed[linear] - (slope * intervals[linear] + intercept)
    for index, error in zip(linear, residual):
        if abs(error) > MISREAD_STEPS:
            print(f"# misread: conversion {index} ({kinds[index]}, {intervals[index] * 1e9:.3f} "
                  f"ns) reads {error:+.1f} steps off the line"
                  + ("" if kept[list(linear).index(index)] else ", over half a lap: left out"))
    figures["line_conversions"] = int(linear.size)
    figures["lap_misreads"] = int(np.count_nonzero(~kept))
    figures["misreads"] = int(np.count_nonzero(np.abs(residual) > MISREAD_STEPS))
    figures["step_ps"] = 1e12 / slope
    figures["linearity_lsb"] = float(np.max(np.abs(residual[kept])))
    good = linear[kept]
    figures["range_top_ns"] = float(np.max(intervals[good]) * 1e9)
    try:
        figures["floor_ps"] = 1e12 * tdc.floor_interval(intervals[good], untrimmed[good], slope,
                                                        intercept)
    except MeasureError as failure:
        # no row reads the floor; the step above does not depend on it
        print(f"# floor: none within 1.5 steps ({failure})")

    if not step_only:
        tail = [i for i, k in enumerate(kinds) if k == "l3c"]
        head = [i for i, k in enumerate(kinds) if k == "l3a"]
        # every code of the 32, misreads too: the sum is what the loop's filter would see
        shaping = figure("accumulated_error_lsb", lambda: tdc.accumulated_error(
            untrimmed[tail], intervals[tail], slope, intercept))
        first_after = figure("first_after_clear_lsb", lambda: abs(
            untrimmed[tail[0]] - (slope * intervals[tail[0]] + intercept)))
        figure("accumulated_error_8_lsb", lambda: tdc.accumulated_error(
            untrimmed[head], intervals[head], slope, intercept))
        if shaping is not None and first_after is not None:
            figures["excursion_error_lsb"] = max(shaping, first_after)
        zero_codes = [results[i]["fixed"] for i, k in enumerate(kinds) if k == "zero"]
        if any(c is None for c in zero_codes):
            failures.append("zero_mean_error_lsb: a zero-mode conversion timed out")
        else:
            zero_mean = np.mean(zero_codes[2:]) / (1 << tdc.FRAC)
            figures["zero_code"] = zero_mean
            figures["zero_mean_error_lsb"] = abs(zero_mean - intercept)
    lap_codes = [untrimmed[i] for i, k in enumerate(kinds) if k == "lap"]
    figure("lap_step_error_lsb", lambda: np.max(np.abs(np.diff(lap_codes) - slope * 0.06e-9)))

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    if failures:
        raise MeasureError("; ".join(failures))


if __name__ == "__main__":
    begun = time.monotonic()
    try:
        main()
    except (SimulationError, MeasureError, KeyError) as failure:
        print(f"tdc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
    print(cost_line(begun))
