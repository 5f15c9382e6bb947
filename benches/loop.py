"""Loop bench: the closed NORSHA loop at one corner, in the specification's two-run form.

The settling run has the oscillator and divider behavioural (fitted here to the DCO at the
corner) with the reference buffer, DTC and TDC as transistors; the cycles run has every analog
block as transistors, starts in lock from the settling run's codes and runs ten reference
cycles. Both close the loop through the logic in d_cosim.
"""
import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from norsha import dco, dtc, loop, measure, spice, tdc  # noqa: E402
from norsha.loop import T_REF  # noqa: E402

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RTL = ["mash1.sv", "dtc_ctrl.sv", "loop_filter.sv", "regs.sv", "seq.sv", "tdc_readout.sv",
       "norsha_logic.sv"]
COSIM = ["norsha_cosim.v", "mmd_behav.v", "dtc_behav.v", "loop_top.v"]
BLOCKS = ["refbuf", "bias", "dco", "mmd", "dtc", "tdc", "outbuf"]
SUPPLIES = ["vdd_ref", "vdd_bias", "vdd_dco", "vdd_mmd", "vdd_dtc", "vdd_tdc", "vdd_out"]
FIRST_REF = 5e-9
FCW = 14.25
STATE_TRACK = 7


def block_ports(block):
    text = (ROOT / "circuits" / f"{block}.spice").read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{block}\s+(.*?)\n(?!\+)", text)
    if not found:
        raise spice.SimulationError(f"circuits/{block}.spice has no .subckt {block}")
    return found.group(1).replace("\n+", " ").split()


def raw_pins():
    """The TDC's raw outputs, in its port order: the logic's raw vector, MSB first; the TDC
    level above its leaf cells is circuits/tdc.spice."""
    ports = block_ports("tdc")
    return ports[ports.index("clear") + 1:ports.index("vdd")]


@dataclass
class Fit:
    """What the loop bench measures of the blocks at its corner before closing the loop."""
    band: int
    f_ref_hz: float          # DCO frequency at fine code FINE_REF of the band
    kdco_hz: float           # Hz per fine LSB
    dtc_step_s: float
    dtc_d0_s: float
    tdc: object              # norsha.tdc fit: step and readout weights
    fine_ref: int = 32

    def fine_for(self, f_hz):
        return self.fine_ref + (f_hz - self.f_ref_hz) / self.kdco_hz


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
    extra: list = field(default_factory=list)

    def writes(self, preload):
        """Register writes: at cycle 0 (preloaded at reset release) or one a cycle."""
        low, high = loop.fcw_words(FCW)
        writes = [(loop.KP, self.kp), (loop.KI, self.ki), (loop.BAND, self.band),
                  (loop.FINE, self.fine), (loop.DTC_OFFSET, self.offset),
                  (loop.GAIN, self.gain), (loop.FCW_LO, low), (loop.FCW_HI, high),
                  (loop.TDC_W0, self.weights[0]), (loop.TDC_W1, self.weights[1]),
                  (loop.SETPOINT, self.setpoint)]
        control = loop.RUN
        if self.trim is not None:
            writes.append((loop.TDC_TRIM, self.trim & 0xFFFF))
            control |= loop.KEEP_TRIM | loop.CAPTURE_PHASE
        writes += self.extra
        if preload:
            return [(0, address, value) for address, value in writes] + [(0, loop.CTRL, control)]
        timed = [(cycle + 1, address, value) for cycle, (address, value) in enumerate(writes)]
        return timed + [(len(writes) + 2, loop.CTRL, control)]


def gains(fit):
    """KP and KI for a 1 MHz loop at damping 0.8 from the measured Kdco and TDC step."""
    f = FCW / T_REF
    g_loop = 0.09
    kp = g_loop * f * fit.tdc.step_s / (fit.kdco_hz * T_REF)
    ki = kp * g_loop / (4 * 0.8 ** 2)
    return kp, ki


def presets_for(fit, fine, trim=None):
    kp, ki = gains(fit)
    t_dco = T_REF / FCW
    gain = round(t_dco / fit.dtc_step_s * 64)
    if not 0 < kp < 16 or not 0 < ki < 1 or not 0 < gain < 2**16:
        raise spice.SimulationError(f"gains out of their registers: KP {kp}, KI {ki}, g {gain / 64}")
    return Presets(band=fit.band, fine=int(np.clip(round(fine), 0, 64)), gain=gain,
                   offset=OFFSET_CODE, kp=round(kp * 4096), ki=round(ki * 65536),
                   weights=fit.tdc.weight_words, setpoint=round(SETPOINT_S / fit.tdc.step_s),
                   trim=trim)


# DTC code offset: keeps D0 + g*r inside the 10-bit code for g up to about 900
OFFSET_CODE = 64
# phase setpoint T0: DIVD this long after REFCK in lock
SETPOINT_S = 1e-9
# the model divider's edge through its two kit inverters, an estimate
DIV_PATH_S = 50e-12
# a REF cycle inside the zero trim of the settling run
ALIGN_SHIFT_CYCLE = 20


def build_logic(folder, fit, ext_divd, ext_raw):
    """Compile the logic and the loop's Verilog side for d_cosim into FOLDER."""
    vvp = Path(folder) / "loop_top.vvp"
    sources = [str(ROOT / "rtl" / name) for name in RTL]
    sources += [str(ROOT / "model" / "cosim" / name) for name in COSIM]
    sources.append(str(ROOT / "model" / "tdc_behav.v"))
    parameters = [f"-Ploop_top.RAW_W={len(raw_pins())}", f"-Ploop_top.EXT_DIVD={int(ext_divd)}",
                  f"-Ploop_top.EXT_RAW={int(ext_raw)}",
                  f"-Ploop_top.DTC_OFFSET_PS={fit.dtc_d0_s * 1e12:.3f}",
                  f"-Ploop_top.DTC_STEP_PS={fit.dtc_step_s * 1e12:.4f}",
                  f"-Ploop_top.TDC_SLOW_NS={fit.tdc.slow_s * 1e9:.5f}",
                  f"-Ploop_top.TDC_FAST_NS={fit.tdc.fast_s * 1e9:.5f}",
                  f"-Pnorsha_cosim.RAW_W={len(raw_pins())}"]
    done = subprocess.run(["iverilog", "-g2012", "-s", "loop_top", "-o", str(vvp)] + parameters
                          + sources, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError("iverilog failed:\n" + done.stdout + done.stderr)
    return vvp.name


def build_model(folder, name="dco_div"):
    osdi = Path(folder) / f"{name}.osdi"
    done = subprocess.run(["openvaf", "-o", str(osdi), str(ROOT / "model" / f"{name}.va")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError("openvaf failed:\n" + done.stdout + done.stderr)
    return osdi.name


def vector(prefix, names):
    return " ".join(f"{prefix}{name}" for name in names)


def bits(name, width):
    return [f"{name}{index}" for index in range(width - 1, -1, -1)]


def logic_block(vvp, vdd, ext_divd, ext_raw):
    """Bridges and the d_cosim instance; returns deck lines and the analog nodes it drives."""
    raw = raw_pins()
    inputs = ["d_refck", "d_div", "d_divd" if ext_divd else "d_low"]
    inputs += [f"d_{name}" if ext_raw else "d_low" for name in raw]
    model_lines = ["en"] + bits("band", 8) + bits("fine", 7) + ["sync"] + bits("count", 20)
    driver_lines = (["en_l"] + [f"{name}_l" for name in bits("band", 8)]
                    + [f"fine{index}_l" for index in range(63, -1, -1)]
                    + [f"{name}_l" for name in bits("mod", 3)] + ["sync_l"]
                    + [f"{name}_l" for name in bits("code", 10)] + ["zero_l", "clear_l"])
    outputs = [f"d_{name}" for name in model_lines + driver_lines]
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
              f"alines [{' '.join(outputs)}] [{' '.join(model_lines + driver_lines)}] line_bridge"]
    return lines


def header_lines(header, netlist, title):
    vdd = dco.header_vdd(header)
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += spice.level_includes(netlist, "tdc")
    lines.append(f".include {os.path.expandvars(KIT_CELLS)}")
    lines += [f"v{name} {name} 0 {vdd}" for name in SUPPLIES + ["vddl"]]
    return vdd, lines


def ref_lines(cycles, step_cycle, step_ps, vdd, steps=()):
    pwl = loop.ref_source(cycles, step_cycle, step_ps, first=FIRST_REF, vdd=vdd, steps=steps)
    return [f"vrefsource refsource 0 pwl({pwl})", "rrefsource refsource ref_in 50",
            "cref ref_in 0 2p  $ pin and board capacitance", "xref ref_in refck vdd_ref 0 refbuf",
            "cw_refck refck 0 20f  $ estimate, REFCK to the TDC and the logic"]


def settling_deck(header, netlist, fit, vvp, osdi, cycles, step_cycle, step_ps, swap):
    """Settling run: refbuf, and per SWAP the DTC and TDC, as transistors; the oscillator and
    divider as the fitted model."""
    vdd, lines = header_lines(header, netlist, "NORSHA loop bench, settling run")
    # During the zero trim REF moves later by the DIVD delay that the sync release leaves beyond
    # the setpoint, so the loop closes near T0 and the run is spent on the step.
    start_ps = (fit.dtc_d0_s + OFFSET_CODE * fit.dtc_step_s + DIV_PATH_S - SETPOINT_S) * 1e12
    lines += ref_lines(cycles, step_cycle, step_ps, vdd, steps=[(ALIGN_SHIFT_CYCLE, -start_ps)])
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
    lines += logic_block(vvp, vdd, "dtc" in swap, "tdc" in swap)
    stop = FIRST_REF + (cycles - 0.5) * T_REF
    if "tdc" not in swap:
        # the model TDC times DIVD through a bridge, which reports a crossing at the first time
        # point after it: keep the steps at the edges short
        lines.append(".options chgtol=1e-20 reltol=1e-4")
    lines += [
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(refck) v(divd) v(div) v(freq)",
        f"tran 10e-12 {stop:.6e}",
        "wrdata settle.txt v(refck) v(divd) v(div) v(freq)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cycles_deck(header, netlist, vvp, cycles):
    """Cycles run: every analog block as transistors in the NORSHA top, CKOUT into 250 fF."""
    vdd, lines = header_lines(header, netlist, "NORSHA loop bench, transistor cycles run")
    lines.append(f".include {ROOT / 'circuits' / 'norsha.spice'}")
    lines += [line for line in ref_lines(cycles, None, 0.0, vdd) if not line.startswith(("xref", "cw_"))]
    raw = raw_pins()
    top = block_ports("norsha") if False else None
    pins = ["ref_in", "ckout", "refck", "div", "divd"] + raw
    pins += ["en_l"] + [f"{name}_l" for name in bits("band", 8)]
    pins += [f"fine{index}_l" for index in range(63, -1, -1)]
    pins += [f"{name}_l" for name in bits("mod", 3)] + ["sync_l"]
    pins += [f"{name}_l" for name in bits("code", 10)] + ["zero_l", "clear_l"]
    pins += SUPPLIES + ["vddl", "0"]
    lines += [f"xtop {' '.join(pins)} norsha", "cckout ckout 0 250f  $ the specified CKOUT load"]
    lines += logic_block(vvp, vdd, True, True)
    stop = FIRST_REF + (cycles - 0.5) * T_REF
    currents = " ".join(f"i(v{name})" for name in SUPPLIES + ["vddl"])
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(refck) v(divd) v(div) v(xtop.dcop) v(xtop.mod2) v(xtop.mod1) v(xtop.mod0) {currents}",
        f"tran 10e-12 {stop:.6e}",
        f"wrdata cycles.txt v(refck) v(divd) v(div) v(xtop.dcop) v(xtop.mod2) v(xtop.mod1) v(xtop.mod0) {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def rising(table, name, vdd):
    return measure.crossings(table["time"], table[name], vdd / 2, "rise")


def analyse_settling(table, cycles, fit, vdd, step_cycle, step_ps):
    """Figures of the settling run, all measured at the TDC pins and on the model's frequency."""
    ref = rising(table, "v(refck)", vdd)
    divd = rising(table, "v(divd)", vdd)
    errors = loop.time_errors(ref, divd)
    tracking = np.nonzero(cycles["state"] == STATE_TRACK)[0]
    if len(tracking) == 0:
        raise spice.SimulationError("the logic never reached TRACK")
    if len(ref) < step_cycle + 40:
        raise spice.SimulationError(f"only {len(ref)} REF edges in the settling run")
    if np.isnan(errors[step_cycle - 10:]).any():
        raise spice.SimulationError("a REF edge after the trim has no DIVD edge near it")
    t0 = float(np.mean(errors[-10:]))
    before = float(np.mean(errors[step_cycle - 10:step_cycle]))
    step = fit.tdc.step_s
    settled = loop.settling_index(errors, step_cycle, t0, 2 * step)
    f_target = FCW / T_REF
    # the model's own frequency, averaged from the settled cycle to the end
    mean_f = loop.mean_between(table["time"], table["v(freq)"], ref[settled], ref[-1]) * 1e9
    return {
        "t0_ps": t0 * 1e12,
        "error_before_step_ps": (before - t0) * 1e12,
        "step_seen_ps": (errors[step_cycle] - before) * 1e12,
        "settling_cycles": settled - step_cycle,
        "locked_error_pp_ps": float(np.ptp(errors[-10:])) * 1e12,
        "freq_error_ppm": abs(mean_f / f_target - 1) * 1e6,
        "track_cycle": int(cycles["cycle"][tracking[0]]),
        "final_fine": float(np.mean(cycles["fine"][-10:])),
        "errors": errors,
        "ref": ref,
    }


def dco_counts(table, vdd):
    """DCO rising edges between consecutive DIV rising edges, and the modulus on the MMD's mod
    pins just before each DIV edge (the one the MMD registers there)."""
    clk = rising(table, "v(xtop.dcop)", vdd)
    div = rising(table, "v(div)", vdd)
    if len(div) < 3:
        raise spice.SimulationError(f"only {len(div)} DIV edges in the cycles run")
    counts, moduli = [], []
    for start, stop in zip(div[:-1], div[1:]):
        counts.append(int(np.count_nonzero((clk > start) & (clk <= stop))))
        mod = 0
        for weight, pin in ((4, "v(xtop.mod2)"), (2, "v(xtop.mod1)"), (1, "v(xtop.mod0)")):
            level = np.interp(start - 50e-12, table["time"], table[pin])
            if abs(level - vdd / 2) < 0.3 * vdd:
                raise spice.SimulationError(f"mod pin {pin} is mid-rail at a DIV edge")
            mod += weight * (level > vdd / 2)
        moduli.append(12 + mod)
    return div, np.array(counts), np.array(moduli)


def window_frequency(clk, start, stop):
    inside = clk[(clk > start) & (clk < stop)]
    if len(inside) < 4:
        raise spice.SimulationError("too few DCO edges in a reference cycle")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def analyse_cycles(table, cycles, vdd, step_s, measured=10):
    """Figures of the transistor cycles run over its last MEASURED reference cycles. The loop
    captured its phase setpoint at the conversion of the REF edge before it entered TRACK."""
    ref = rising(table, "v(refck)", vdd)
    divd = rising(table, "v(divd)", vdd)
    div, counts, moduli = dco_counts(table, vdd)
    clk = rising(table, "v(xtop.dcop)", vdd)
    errors = loop.time_errors(ref, divd)
    tracking = np.nonzero(cycles["state"] == STATE_TRACK)[0]
    if len(tracking) == 0:
        raise spice.SimulationError("the logic never reached TRACK in the cycles run")
    captured = int(np.searchsorted(ref, cycles["time_ps"][tracking[0]] * 1e-12)) - 1
    if captured < 0 or np.isnan(errors[captured]):
        raise spice.SimulationError("no DIVD edge at the conversion that set the phase")
    t0 = errors[captured]
    if len(ref) < measured + 2:
        raise spice.SimulationError(f"only {len(ref)} REF edges in the cycles run")
    window = ref[-measured - 1:-1]
    start, stop = window[0], ref[-1]
    wrong_count = [(t, c, m) for t, c, m in zip(div[:-1], counts, moduli)
                   if start - T_REF / 2 < t < stop - T_REF / 2 and c != m]

    # code and correction of each measured cycle, from the log line of the fall after its edge
    fall_times = cycles["time_ps"] * 1e-12
    wrong_sign, held_out = [], []
    previous_f = None
    for index in range(len(ref) - measured - 1, len(ref) - 1):
        edge = ref[index]
        line = int(np.searchsorted(fall_times, edge))
        if line >= len(fall_times) or np.isnan(errors[index]):
            raise spice.SimulationError("a measured cycle has no log line or no DIVD edge")
        error = errors[index] - t0
        code = cycles["code"][line]
        if not cycles["valid"][line]:
            held_out.append((edge, code))
        elif abs(error) > 2 * step_s and np.sign(code) != np.sign(error):
            wrong_sign.append((edge, "code", error, code))
        f_now = window_frequency(clk, fall_times[line] + 1e-9, fall_times[line] + T_REF - 1e-9)
        if previous_f is not None:
            moved = cycles["fine"][line] - cycles["fine"][line - 1]
            if abs(moved) >= 2 and np.sign(f_now - previous_f) != np.sign(moved):
                wrong_sign.append((edge, "frequency", f_now - previous_f, moved))
        previous_f = f_now

    currents = [f"i(v{name})" for name in SUPPLIES]
    analog = -sum(table[name] for name in currents) * vdd
    logic_drivers = -table["i(vvddl)"] * vdd
    in_window = errors[len(ref) - measured - 1:len(ref) - 1]
    return {
        "cycle_errors": len(wrong_count) + len(wrong_sign),
        "count_errors": len(wrong_count),
        "sign_errors": len(wrong_sign),
        "codes_held_out": len(held_out),
        "power_mw": loop.mean_between(table["time"], analog, start, stop) * 1e3,
        "driver_power_mw": loop.mean_between(table["time"], logic_drivers, start, stop) * 1e3,
        "cycle_spread_ps": float(np.max(np.abs(in_window - t0))) * 1e12,
        "cycles_freq_error_ppm": abs(window_frequency(clk, start, stop) / (FCW / T_REF) - 1) * 1e6,
        "details": wrong_count + wrong_sign,
    }


@dataclass
class TdcFit:
    step_s: float            # Vernier step
    slow_s: float            # stage delays, for the behavioural TDC of the swap runs
    fast_s: float
    weight_words: tuple      # TDC_W0 (clear offset), TDC_W1 (codes per lap)


def tdc_fit(header, netlist, folder):
    found = tdc.measure_for_loop(header, netlist, folder, os.environ.get("SIGNOFF_CORNER", "tt"))
    weights = found["weights"]
    fast = found["codes_per_lap"] * found["step_s"] / (2 * tdc.STAGES)
    return TdcFit(found["step_s"], fast + found["step_s"], fast, (weights & 0xFFFF, weights >> 16))


def fit_blocks(header, netlist, folder):
    """Measure what the loop needs of its blocks at this corner: the band for FCW, Kdco there,
    the DTC over the codes used, and the TDC step and readout weights."""
    target = FCW / T_REF
    point = dco.band_point(header, netlist, Path(folder) / "fit_dco", target)
    codes = [OFFSET_CODE, OFFSET_CODE + 256, OFFSET_CODE + 512]
    runs = dtc.measure_codes(header, netlist, Path(folder) / "fit_dtc", codes)
    step, intercept, _ = measure.linear_fit([run.code for run in runs], [run.rise_s for run in runs])
    tdc_found = tdc_fit(header, netlist, Path(folder) / "fit_tdc")
    f_ref = point.f0_hz + point.kdco_hz * 32
    return Fit(band=point.band, f_ref_hz=f_ref, kdco_hz=point.kdco_hz, dtc_step_s=step,
               dtc_d0_s=intercept, tdc=tdc_found)


def print_figures(prefix, figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{prefix}{name} = {value}")
        elif isinstance(value, float):
            print(f"{prefix}{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--swap", default="refbuf,dtc,tdc",
                        help="blocks on transistors in the settling run (refbuf is always)")
    parser.add_argument("--no-cycles", action="store_true", help="skip the transistor cycles run")
    parser.add_argument("--settle-cycles", type=int, default=180)
    parser.add_argument("--step-cycle", type=int, default=40)
    parser.add_argument("--plot", help="where to write the lock transient PNG (default: the run folder)")
    args = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"loop bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    # LOOP_SWAP, set by `make loop-swap`, runs one swap stage's settling run alone
    chosen = os.environ.get("LOOP_SWAP", args.swap)
    swap = set(chosen.split(",")) | {"refbuf"}
    if "LOOP_SWAP" in os.environ:
        args.no_cycles = True
    started = time.monotonic()
    try:
        vdd = dco.header_vdd(header)
        fit = fit_blocks(header, netlist, folder)
        fitted = time.monotonic()
        print(f"# fit: band {fit.band}, f(32) {fit.f_ref_hz / 1e6:.3f} MHz, Kdco {fit.kdco_hz / 1e3:.1f} kHz, "
              f"DTC step {fit.dtc_step_s * 1e12:.3f} ps, D0 {fit.dtc_d0_s * 1e9:.3f} ns, "
              f"TDC step {fit.tdc.step_s * 1e12:.3f} ps ({fitted - started:.0f} s)")

        # settling run
        run = folder / "settle"
        run.mkdir(exist_ok=True)
        presets = presets_for(fit, fit.fine_for(FCW / T_REF))
        (run / "presets.txt").write_text(loop.preset_file(presets.writes(preload=False), "benches/loop.py"))
        vvp = build_logic(run, fit, "dtc" in swap, "tdc" in swap)
        osdi = build_model(run, "dco" if "mmd" in swap else "dco_div")
        deck = settling_deck(header, netlist, fit, vvp, osdi, args.settle_cycles, args.step_cycle, 250.0, swap)
        log = spice.run_ngspice(deck, run, "settle", allow_shim=True)
        print(f"# settling run: d_cosim shim time reversals {spice.shim_reversals(log)}")
        settled_at = time.monotonic()
        table = spice.read_table(run / "settle.txt")
        cycles = loop.read_cycles(run / "cycles.log")
        settle = analyse_settling(table, cycles, fit, vdd, args.step_cycle, 250.0)
        print(f"# settling run: {args.settle_cycles} cycles, swap {sorted(swap)}, {settled_at - fitted:.0f} s")
        print_figures("settle_", {k: v for k, v in settle.items() if k != "freq_error_ppm"})
        print(f"freq_error_ppm = {settle['freq_error_ppm']:.4g}")
        plot(settle, args.step_cycle, swap, args.plot or str(folder / "lock.png"))
        if args.no_cycles:
            return 0

        # cycles run, started in lock from the settling run's codes and trim
        run = folder / "cycles"
        run.mkdir(exist_ok=True)
        trim = int(cycles["trim"][-1]) if "trim" in cycles else None
        presets = presets_for(fit, settle["final_fine"], trim=trim)
        (run / "presets.txt").write_text(loop.preset_file(presets.writes(preload=True), "benches/loop.py"))
        vvp = build_logic(run, fit, True, True)
        log = spice.run_ngspice(cycles_deck(header, netlist, vvp, CYCLES_RUN), run, "transistor", allow_shim=True)
        print(f"# cycles run: d_cosim shim time reversals {spice.shim_reversals(log)}")
        done = time.monotonic()
        table = spice.read_table(run / "cycles.txt")
        log = loop.read_cycles(run / "cycles.log")
        result = analyse_cycles(table, log, vdd, fit.tdc.step_s)
        for detail in result.pop("details"):
            print(f"# cycle error: {detail}")
        print(f"# cycles run: {CYCLES_RUN} cycles, {done - settled_at:.0f} s")
        print_figures("", result)
    except (spice.SimulationError, measure.MeasureError) as failure:
        print(f"loop bench: {failure}", file=sys.stderr)
        return 1
    print(f"# wall time {time.monotonic() - started:.0f} s")
    return 0


# reference cycles of the transistor run: start-up, two to settle the start, ten measured
CYCLES_RUN = 15


def plot(settle, step_cycle, swap, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    errors = (settle["errors"] - settle["t0_ps"] * 1e-12) * 1e12
    figure, axis = plt.subplots(figsize=(6, 3), dpi=100)
    axis.plot(settle["ref"] * 1e6, errors, ".", markersize=3)
    axis.axvline(settle["ref"][step_cycle] * 1e6, color="grey", linewidth=0.5)
    axis.set_ylim(-150, 350)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("DIVD - REFCK - T0 (ps)")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    circuits = ", ".join(name for name in ("refbuf", "dtc", "tdc", "mmd") if name in swap)
    axis.set_title(f"Settling run, {corner}: +250 ps step\n(schematic: {circuits}; model: DCO and divider)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
