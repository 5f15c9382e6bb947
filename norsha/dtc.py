"""DTC measurements: delay at a list of codes in one ngspice session, and the code-line fit."""
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from norsha import measure, spice

BITS = 10
FULL_CODE = (1 << BITS) - 1
REFERENCE_HZ = 50e6
SOURCE_OHMS = 50
# DIV is high for 2 to 4 DCO periods; 2 periods at 800 MHz is the shortest pulse
DIV_HIGH_S = 2.5e-9
DIV_RISE_AT_S = 1e-9
SOURCE_EDGE_S = 100e-12
RUN_S = 22e-9
# energy is taken over one reference period from just before the DIV rise
POWER_WINDOW_S = 1 / REFERENCE_HZ
POWER_LEAD_S = 0.5e-9
MAX_STEP_S = 5e-12
# STOP input of the TDC and its route: estimates until the TDC is drawn
STOP_PFET_W = 1.0
STOP_NFET_W = 0.5
STOP_WIRE_F = 10e-15
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def pins():
    return [f"code{bit}" for bit in range(BITS - 1, -1, -1)]


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= FULL_CODE:
        raise measure.MeasureError(f"DTC code {code!r} outside 0..{FULL_CODE}")
    return int(code)


def header_vdd(header):
    """The supply of a signoff header, from its `.param vdd=` line."""
    path = Path(header)
    if not path.is_file():
        raise measure.MeasureError(f"no header {path}")
    hits = re.findall(r"(?im)^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", path.read_text())
    if len(hits) != 1:
        raise measure.MeasureError(f"header {path} must set vdd exactly once")
    return float(hits[0])


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise measure.MeasureError("PDK_ROOT is not set")
    path = Path(root) / KIT_CELLS
    if not path.is_file():
        raise measure.MeasureError(f"no kit cell library at {path}")
    return path


def deck(header, netlist, codes, folder, vdd):
    """One ngspice deck: a DIV pulse through 50 ohm and inv_2, the code bits through inv_2,
    the STOP load, and one transient a code with the code sources altered in between."""
    codes = [check_code(code) for code in codes]
    if not codes:
        raise measure.MeasureError("no codes to measure")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise measure.MeasureError(f"no file {path}")
    lines = [
        "* DTC delay at a list of codes",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        f".include {kit_cells()}",
        "vdd vdd 0 {vdd}",
        "vdtc vdtc 0 {vdd}",
        # DIV: one low-going source pulse, so the kit inverter puts out a high one
        f"vdiv source 0 pulse({{vdd}} 0 {DIV_RISE_AT_S} {SOURCE_EDGE_S} {SOURCE_EDGE_S} "
        f"{DIV_HIGH_S} 1u)",
        f"rdiv source divin {SOURCE_OHMS}",
        "xdiv divin 0 0 vdd vdd div sky130_fd_sc_hd__inv_2",
    ]
    first = codes[0]
    for bit in range(BITS):
        level = "0" if (first >> bit) & 1 else f"{vdd}"
        lines.append(f"vb{bit} nb{bit} 0 {level}")
        lines.append(f"xb{bit} nb{bit} 0 0 vdd vdd code{bit} sky130_fd_sc_hd__inv_2")
    lines += [
        "xdut div " + " ".join(pins()) + " out vdtc 0 dtc",
        f"xstopp stopb out vdd vdd sky130_fd_pr__pfet_01v8 w={STOP_PFET_W} l=0.15 "
        f"ad={STOP_PFET_W * 0.29:.3f} as={STOP_PFET_W * 0.29:.3f} "
        f"pd={2 * STOP_PFET_W + 0.58:.2f} ps={2 * STOP_PFET_W + 0.58:.2f}",
        f"xstopn stopb out 0 0 sky130_fd_pr__nfet_01v8 w={STOP_NFET_W} l=0.15 "
        f"ad={STOP_NFET_W * 0.29:.3f} as={STOP_NFET_W * 0.29:.3f} "
        f"pd={2 * STOP_NFET_W + 0.58:.2f} ps={2 * STOP_NFET_W + 0.58:.2f}",
        f"cw_stop out 0 {STOP_WIRE_F}",
        "cw_stopb stopb 0 2f",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    for index, code in enumerate(codes):
        if index:
            for bit in range(BITS):
                level = "0" if (code >> bit) & 1 else f"{vdd}"
                lines.append(f"alter vb{bit} dc={level}")
        lines.append(f"tran 1p {RUN_S} 0 {MAX_STEP_S}")
        lines.append(f"wrdata {Path(folder).resolve() / f'code_run{index}.txt'} "
                     "v(div) v(out) i(vdtc)")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class Edges:
    """One run: in-rise to out-rise and in-fall to out-fall delays, energy of one period."""
    code: int
    rise_s: float
    fall_s: float
    out_high_s: float
    energy_j: float

    @property
    def power_w(self):
        return self.energy_j * REFERENCE_HZ


def _one(values, what):
    if len(values) != 1:
        raise measure.MeasureError(f"{what}: {len(values)} crossings, one expected")
    return float(values[0])


def edges(t, div, out, supply_current, vdd, code=0):
    """Delays of both edges of one DIV pulse through the DTC, and the DTC's energy over one
    reference period. A swallowed, doubled or runt output pulse is an error."""
    half = vdd / 2
    t = np.asarray(t, dtype=float)
    in_rise = _one(measure.crossings(t, div, half, "rise"), "DIV rise")
    in_fall = _one(measure.crossings(t, div, half, "fall"), "DIV fall")
    if in_fall <= in_rise:
        raise measure.MeasureError("DIV falls before it rises")
    out_rise = _one(measure.crossings(t, out, half, "rise"), "DTC output rise")
    out_fall = _one(measure.crossings(t, out, half, "fall"), "DTC output fall")
    if not in_rise < out_rise < out_fall:
        raise measure.MeasureError("DTC output edges out of order")
    out = np.asarray(out, dtype=float)
    high = out[(t > out_rise) & (t < out_fall)]
    if high.size == 0 or high.max() < 0.9 * vdd:
        raise measure.MeasureError("DTC output pulse does not reach 90 % of the supply")
    if out[0] > 0.1 * vdd or out[-1] > 0.1 * vdd:
        raise measure.MeasureError("DTC output is not low before and after the pulse")
    begin = in_rise - POWER_LEAD_S
    end = begin + POWER_WINDOW_S
    if begin < t[0] or end > t[-1]:
        raise measure.MeasureError("run too short for one reference period of energy")
    inside = (t >= begin) & (t <= end)
    # the supply source's current is negative while it delivers
    current = np.asarray(supply_current, dtype=float)[inside]
    energy = -vdd * float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(t[inside])))
    if not np.isfinite(energy) or energy <= 0:
        raise measure.MeasureError("DTC supply energy is not a positive number")
    return Edges(code, out_rise - in_rise, out_fall - in_fall, out_fall - out_rise, energy)


def measure_codes(header, netlist, folder, codes):
    """Delays of the DTC at CODES, one transient each in one ngspice session; returns a list
    of Edges in the order of CODES."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = header_vdd(header)
    text = deck(header, netlist, codes, folder, vdd)
    spice.run_ngspice(text, folder, "dtc_codes")
    results = []
    for index, code in enumerate(codes):
        table = spice.read_table(folder / f"code_run{index}.txt")
        for name in ("time", "v(div)", "v(out)", "i(vdtc)"):
            if name not in table:
                raise spice.SimulationError(f"run {index} wrote no {name}")
        results.append(edges(table["time"], table["v(div)"], table["v(out)"],
                             table["i(vdtc)"], vdd, code))
    return results


def bench_codes():
    """Codes of the bench: zero, each bit alone, full code, and whole codes for superposition."""
    return [0] + [1 << bit for bit in range(BITS)] + [FULL_CODE, 127, 341, 511, 682, 895]


def predicted(delays):
    """Delay at every code from code zero and each bit alone, by superposition."""
    zero = delays[0]
    weights = np.array([delays[1 << bit] - zero for bit in range(BITS)])
    every = np.arange(FULL_CODE + 1)
    bits = (every[:, None] >> np.arange(BITS)[None, :]) & 1
    return every, zero + bits @ weights


def figures(delays):
    """DELAYS maps code to in-rise to out-rise delay (s). Needs code 0, each bit alone and
    the full code. The line is fitted to the superposed delays of all codes; INL is the worst
    distance from it of those and of every directly measured code. With the bow removed: the
    worst distance of the measured codes from a second-order fit through them."""
    need = [0, FULL_CODE] + [1 << bit for bit in range(BITS)]
    missing = [code for code in need if code not in delays]
    if missing:
        raise measure.MeasureError(f"no delay for codes {missing}")
    for code, value in delays.items():
        check_code(code)
        if not np.isfinite(value):
            raise measure.MeasureError(f"delay at code {code} is not finite")
    every, superposed = predicted(delays)
    slope, intercept, residue = measure.linear_fit(every, superposed)
    measured = np.array(sorted(delays))
    direct = np.array([delays[code] for code in measured]) - (slope * measured + intercept)
    off_line = np.concatenate([residue, direct])
    measured_delays = np.array([delays[code] for code in measured])
    bow = np.polyfit(measured, measured_delays, 2)
    residue2 = measured_delays - np.polyval(bow, measured)
    superposition = np.array([delays[code] - superposed[code] for code in measured])
    return {
        "d0_s": delays[0],
        "span_s": delays[FULL_CODE] - delays[0],
        "step_s": slope,
        "inl_s": measure.worst(np.abs(off_line), "max"),
        "inl_bow_removed_s": measure.worst(np.abs(residue2), "max"),
        "superposition_s": measure.worst(np.abs(superposition), "max"),
    }
