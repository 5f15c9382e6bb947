"""TDC bench: one ngspice run of the transistor TDC through a sequence of conversions, one
every 20 ns as in the loop; the codes come from the readout arithmetic (norsha.tdc.Readout,
cross-checked against rtl/tdc_readout.sv by tests/test_tdc.py)."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from norsha import tdc  # noqa: E402
from norsha.measure import MeasureError  # noqa: E402
from norsha.spice import SimulationError, read_table, run_ngspice  # noqa: E402
PERIOD = tdc.PERIOD

CALIBRATION = [0.05, 0.15, 0.30, 0.60, 1.00, 1.50, 2.00, 2.50, 3.00]
BOUNDARY = [0.80 + 0.06 * k for k in range(8)]


def schedule():
    """Cycles: (kind, interval in s or None, clear in the low phase after it, zero mode)."""
    cycles = [("warm", 0.5e-9, False, False), ("warm", 0.5e-9, False, False)]
    for interval in CALIBRATION:
        cycles.append(("cal", interval * 1e-9, False, False))
    cycles += [("lap", t * 1e-9, False, False) for t in BOUNDARY]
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
    cycles = schedule()
    if not os.environ.get("TDC_BENCH_REREAD"):
        run_ngspice(tdc.deck(cycles, header, netlist), folder, "tdc_run")
    table = read_table(folder / "tdc_run.txt")
    words, times, rises = tdc.capture(table, cycles, vdd)
    kinds = [c[0] for c in cycles]
    intervals = np.array([c[1] if c[1] is not None else np.nan for c in cycles])
    cleared = [index > 0 and cycles[index - 1][2] for index in range(len(cycles))]

    # stage delays straight from the counter clocks (tap 0 of each ring): slow ring over the cycle
    # whose STOP is missing (it runs until REF falls), fast ring over the 1.5 ns conversions
    t = table["time"]
    missing = kinds.index("missing")
    slow_period = tdc.ring_period(t, table["v(stap0)"], vdd / 2,
                                  [(rises[missing] + 1e-9, rises[missing] + 9e-9)])
    fast_period = tdc.ring_period(t, table["v(ftap0)"], vdd / 2,
                                  [(rises[i], rises[i] + PERIOD / 2) for i, k in enumerate(kinds)
                                   if k == "l3b"])
    print(f"stage_slow_ps = {slow_period / 2 / tdc.STAGES * 1e12:.4g}")
    print(f"stage_fast_ps = {fast_period / 2 / tdc.STAGES * 1e12:.4g}")
    print(f"delta_rings_ps = {(slow_period - fast_period) / 2 / tdc.STAGES * 1e12:.4g}")
    valid = [i for i, k in enumerate(kinds) if k in ("cal", "lap", "l3a", "l3b", "l3c")
             and np.isfinite(times[i])]
    print(f"conversion_ns_max = {np.max(times[valid]) * 1e9:.4g}")
    lap_cycles = [i for i, k in enumerate(kinds) if k == "lap"]
    span = (t >= rises[lap_cycles[1]]) & (t <= rises[lap_cycles[-1]])
    energy = -np.trapezoid(table["i(vdd)"][span], t[span]) * vdd
    print(f"power_mw = {energy / (t[span][-1] - t[span][0]) * 1e3:.4g}")

    # weights from every shaped conversion of known interval (not a held-out set; the first
    # reading after the L3 clear is held out); every conversion carries the rings' state on
    cal = [k in ("cal", "lap", "l3a", "l3b", "l3c") and not cleared[i]
           for i, k in enumerate(kinds)]
    # the first zero-mode conversion starts from cleared rings at a known interval (zero at the
    # pins): it sets the clear offset
    cal[kinds.index("zero")] = True
    zero_at = np.array([0.0 if k == "zero" else intervals[i] for i, k in enumerate(kinds)])
    step, codes_per_lap, clear_offset = tdc.calibrate(zero_at, words, cleared, cal)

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
    trim_done = kinds.index("l3a")
    untrimmed[trim_done:] += readout.trim / (1 << tdc.FRAC)
    linear = [i for i, k in enumerate(kinds) if k in ("cal", "lap", "l3a", "l3b", "l3c")
              and not results[i]["saturated"] and not results[i]["unshaped"]]
    figures, failures = {"delta_ps": step * 1e12, "codes_per_lap": codes_per_lap,
                         "clear_offset_lsb": clear_offset}, []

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

    slope, intercept, residual = tdc.line_fit(intervals[linear], untrimmed[linear])
    figures["sweep_residual_max_lsb"] = float(np.max(np.abs(residual)))
    floor = figure("floor_ps", lambda: 1e12 * tdc.floor_interval(
        intervals[linear], untrimmed[linear], slope, intercept))
    if floor is not None:
        ranged = [i for i in linear if intervals[i] * 1e12 >= floor]
        slope, intercept, residual = tdc.line_fit(intervals[ranged], untrimmed[ranged])
        figures["step_ps"] = 1e12 / slope
        figures["range_top_ns"] = float(np.max(intervals[ranged]) * 1e9)
        figures["linearity_lsb"] = float(np.max(np.abs(residual)))
    else:
        ranged = linear
        failures.append("step_ps: no linear range, so no step")

    tail = [i for i, k in enumerate(kinds) if k == "l3c"]
    head = [i for i, k in enumerate(kinds) if k == "l3a"]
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
        print(f"{name} = {value:.4g}")
    if failures:
        raise MeasureError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError) as failure:
        print(f"tdc bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
