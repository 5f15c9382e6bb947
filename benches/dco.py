"""DCO bench: range, band overlap, fine step, power and output duty of bias, dco and outbuf."""
import json
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from norsha import dco, measure, spice  # noqa: E402
from norsha.cost import cost_line  # noqa: E402

WINDOW_LOW_HZ = 600e6
WINDOW_HIGH_HZ = 800e6
POWER_TARGET_HZ = 800e6
REFERENCE_HZ = 700e6
WIDEN = 0.03
SETTLE_S = 4e-9
SEGMENT_S = 16e-9
# band 0 runs near 230 MHz at ss: the scan's windows hold five of its periods
SCAN_WINDOW_S = 24e-9
# time step cap: against a 10 ps cap, periods read 0.1 % long at 25 ps and steps between codes
# agree within 0.1 %; at 50 ps the frequency of one code wandered by up to 100 ppm over 1 us
MAX_STEP_S = 25e-12
ENABLE_S = 1e-9


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"dco bench: {name} is not set")
    return value


def scaled_wires(netlist, scale, folder):
    """A copy of NETLIST with every estimated wire load cw_* multiplied by SCALE."""
    units = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    pattern = re.compile(r"^(cw_\S+\s+\S+\s+\S+\s+)([0-9.eE+-]+)([fpn]?)\s*$", re.I)
    lines, count = [], 0
    for line in Path(netlist).read_text().splitlines():
        found = pattern.match(line)
        if found:
            value = float(found.group(2)) * units[found.group(3).lower()] * scale
            line = f"{found.group(1)}{value:.6g}"
            count += 1
        lines.append(line)
    if count == 0:
        raise SystemExit("dco bench: the netlist has no cw_* wire loads to scale")
    copy = Path(folder) / "netlist_wires_scaled.spice"
    copy.write_text("\n".join(lines) + "\n")
    print(f"wire loads: {count} cw_* capacitors scaled by {scale:g}")
    return copy


def window_mean(t, v, begin, end):
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasureError("too few samples in an averaging window")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def bias_start(t, v, begin):
    """Time from BEGIN until V stays within 1 % of its final value."""
    final = v[-1]
    outside = np.nonzero(np.abs(v - final) > 0.01 * abs(final))[0]
    if final <= 0.1 or outside.size == 0:
        raise measure.MeasureError("the start-up bias never moved or never settled")
    return float(t[min(outside[-1] + 1, t.size - 1)] - begin)


def main():
    started = time.time()
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    scale = float(os.environ.get("DCO_WIRE_SCALE", "1"))
    if scale != 1:
        netlist = scaled_wires(netlist, scale, folder)
    vdd = dco.header_vdd(header)
    points = {}

    # scan: band 0, each band bit, the fine bank at both ends of the range
    schedule, table, periods = dco.run_schedule(header, netlist, folder, "scan", dco.SCAN_CODES,
                                                settle=SETTLE_S, window=SCAN_WINDOW_S,
                                                max_step=MAX_STEP_S)
    points["scan"] = table["time"].size
    bands = dco.band_table(periods)
    fmin = 1 / periods[0]
    fmax = 1 / periods[-1]
    edges = measure.crossings(table["time"], table["v(outp)"], vdd / 2, "rise")
    ring_start = edges[edges > ENABLE_S][0] - ENABLE_S
    bias_start_s = bias_start(table["time"], table["v(vbn_start)"], ENABLE_S)
    scanned = time.time()

    # pairs reaching into the window, which is widened for the error of the scan's prediction
    pairs = dco.pairs_in_window(bands.f_low, bands.f_high, WINDOW_LOW_HZ * (1 - WIDEN),
                                WINDOW_HIGH_HZ * (1 + WIDEN))
    if not pairs:
        raise SystemExit("dco bench: no band reaches into 600-800 MHz")
    major = [band for band in pairs if dco.major_carry(band)]
    minor = [band for band in pairs if not dco.major_carry(band)]

    # one run holds the rest: the low bits' steps and the fine bank around the middle of the
    # window (they predict the minor pairs), every major pair, the band nearest 800 MHz at two
    # fine codes, and last a change of DRIFT_BANDS bands onto the reference, held for the drift
    reference = dco.nearest_band(bands.f_low, bands.f_high, REFERENCE_HZ)
    band_800 = dco.nearest_band(bands.f_low, bands.f_high, POWER_TARGET_HZ)
    local = dco.local_codes(reference)
    codes = list(local)
    for band in major:
        codes += [(band, 0), (band + 1, 0), (band, dco.FINE_UNITS)]
    power_index = len(codes)
    codes += [(band_800, 16), (band_800, 48)]
    drift_from = reference - dco.DRIFT_BANDS
    if drift_from < 0:
        drift_from = reference + dco.DRIFT_BANDS
    codes += [(drift_from, 0), (reference, 0)]
    hold = dco.DRIFT_LATE_S + 5e-9 - (SETTLE_S + SEGMENT_S)
    schedule2, table2, periods2 = dco.run_schedule(header, netlist, folder, "window", codes,
                                                   settle=SETTLE_S, window=SEGMENT_S, hold=hold,
                                                   max_step=MAX_STEP_S)
    points["window"] = table2["time"].size
    t2 = table2["time"]

    steps = dco.local_steps(reference, periods2[:len(local)])
    triples = {band: dco.minor_pair(1 / bands.f_low[band], steps, band) for band in minor}
    for index, band in enumerate(major):
        low, next_low, high = 1 / periods2[len(local) + 3 * index:len(local) + 3 * index + 3]
        triples[band] = (low, high, next_low)
    overlap = {band: dco.pair_overlap(*triple) for band, triple in triples.items()}
    reach = {band: dco.fine_range_steps(*triple) for band, triple in triples.items()}
    overlap_min = measure.worst(overlap.values(), "min")
    reach_min = measure.worst(reach.values(), "min")
    worst_band = min(overlap, key=overlap.get)
    least_reach_band = min(reach, key=reach.get)

    point = dco.BandPoint(band_800, 16, 48, 1 / periods2[power_index],
                          1 / periods2[power_index + 1])
    power_windows = [schedule2.window(power_index), schedule2.window(power_index + 1)]
    supplies = {name: np.mean([-window_mean(t2, table2[f"i({name})"], *span) * vdd
                               for span in power_windows])
                for name in ("vdd", "vbuf", "vstart")}
    power = supplies["vdd"] + supplies["vbuf"]
    duty = dco.duty(t2[t2 <= power_windows[-1][1]], table2["v(ckout)"][t2 <= power_windows[-1][1]],
                    vdd / 2, settle=power_windows[0][0])
    upper = min(band_800 + 1, dco.BANDS - 1)
    step = bands.f_low[upper] - bands.f_low[upper - 1]
    drift = dco.drift_ppm(t2, table2["v(outp)"], vdd / 2, schedule2.change(len(codes) - 1))

    print(f"low bits measured around band {reference}; {len(minor)} pairs predicted, "
          f"{len(major)} simulated: " + ", ".join(f"{band}/{band + 1} {overlap[band]:.1f} %"
                                                   for band in major))
    print(f"least overlap at {worst_band}/{worst_band + 1}; least fine range at "
          f"{least_reach_band}/{least_reach_band + 1}")
    print(f"band nearest {POWER_TARGET_HZ / 1e6:g} MHz: {band_800}, "
          f"f0 {point.f0_hz / 1e6:.3f} MHz, Kdco {point.kdco_hz / 1e3:.1f} kHz per fine LSB")
    print(f"drift: band {drift_from} to {reference}, {drift:+.1f} ppm from "
          f"{dco.DRIFT_EARLY_S * 1e9:.0f} ns to {dco.DRIFT_LATE_S * 1e6:g} us after the change")
    print(f"fmin_mhz = {fmin / 1e6:.2f}")
    print(f"fmax_mhz = {fmax / 1e6:.2f}")
    print(f"overlap_min_pct = {overlap_min:.2f}")
    print(f"fine_lsb_khz = {point.kdco_hz / 1e3:.2f}")
    print(f"band_step_pct = {100 * step / bands.f_low[band_800]:.3f}")
    print(f"fine_range_steps_min = {reach_min:.2f}")
    print(f"drift_ppm = {abs(drift):.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"outbuf_power_mw = {supplies['vbuf'] * 1e3:.3f}")
    print(f"bias_power_mw = {supplies['vstart'] * 1e3:.4f}")
    print(f"duty_pct = {100 * duty:.2f}")
    print(f"ring_start_ns = {ring_start * 1e9:.2f}")
    print(f"bias_start_ns = {bias_start_s * 1e9:.1f}")
    simulated = [(band, fine, 1 / period) for (band, fine), period
                 in zip(list(dco.SCAN_CODES) + codes, list(periods) + list(periods2))]
    (folder / "dco_results.json").write_text(json.dumps({
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "wire_scale": scale,
        "predicted_low_hz": list(bands.f_low),
        "predicted_high_hz": list(bands.f_high),
        "simulated": simulated,
        "overlap_pct": {str(band): value for band, value in overlap.items()},
        "fine_range_steps": {str(band): value for band, value in reach.items()},
        "drift_ppm": drift,
    }, indent=1))
    print(f"# ngspice calls: 2; time points: scan {points['scan']}, window {points['window']}; "
          f"scan {scanned - started:.0f} s, window {time.time() - scanned:.0f} s")
    print(f"wall_time_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    begun = time.monotonic()
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as failure:
        raise SystemExit(f"dco bench: {failure}")
    print(cost_line(begun))
