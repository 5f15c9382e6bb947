"""MMD bench support: corner headers, the stimulus plan, and counting clk edges per DIV period."""
import os
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from norsha import measure

MODULUS_BASE = 12
# stimulus events sit this far into a clk period: clear of the clk source's own corners
# (ngspice stops on breakpoints of two sources that nearly coincide)
EVENT_PHASE = 0.4
# the specification's corners, as signoff builds them
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 25, "rescap": "nom"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "low"},
}
_RESCAP_FILE = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
                "low": "res_low__cap_low"}
_MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes",
                "models_resistors", "models_capacitors"]


def corner_header(corner, pdk_root=None, seed=1):
    """The ngspice header of a corner: models, res/cap corner, temperature and `.param vdd`."""
    if corner not in CORNERS:
        raise measure.MeasureError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise measure.MeasureError("PDK_ROOT is not set")
    combined = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not combined.is_dir():
        raise measure.MeasureError(f"no combined SKY130 models under {combined}")
    c = CORNERS[corner]
    rescap = c["rescap"]
    files = [f"continuous/parameters_fet_{c['process']}.spice",
             f"continuous/parameters_res_{rescap}.spice",
             f"continuous/parameters_cap_{rescap}.spice"]
    files += [f"continuous/{name}.spice" for name in _MODEL_FILES]
    files += [f"corners/{c['process']}.spice",
              f"corners/{c['process']}/specialized_cells.spice",
              f"rescap/{_RESCAP_FILE[rescap]}.spice",
              f"rescap/{_RESCAP_FILE[rescap]}__lin.spice"]
    lines = [f"* {corner}"]
    lines += [f".param {name}={value}" for name, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1))]
    for name in files:
        path = combined / name
        if not path.is_file():
            raise measure.MeasureError(f"kit file missing: {path}")
        lines.append(f".include {path}")
    lines += [f".option seed={seed}", f".temp {c['temp']}", f".param vdd={c['vdd']}"]
    return "\n".join(lines) + "\n"


def modulus_of(mod):
    """Division ratio of a mod code: 12 + mod for 0..4."""
    if isinstance(mod, bool) or not isinstance(mod, (int, np.integer)) or not 0 <= mod <= 4:
        raise measure.MeasureError(f"mod {mod!r} outside 0..4")
    return MODULUS_BASE + int(mod)


@dataclass
class Plan:
    """Stimulus in clk periods: clk rising edge i is at first_edge_s + i*period_s."""
    period_s: float
    first_edge_s: float
    sync: list = field(default_factory=list)     # (time, level 0/1) corners of the sync pin
    mods: list = field(default_factory=list)     # (time, mod code) from which a code holds
    div_edges: list = field(default_factory=list)  # clk edge indices the DIV edges follow
    releases: list = field(default_factory=list)   # (time, expected latency in clk edges)
    end_s: float = 0.0


def plan(period_s, first_edge_s, moduli, change_after, restart_at, restart_hold=10,
         start_hold=12, release_phases=(EVENT_PHASE, 0.25), tail=4):
    """Sync held from the start, released; MODULI[j] sampled at the j-th DIV edge (the first at
    the release), each new code set CHANGE_AFTER clk periods after the DIV edge before it; sync
    pulsed again two periods later in the period that starts at DIV edge RESTART_AT."""
    codes = [m - MODULUS_BASE for m in moduli]
    for code in codes:
        modulus_of(code)
    if not 1 <= restart_at < len(codes) - 1:
        raise measure.MeasureError("the restart must fall inside the sequence")
    if change_after + 2.5 >= min(moduli) - 1:
        raise measure.MeasureError("mod changes must sit well inside the shortest period")
    t = lambda index: first_edge_s + index * period_s
    p = Plan(period_s, first_edge_s)
    anchor = start_hold                       # edge index before the release
    release = t(anchor + release_phases[0])
    p.sync = [(0.0, 1), (release, 0)]
    p.releases.append((release, moduli[0]))
    p.mods.append((0.0, codes[0]))
    for j in range(1, len(codes)):
        if j == restart_at + 1:
            assert_at = anchor + change_after + 2 + EVENT_PHASE
            release_index = anchor + change_after + 2 + restart_hold
            release = t(release_index + release_phases[1])
            p.sync += [(t(assert_at), 1), (release, 0)]
            p.releases.append((release, moduli[j - 1]))
            anchor = release_index
        p.mods.append((t(anchor + change_after + EVENT_PHASE), codes[j]))
        anchor += moduli[j - 1]
        p.div_edges.append(anchor)
    p.div_edges.append(anchor + moduli[-1])
    p.end_s = t(p.div_edges[-1] + tail)
    return p


def pwl(points, low, high, edge_s, invert=False):
    """ngspice PWL text of level steps (time, 0/1) with EDGE_S ramps; INVERT for a driving inverter."""
    level = lambda bit: (low if bool(bit) == invert else high)
    corners = [(0.0, level(points[0][1]))]
    for time, bit in points[1:]:
        if time <= corners[-1][0] + edge_s:
            raise measure.MeasureError("PWL steps closer than their edge")
        corners += [(time, corners[-1][1]), (time + edge_s, level(bit))]
    return " ".join(f"{time:.6e} {value:g}" for time, value in corners)


def mod_bits(mods, bit):
    return [(time, (code >> bit) & 1) for time, code in mods]


def sampled_modulus(t, bits_msb_first, at, threshold):
    """12 + the mod code the pins hold at each time in AT (bits read against THRESHOLD)."""
    if len(bits_msb_first) != 3:
        raise measure.MeasureError("three mod pins are needed")
    at = np.asarray(at, dtype=float)
    t = np.asarray(t, dtype=float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise measure.MeasureError("a sample time lies outside the waveform")
    code = np.zeros(at.shape, dtype=int)
    for v in bits_msb_first:
        measure._checked(t, v)
        code = 2 * code + (np.interp(at, t, v) > threshold)
    if np.any(code > 4):
        raise measure.MeasureError(f"mod pins hold a code above 4: {sorted(set(code.tolist()))}")
    return MODULUS_BASE + code


def counts_between(clk_rises, div_rises):
    """Clk rising edges in (DIV edge j, DIV edge j+1] for each consecutive pair of DIV edges."""
    clk = np.asarray(clk_rises, dtype=float)
    div = np.asarray(div_rises, dtype=float)
    if div.size < 2:
        raise measure.MeasureError("fewer than two DIV edges")
    if clk.size == 0 or clk[0] > div[0]:
        raise measure.MeasureError("no clk edge before the first DIV edge")
    return np.diff(np.searchsorted(clk, div, side="right"))


def launch_delays(clk_rises, div_rises):
    """Each DIV rising edge's delay after the last clk rising edge before it."""
    clk = np.asarray(clk_rises, dtype=float)
    div = np.asarray(div_rises, dtype=float)
    index = np.searchsorted(clk, div, side="left") - 1
    if div.size == 0 or np.any(index < 0):
        raise measure.MeasureError("a DIV edge has no clk edge before it")
    return div - clk[index]


def latency(clk_rises, release_s, div_rises):
    """Clk rising edges from a sync release to the edge that launches the first DIV edge after
    it (edges in (release, DIV]), and that DIV edge's time."""
    clk = np.asarray(clk_rises, dtype=float)
    div = np.asarray(div_rises, dtype=float)
    after = div[div > release_s]
    if after.size == 0:
        raise measure.MeasureError(f"no DIV edge after the release at {release_s:.4g} s")
    first = after[0]
    return int(np.sum((clk > release_s) & (clk < first))), float(first)


def held_windows(sync_rises, sync_falls, start_s, end_s):
    """Intervals with sync high, from its edges; a sync high at START_S opens the first one."""
    rises = list(np.asarray(sync_rises, dtype=float))
    falls = list(np.asarray(sync_falls, dtype=float))
    if falls and (not rises or falls[0] < rises[0]):
        rises.insert(0, start_s)
    if len(rises) == len(falls) + 1:
        falls.append(end_s)
    order = [time for pair in zip(rises, falls) for time in pair]
    if len(rises) != len(falls) or any(b <= a for a, b in zip(order, order[1:])):
        raise measure.MeasureError("sync edges do not alternate")
    return list(zip(rises, falls))


def check_run(clk_rises, div_rises, held, expected_at):
    """Compare every DIV period with the modulus sampled at its opening edge.

    HELD lists the (start, end) intervals with sync high; EXPECTED_AT(times) gives 12 + mod at
    those times. A DIV edge while held is an error; a period that overlaps a held interval is
    judged by latency instead: the first DIV edge after each release must be launched by the
    (12 + mod at the release)-th clk edge after it. Returns (errors, rows), a row per judgement:
    (kind, time, expected, measured)."""
    div = np.asarray(div_rises, dtype=float)
    rows, errors = [], 0
    for start, end in held:
        stray = div[(div > start) & (div < end)]
        for time in stray:
            rows.append(("held", float(time), 0, 1))
        errors += stray.size
    counts = counts_between(clk_rises, div)
    expected = expected_at(div[:-1])
    for j, count in enumerate(counts):
        if any(start < div[j + 1] and end > div[j] for start, end in held):
            continue
        rows.append(("period", float(div[j]), int(expected[j]), int(count)))
        errors += int(count != expected[j])
    for _, release in held:
        if release >= div[-1]:
            raise measure.MeasureError(f"no DIV edge after the release at {release:.4g} s")
        edges, _ = latency(clk_rises, release, div)
        want = int(expected_at(np.array([release]))[0])
        rows.append(("release", float(release), want, edges))
        errors += int(edges != want)
    return errors, rows
