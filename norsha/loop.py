"""Pieces shared by the loop decks: register presets, the REF source, the logic's cycle log,
the fits of the blocks at a corner, the settling deck of the loop bench, the pieces of the top's
decks (the cycles bench's are norsha.cycles), and the measurements of their runs."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from norsha import dco, dtc, measure, spice, tdc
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


def points_by_phase(times, ref_edges, bounds):
    """Time points of a run in each part of the reference cycle: BOUNDS are the parts' edges in
    seconds after a REF rising edge (0 < b1 < ... < T_REF). Returns the points a cycle in each
    part, counted over the whole cycles between the first and the last of REF_EDGES."""
    times = np.asarray(times, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    bounds = [0.0] + list(bounds) + [T_REF]
    if len(ref_edges) < 2 or any(b <= a for a, b in zip(bounds, bounds[1:])):
        raise SimulationError("points by phase needs two REF edges and rising part bounds")
    inside = times[(times >= ref_edges[0]) & (times < ref_edges[-1])]
    cycle = np.searchsorted(ref_edges, inside, side="right") - 1
    phase = inside - ref_edges[cycle]
    counts = np.histogram(phase, bins=bounds)[0]
    return counts / (len(ref_edges) - 1)


_COST = {"points": r"Transient timepoints\s*=\s*(\d+)",
         "iterations": r"Transient iterations\s*=\s*(\d+)",
         "seconds": r"Transient analysis time\s*=\s*([0-9.eE+-]+)"}


def run_cost(log_text):
    """Time points, iterations and analysis seconds that ngspice's rusage printed for a run."""
    found = {}
    for name, pattern in _COST.items():
        hits = re.findall(pattern, log_text)
        if not hits:
            raise SimulationError(f"the run's log has no rusage line for {name}")
        found[name] = float(hits[-1])
    return found


# ---- decks of the loop and cycles benches ----------------------------------------------------

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ["norsha_cosim.v", "mmd_behav.v", "dtc_behav.v", "loop_top.v"]
SUPPLIES = ["vdd_ref", "vdd_bias", "vdd_dco", "vdd_mmd", "vdd_dtc", "vdd_tdc", "vdd_out"]
FIRST_REF = 5e-9
FCW = 14.25
# DTC code offset: keeps D0 + g*r inside the 10-bit code for g up to about 900
OFFSET_CODE = 64
# phase setpoint T0: DIVD this long after REFCK in lock
SETPOINT_S = 1e-9
# largest time step of the settling run, whose oscillator is the model; checked against a 10 ps
# run (docs/blocks/loop.md)
MAX_STEP_S = 50e-12
RUSAGE = "rusage traniter tranpoints trantime"


def block_ports(block):
    text = (ROOT / "circuits" / f"{block}.spice").read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{block}\s+(.*?)\n(?!\+)", text)
    if not found:
        raise SimulationError(f"circuits/{block}.spice has no .subckt {block}")
    return found.group(1).replace("\n+", " ").split()


def raw_pins():
    """The TDC's raw outputs, in its port order: the logic's raw vector, MSB first; the TDC
    level above its leaf cells is circuits/tdc.spice."""
    ports = block_ports("tdc")
    return ports[ports.index("clear") + 1:ports.index("vdd")]


@dataclass
class TdcFit:
    step_s: float            # Vernier step
    slow_s: float            # stage delays, for the behavioural TDC of the swap runs
    fast_s: float
    weight_words: tuple      # TDC_W0 (clear offset), TDC_W1 (codes per lap)


@dataclass
class Fit:
    """What the loop benches measure of the blocks at their corner before closing the loop."""
    band: int
    f_ref_hz: float          # DCO frequency at fine code FINE_REF of the band
    kdco_hz: float           # Hz per fine LSB
    dtc_step_s: float
    dtc_d0_s: float
    tdc: TdcFit              # step and readout weights
    fine_ref: int = 32

    def fine_for(self, f_hz):
        return self.fine_ref + (f_hz - self.f_ref_hz) / self.kdco_hz

    def describe(self):
        return (f"band {self.band}, f({self.fine_ref}) {self.f_ref_hz / 1e6:.3f} MHz, "
                f"Kdco {self.kdco_hz / 1e3:.1f} kHz, DTC step {self.dtc_step_s * 1e12:.3f} ps, "
                f"D0 {self.dtc_d0_s * 1e9:.3f} ns, TDC step {self.tdc.step_s * 1e12:.3f} ps, "
                f"weights {self.tdc.weight_words[0]:#06x} {self.tdc.weight_words[1]:#06x}")


# The loop's TDC calibration, as norsha.tdc.measure_for_loop makes it: two warm-up conversions,
# eleven over about ten laps (the last clears the rings after it) and one in zero mode from
# cleared rings. Seven of these intervals alone (0.15 ns to 3 ns in even steps, 50 ps steps)
# gave 11.7 ps and 21.7 codes a lap at tt; twelve, with 0.05 ns first, gave 7.18 ps and 46.0
# (50 ps steps) and 7.40 ps and 42.6 (10 ps steps). At ss the TDC read 0.05 ns as an early
# conversion (STOP before START: below its floor there), which leaves the rings in no known
# state and stopped both loop benches' fits, so the list starts at 0.15 ns; the loop never works
# below a few hundred ps. The loop runs use the same largest step as their fit, so the weights
# match the TDC as those runs simulate it.
TDC_CALIBRATION_NS = [0.15, 0.30, 0.60, 1.00, 1.50, 2.00, 2.50, 3.00, 0.45, 1.25, 2.25]


def tdc_fit(header, netlist, folder, max_step_s=MAX_STEP_S):
    """Vernier step, stage delays and readout weights from the TDC deck of norsha.tdc run over
    TDC_CALIBRATION_NS with the loop runs' largest step."""
    cycles = [("warm", 0.5e-9, False, False)] * 2
    cycles += [("cal", interval * 1e-9, False, False) for interval in TDC_CALIBRATION_NS]
    cycles[-1] = cycles[-1][:2] + (True, False)
    cycles.append(("cal", 0.0, False, True))
    text = tdc.deck(cycles, header, netlist).replace("tdc_run.txt", "tdc_fit.txt")
    transient = re.compile(r"(?m)^tran 10p (\S+)$")
    if len(transient.findall(text)) != 1:
        raise SimulationError("the TDC deck has no single 'tran 10p STOP' line to cap")
    text = transient.sub(lambda found: f"tran 10p {found.group(1)} 0 {max_step_s:.3e}", text)
    spice.run_ngspice(text, folder, "tdc_fit")
    words, _, _ = tdc.capture(read_table(Path(folder) / "tdc_fit.txt"), cycles, dco.header_vdd(header))
    cleared = [index > 0 and cycles[index - 1][2] for index in range(len(cycles))]
    step, codes_per_lap, clear_offset = tdc.calibrate(
        [cycle[1] for cycle in cycles], words, cleared, [cycle[0] == "cal" for cycle in cycles])
    readout = tdc.Readout(codes_per_lap, clear_offset)
    fast = codes_per_lap * step / (2 * tdc.STAGES)
    return TdcFit(step, fast + step, fast, (readout.clear_weight & 0xFFFF, readout.lap_weight))


def fit_blocks(header, netlist, folder, max_step_s=MAX_STEP_S):
    """Measure what the loop needs of its blocks at this corner: the band for FCW, Kdco there,
    the DTC over the codes used, and the TDC step and readout weights with the largest step of
    the loop run that uses them."""
    target = FCW / T_REF
    point = dco.band_point(header, netlist, Path(folder) / "fit_dco", target)
    codes = [OFFSET_CODE, OFFSET_CODE + 256, OFFSET_CODE + 512]
    runs = dtc.measure_codes(header, netlist, Path(folder) / "fit_dtc", codes)
    step, intercept, _ = measure.linear_fit([run.code for run in runs], [run.rise_s for run in runs])
    tdc_found = tdc_fit(header, netlist, Path(folder) / "fit_tdc", max_step_s)
    f_ref = point.f0_hz + point.kdco_hz * 32
    return Fit(band=point.band, f_ref_hz=f_ref, kdco_hz=point.kdco_hz, dtc_step_s=step,
               dtc_d0_s=intercept, tdc=tdc_found)


@dataclass
class Presets:
    band: int
    fine: int
    gain: int                # DTC gain, Q10.6 DTC steps per DCO period
    offset: int              # DTC code offset D0
    kp: int                  # Q4.12
    ki: int                  # Q0.16
    weights: tuple           # TDC_W0, TDC_W1
    setpoint: int            # TDC codes that the loop holds DIVD after REFCK
    trim: int = None         # TDC trim to load; None runs the zero trim
    capture: bool = False    # take the phase found on entering TRACK as the setpoint
    align_k: int = 0         # first modulus N - k after the sync release
    extra: list = field(default_factory=list)

    def writes(self, preload):
        """Register writes: at cycle 0 (preloaded at reset release) or one a cycle."""
        low, high = fcw_words(FCW)
        writes = [(KP, self.kp), (KI, self.ki), (BAND, self.band),
                  (FINE, self.fine), (DTC_OFFSET, self.offset),
                  (GAIN, self.gain), (FCW_LO, low), (FCW_HI, high),
                  (TDC_W0, self.weights[0]), (TDC_W1, self.weights[1]),
                  (SETPOINT, self.setpoint),
                  (CAL, ((self.align_k & 0x7) << 4) | MU_SHIFT)]
        control = RUN
        if self.trim is not None:
            writes.append((TDC_TRIM, self.trim & 0xFFFF))
            control |= KEEP_TRIM
        if self.capture:
            control |= CAPTURE_PHASE
        writes += self.extra
        if preload:
            return [(0, address, value) for address, value in writes] + [(0, CTRL, control)]
        timed = [(cycle + 1, address, value) for cycle, (address, value) in enumerate(writes)]
        return timed + [(len(writes) + 2, CTRL, control)]


# proportional gain of the loop a reference cycle, KP*Kdco*T_REF/(f*step): with the integral
# gain below and the logic's 2.0-cycle loop delay, G = 0.080 puts the closed loop's -3 dB
# bandwidth at 1.00 MHz with 1.94 dB of peaking at damping 0.8 (z-domain figures of the logic's
# block note)
G_LOOP = 0.080
DAMPING = 0.8
# LMS step of the CAL register, its reset value (the DTC gain LMS stays off: CTRL cal_on clear)
MU_SHIFT = 10
# the MMD's retiming and the wire from DIV to the DTC, an estimate for the ALIGN release
DIV_PATH_S = 50e-12


def gains(fit):
    """KP and KI for a 1 MHz loop at damping 0.8 from the measured Kdco and TDC step."""
    f = FCW / T_REF
    kp = G_LOOP * f * fit.tdc.step_s / (fit.kdco_hz * T_REF)
    ki = kp * G_LOOP / (4 * DAMPING ** 2)
    return kp, ki


def presets_for(fit, fine, trim=None, capture=False):
    kp, ki = gains(fit)
    t_dco = T_REF / FCW
    gain = round(t_dco / fit.dtc_step_s * 64)
    if not 0 < kp < 16 or not 0 < ki < 1 or not 0 < gain < 2**16:
        raise SimulationError(f"gains out of their registers: KP {kp}, KI {ki}, g {gain / 64}")
    return Presets(band=fit.band, fine=int(np.clip(round(fine), 0, 64)), gain=gain,
                   offset=OFFSET_CODE, kp=round(kp * 4096), ki=round(ki * 65536),
                   weights=fit.tdc.weight_words, setpoint=round(SETPOINT_S / fit.tdc.step_s),
                   trim=trim, capture=capture, align_k=align_k(fit))


def align_k(fit):
    """k of the first modulus N - k after the sync release, so that the first DIVD lands within
    half a DCO period of the setpoint. The first DIV edge comes on the MMD's M-th DCO edge, up to
    one DCO period before M*Tdco after the release on a REF edge; DIVD follows it by the DTC's
    delay at OFFSET_CODE and the DIV path. The time error of that edge is then between
    e - Tdco and e, with e = (N - k - FCW)*Tdco + delay - T0; k centres it."""
    t_dco = T_REF / FCW
    delay = fit.dtc_d0_s + OFFSET_CODE * fit.dtc_step_s + DIV_PATH_S
    k = round(int(FCW) - FCW - 0.5 + (delay - SETPOINT_S) / t_dco)
    if not -4 <= k <= 3:
        raise SimulationError(f"the ALIGN release needs k = {k}, outside the CAL field's -4..3")
    return k


def build_logic(folder, fit, ext_divd, ext_raw):
    """Compile the logic and the loop's Verilog side for d_cosim into FOLDER."""
    vvp = Path(folder) / "loop_top.vvp"
    sources = [str(ROOT / "rtl" / name) for name in LOGIC_RTL]
    sources += [str(ROOT / "model" / "cosim" / name) for name in COSIM]
    sources.append(str(ROOT / "model" / "tdc_behav.v"))
    parameters = [f"-Ploop_top.RAW_W={len(raw_pins())}", f"-Ploop_top.EXT_DIVD={int(ext_divd)}",
                  f"-Ploop_top.EXT_RAW={int(ext_raw)}",
                  f"-Ploop_top.DTC_OFFSET_PS={fit.dtc_d0_s * 1e12:.3f}",
                  f"-Ploop_top.DTC_STEP_PS={fit.dtc_step_s * 1e12:.4f}",
                  f"-Ploop_top.TDC_SLOW_NS={fit.tdc.slow_s * 1e9:.5f}",
                  f"-Ploop_top.TDC_FAST_NS={fit.tdc.fast_s * 1e9:.5f}",
                  f"-Pnorsha_cosim.RAW_W={len(raw_pins())}"]
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", "loop_top", "-o", str(vvp)] + parameters
                              + sources, capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise SimulationError("iverilog is not installed") from missing
    if done.returncode != 0:
        raise SimulationError("iverilog failed:\n" + done.stdout + done.stderr)
    return vvp.name


def build_model(folder, name="dco_div"):
    osdi = Path(folder) / f"{name}.osdi"
    try:
        done = subprocess.run(["openvaf", "-o", str(osdi), str(ROOT / "model" / f"{name}.va")],
                              capture_output=True, text=True)
    except FileNotFoundError as missing:
        raise SimulationError("openvaf is not installed") from missing
    if done.returncode != 0:
        raise SimulationError("openvaf failed:\n" + done.stdout + done.stderr)
    return osdi.name


def vector(prefix, names):
    return " ".join(f"{prefix}{name}" for name in names)


def bits(name, width):
    return [f"{name}{index}" for index in range(width - 1, -1, -1)]


def driver_lines():
    """The logic's lines bound for a circuit, complemented (<pin>_l), in the top's port order."""
    return (["en_l"] + [f"{name}_l" for name in bits("band", 8)]
            + [f"fine{index}_l" for index in range(63, -1, -1)]
            + [f"{name}_l" for name in bits("mod", 3)] + ["sync_l"]
            + [f"{name}_l" for name in bits("code", 10)] + ["zero_l", "clear_l"])


def logic_block(vvp, vdd, ext_divd, ext_raw, idle=()):
    """Bridges and the d_cosim instance; returns deck lines and the analog nodes it drives.
    The lines named in IDLE end on nodes of their own (<name>_idle), and the deck holds those
    lines by sources: the logic and its bridges are in the run, those codes of it are not."""
    raw = raw_pins()
    inputs = ["d_refck", "d_div", "d_divd" if ext_divd else "d_low"]
    inputs += [f"d_{name}" if ext_raw else "d_low" for name in raw]
    model_lines = ["en"] + bits("band", 8) + bits("fine", 7) + ["sync"] + bits("count", 20)
    outputs = [f"d_{name}" for name in model_lines + driver_lines()]
    half = vdd / 2
    lines = [
        f".model in_bridge adc_bridge(in_low={half - 1e-4:.4f} in_high={half - 1e-4:.4f} rise_delay=1e-15 fall_delay=1e-15)",
        f".model line_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=1e-15 t_rise=50e-12 t_fall=50e-12)",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=0",
        "vlow low 0 0",
        "alow [low] [d_low] in_bridge",
        "aclocks [refck div] [d_refck d_div] in_bridge",
    ]
    if ext_divd:
        lines.append("adivd [divd] [d_divd] in_bridge")
    if ext_raw:
        lines.append(f"araw [{' '.join(raw)}] [{vector('d_', raw)}] in_bridge")
    lines += [f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic",
              f"alines [{' '.join(outputs)}] [{' '.join(name + '_idle' if name in idle else name for name in model_lines + driver_lines())}] line_bridge"]
    return lines


def header_lines(header, netlist, title):
    vdd = dco.header_vdd(header)
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += spice.level_includes(netlist, "tdc")
    lines.append(f".include {os.path.expandvars(KIT_CELLS)}")
    lines += [f"v{name} {name} 0 {vdd}" for name in SUPPLIES + ["vddl"]]
    return vdd, lines


def ref_lines(cycles, step_cycle, step_ps, vdd):
    pwl = ref_source(cycles, step_cycle, step_ps, first=FIRST_REF, vdd=vdd)
    return [f"vrefsource refsource 0 pwl({pwl})", "rrefsource refsource ref_in 50",
            "cref ref_in 0 2p  $ pin and board capacitance", "xref ref_in refck vdd_ref 0 refbuf",
            "cw_refck refck 0 20f  $ estimate, REFCK to the TDC and the logic"]


def tran_lines(stop, max_step_s, saved, table, uic=False):
    """The transient (10 ps print step, MAX_STEP_S largest step), its table and its cost. With
    UIC it starts from zero node voltages with the supplies on, in place of an operating point:
    the decks with the logic's bridges have lines at mid-rail at time zero, and with signoff's
    ngspice settings (ngbehavior=hsa) their operating point fails gmin and source stepping and
    falls to a transient operating point that ran past 15 minutes (settling deck at tt). The
    logic holds reset for two REF cycles, so the circuits have settled before it acts."""
    return [".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {saved}",
            f"tran 10e-12 {stop:.6e} 0 {max_step_s:.3e}" + (" uic" if uic else ""),
            RUSAGE,
            f"wrdata {table} {saved}",
            ".endc",
            ".end"]


def settling_deck(header, netlist, fit, vvp, osdi, cycles, step_cycle, step_ps, swap,
                  max_step_s=MAX_STEP_S, logic=True):
    """Settling run: refbuf, and per SWAP the DTC and TDC, as transistors; the oscillator and
    divider as the fitted model. The loop starts from the sync release with REF on its grid;
    without LOGIC (a cost measurement only) the codes are held by sources and the divider
    counts FCW's integer part."""
    vdd, lines = header_lines(header, netlist, "NORSHA loop bench, settling run")
    lines += ref_lines(cycles, step_cycle, step_ps, vdd)
    fine_model = vector("", bits("fine", 7))
    if "mmd" in swap:
        lines += [
            f"ndco en {fine_model} clk_model freq dco_model",
            f".model dco_model dco f0={fit.f_ref_hz:.6e} kdco={fit.kdco_hz:.6e} fine_ref={fit.fine_ref} vdd={vdd}",
            "* the DCO's output buffer in the model's place: two kit inverters",
            "xclk1 clk_model 0 0 vddl vddl clk_b sky130_fd_sc_hd__inv_2",
            "xclk2 clk_b 0 0 vddl vddl dcop sky130_fd_sc_hd__inv_4",
            "cw_dcop dcop 0 8f  $ estimate, DCO to the MMD clock pin",
        ]
        for name in bits("mod", 3) + ["sync"]:
            lines.append(f"xl_{name} {name}_l 0 0 vddl vddl {name}_pin sky130_fd_sc_hd__inv_2")
        lines += [f"xmmd dcop {vector('', [n + '_pin' for n in bits('mod', 3)])} sync_pin div vdd_mmd 0 mmd",
                  "cw_div div 0 10f  $ estimate, MMD to the DTC and the logic"]
    else:
        lines += [
            f"ndco en sync {vector('', bits('band', 8))} {fine_model} {vector('', bits('count', 20))} div_model freq dco_model",
            f".model dco_model dco_div f0={fit.f_ref_hz:.6e} kdco={fit.kdco_hz:.6e} fine_ref={fit.fine_ref} vdd={vdd}",
            "* the MMD's retiming stage in the model's place: two kit inverters give DIV a real edge",
            "xdiv1 div_model 0 0 vddl vddl div_b sky130_fd_sc_hd__inv_2",
            "xdiv2 div_b 0 0 vddl vddl div sky130_fd_sc_hd__inv_4",
            "cw_div div 0 10f  $ estimate, MMD to the DTC and the logic",
        ]
    if "dtc" in swap:
        for name in bits("code", 10):
            lines.append(f"xl_{name} {name}_l 0 0 vddl vddl {name} sky130_fd_sc_hd__inv_2")
        lines += [f"xdtc div {vector('', bits('code', 10))} divd vdd_dtc 0 dtc",
                  "cw_divd divd 0 8f  $ estimate, DTC to the TDC STOP pin"]
    if "tdc" in swap:
        raw = raw_pins()
        lines += ["xl_zero zero_l 0 0 vddl vddl zero sky130_fd_sc_hd__inv_2",
                  "xl_clear clear_l 0 0 vddl vddl clear sky130_fd_sc_hd__inv_2",
                  f"xtdc refck divd zero clear {' '.join(raw)} vdd_tdc 0 tdc"]
        lines += [f"cw_{name} {name} 0 4f  $ estimate, TDC output to the logic" for name in raw]
    elif "dtc" in swap:
        lines += ["* the TDC's STOP input as the DTC's load (estimate)",
                  "xstopp stopload divd vdd_tdc vdd_tdc sky130_fd_pr__pfet_01v8 w=1 l=0.15",
                  "xstopn stopload divd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"]
    if logic:
        lines += logic_block(vvp, vdd, "dtc" in swap, "tdc" in swap)
    else:
        lines += held_lines(fit, vdd, modulus=int(FCW), counting=True)
    stop = FIRST_REF + (cycles - 0.5) * T_REF
    if "tdc" not in swap:
        # the model TDC times DIVD through a bridge, which reports a crossing at the first time
        # point after it: keep the steps at the edges short
        lines.append(".options chgtol=1e-20 reltol=1e-4")
    saved = "v(refck) v(divd) v(div) v(freq)"
    lines += tran_lines(stop, max_step_s, saved, "settle.txt", uic=logic)
    lines.insert(lines.index(".control") + 1, f"pre_osdi {osdi}")
    return "\n".join(lines) + "\n"


def held_lines(fit, vdd, modulus, counting=False, fine=None):
    """Sources in the logic's place: the driver lines held at the preset codes with the sync
    released and the fine code FINE (default: the fitted code for MODULUS DCO cycles a REF
    cycle). With COUNTING (the cost runs of the settling deck without the logic) they also
    drive the model divider: sync released so that the
    first DIV comes 0.2 ns after the second REF edge, and the count stepped by MODULUS at each REF
    fall after it, as the behavioural MMD does; clear pulses before the first REF edge and after
    its conversion, which has no STOP and times out, as the logic gives them."""
    if fine is None:
        fine = fit.fine_for(modulus / T_REF)
    fine = int(np.clip(round(fine), 0, 64))
    levels = {"en": 1, "sync": 0, "zero": 0, "clear": 0}
    levels.update({f"band{i}": (fit.band >> i) & 1 for i in range(8)})
    levels.update({f"fine{i}": int(i < fine) for i in range(64)})
    levels.update({f"mod{i}": ((modulus - 12) >> i) & 1 for i in range(3)})
    levels.update({f"code{i}": (OFFSET_CODE >> i) & 1 for i in range(10)})
    lines = [f"vh_{name} {name} 0 {vdd * (1 - levels[name[:-2]])}" for name in driver_lines()]
    if not counting:
        return lines
    f_model = fit.f_ref_hz + fit.kdco_hz * (fine - fit.fine_ref)
    first_div = FIRST_REF + T_REF + 0.2e-9
    release = first_div - modulus / f_model
    # the rings cleared before the first REF edge, as the logic does after reset
    lines = [line for line in lines if not line.startswith("vh_clear_l ")]
    pulses = [(1e-9, 3e-9), (FIRST_REF + T_REF / 2 + 0.1e-9, FIRST_REF + T_REF - 0.3e-9)]
    clear = [(0.0, vdd)]
    for begin, end in pulses:
        clear += [(begin, vdd), (begin + 50e-12, 0.0), (end, 0.0), (end + 50e-12, vdd)]
    lines.append("vh_clear_l clear_l 0 pwl(" + " ".join(f"{t:.5e} {v:g}" for t, v in clear) + ")")
    lines += [f"vm_en en 0 {vdd}",
              f"vm_sync sync 0 pwl(0 {vdd} {release - 25e-12:.6e} {vdd} {release + 25e-12:.6e} 0)"]
    lines += [f"vm_band{i} band{i} 0 {vdd * ((fit.band >> i) & 1)}" for i in range(8)]
    lines += [f"vm_fine{i} fine{i} 0 {vdd * ((fine >> i) & 1)}" for i in range(7)]
    falls = [FIRST_REF + (cycle + 0.5) * T_REF for cycle in range(400)]
    falls = [t for t in falls if t > first_div + 3 / f_model]
    for bit in range(20):
        points = [(0.0, modulus & 1 << bit)]
        for index, t in enumerate(falls):
            level = (modulus * (index + 2)) & 1 << bit
            if bool(level) != bool(points[-1][1]):
                points += [(t, points[-1][1]), (t + 50e-12, level)]
        pwl = " ".join(f"{t:.6e} {vdd * bool(v):g}" for t, v in points)
        lines.append(f"vm_count{bit} count{bit} 0 pwl({pwl})")
    return lines


def top_lines(header, netlist, title):
    """Header, the analog top and its instance, CKOUT into 250 fF; REF_IN is the caller's."""
    vdd, lines = header_lines(header, netlist, title)
    lines.append(f".include {ROOT / 'circuits' / 'norsha.spice'}")
    pins = ["ref_in", "ckout", "refck", "div", "divd"] + raw_pins() + driver_lines()
    pins += SUPPLIES + ["vddl", "0"]
    lines += [f"xtop {' '.join(pins)} norsha", "cckout ckout 0 250f  $ the specified CKOUT load"]
    return vdd, lines


def rising(table, name, vdd):
    return measure.crossings(table["time"], table[name], vdd / 2, "rise")


# The settling run's frequency error (NORSHA specification, section 12: the frequency error over
# the last reference cycles, once the initial phase error has settled). The loop's envelope
# decays as exp(-G*fref*t/2) at the gains of `gains` (G = 0.080: a time constant of 25 reference
# cycles), so a +100 ps step falls below half a TDC step (3.5 ps, a factor of 29) in 3.4 time
# constants, 85 cycles; the window of SETTLE_WINDOW cycles (eight periods of FCW 14.25's DTC
# codes) starts no earlier. Over it the
# frequency error is the least-squares slope of the time error at the TDC pins, one value a
# reference cycle: the TDC's own dither of one or two codes moves a two-point (first and last
# edge) estimate by up to 50 ppm over 20 cycles, and a fit uses every cycle of the window.
SETTLE_AFTER_STEP = 85
SETTLE_WINDOW = 32
SETTLED_STEPS = 3


def phase_slope_ppm(errors, t_ref=T_REF):
    """Frequency error of the divided clock against REF in ppm, from the least-squares slope of
    its time errors taken once a reference cycle: DIVD later each cycle means a slow DCO, a
    negative error. Returns (ppm, largest distance of a time error from the fitted line)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4 or not np.isfinite(errors).all():
        raise SimulationError("the frequency window needs four or more time errors, none missing")
    cycles = np.arange(errors.size, dtype=float)
    slope, intercept = np.polyfit(cycles, errors, 1)
    residual = errors - (slope * cycles + intercept)
    return float(-slope / t_ref * 1e6), float(np.max(np.abs(residual)))


def analyse_settling(table, cycles, fit, vdd, step_cycle):
    """Figures of the settling run, all measured at the TDC pins and on the model's frequency."""
    ref = rising(table, "v(refck)", vdd)
    divd = rising(table, "v(divd)", vdd)
    errors = time_errors(ref, divd)
    tracking = np.nonzero(cycles["state"] >= STATE_TRACK)[0]
    if len(tracking) == 0:
        raise SimulationError("the logic never reached TRACK")
    if len(ref) - 1 - SETTLE_WINDOW < step_cycle + SETTLE_AFTER_STEP:
        raise SimulationError(f"only {len(ref)} REF edges in the settling run: the step at "
                              f"{step_cycle} needs {SETTLE_AFTER_STEP} cycles to settle and "
                              f"{SETTLE_WINDOW} to measure")
    # log line n is written for the REF edge n; the setpoint is the phase at the TRACK entry
    if cycles["cycle"][tracking[0]] >= step_cycle:
        raise SimulationError("the loop entered TRACK after the step: its setpoint holds the step")
    if np.isnan(errors[step_cycle - 2:]).any():
        raise SimulationError("a REF edge after the trim has no DIVD edge near it")
    t0 = float(np.mean(errors[-10:]))
    before = float(np.mean(errors[step_cycle - 2:step_cycle]))
    settled = settling_index(errors, step_cycle, t0, 2 * fit.tdc.step_s)
    # the frequency window: the last SETTLE_WINDOW whole cycles, at least SETTLE_AFTER_STEP
    # cycles after the step; the phase must lie within SETTLED_STEPS TDC steps of its line there
    first = len(ref) - 1 - SETTLE_WINDOW
    ppm, spread = phase_slope_ppm(errors[first:len(ref) - 1])
    if spread > SETTLED_STEPS * fit.tdc.step_s:
        raise SimulationError(f"the time error strays {spread * 1e12:.1f} ps from its line in the "
                              f"last {SETTLE_WINDOW} cycles: the loop has not settled")
    f_target = FCW / T_REF
    # the model's own frequency over the same window, printed beside it
    mean_f = mean_between(table["time"], table["v(freq)"], ref[first], ref[-1]) * 1e9
    # the logic's guard count (GUARD_HITS) from TRACK on, and the codes that did not enter the
    # filter (each hit costs three: the code, the dropped conversion after its clear, the probe)
    hits = cycles["guard_hits"]
    held_out = int(hits[-1] - (hits[tracking[0] - 1] if tracking[0] > 0 else 0))
    not_taken = int(np.count_nonzero(cycles["valid"][tracking[0]:] == 0))
    return {
        "t0_ps": t0 * 1e12,
        "error_before_step_ps": (before - t0) * 1e12,
        "step_seen_ps": (errors[step_cycle] - before) * 1e12,
        "settling_cycles": settled - step_cycle,
        "locked_error_pp_ps": float(np.ptp(errors[-10:])) * 1e12,
        "window_line_spread_ps": spread * 1e12,
        "model_freq_error_ppm": (mean_f / f_target - 1) * 1e6,
        "freq_error_ppm": abs(ppm),
        "track_cycle": int(cycles["cycle"][tracking[0]]),
        "codes_held_out": held_out,
        "codes_not_taken": not_taken,
        "final_fine": float(np.mean(cycles["fine"][-10:])),
        "errors": errors,
        "ref": ref,
    }


def dco_counts(table, vdd, after=0.0):
    """DCO rising edges between consecutive DIV rising edges, and the modulus on the MMD's mod
    pins just before each DIV edge (the one the MMD registers there). Only DIV edges after AFTER
    count: the runs start from zero node voltages, and at ff DIV crossed mid-rail 0.08 ns into
    the run, as the supplies came up, with the mod pins still at mid-rail."""
    clk = rising(table, "v(xtop.dcop)", vdd)
    div = rising(table, "v(div)", vdd)
    div = div[div > after]
    if len(div) < 3:
        raise SimulationError(f"only {len(div)} DIV edges in the cycles run")
    counts, moduli = [], []
    for start, stop in zip(div[:-1], div[1:]):
        counts.append(int(np.count_nonzero((clk > start) & (clk <= stop))))
        mod = 0
        for weight, pin in ((4, "v(xtop.mod2)"), (2, "v(xtop.mod1)"), (1, "v(xtop.mod0)")):
            level = np.interp(start - 50e-12, table["time"], table[pin])
            if abs(level - vdd / 2) < 0.3 * vdd:
                raise SimulationError(f"mod pin {pin} is mid-rail at a DIV edge")
            mod += weight * (level > vdd / 2)
        moduli.append(12 + mod)
    return div, np.array(counts), np.array(moduli)


def window_frequency(clk, start, stop):
    inside = clk[(clk > start) & (clk < stop)]
    if len(inside) < 4:
        raise SimulationError("too few DCO edges in a reference cycle")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def print_figures(prefix, figures):
    for name, value in figures.items():
        if isinstance(value, (bool, np.bool_)):
            continue
        if isinstance(value, (int, np.integer)):
            print(f"{prefix}{name} = {value}")
        elif isinstance(value, float):
            print(f"{prefix}{name} = {value:.6g}")
