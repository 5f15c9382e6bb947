"""Cycles bench: ten reference cycles of the closed NORSHA loop in lock, every analog block on
transistors, at one corner.

The specification's two-run form, second run. The bench fits the blocks at its corner as the
loop bench does (band and Kdco, DTC step, TDC step and weights), then runs the assembled top
with its fine lines held at the fitted fine code (a replay of the closed run, whose logic,
bridges, enable, band load and block activity it keeps) to find the fine code for FCW in the
top itself over the first two measured cycles, and
starts the closed loop there: band, fine, gains and a zero trim are preloaded at reset release,
the sync is released on a REF edge, and the loop takes the phase it finds on entering TRACK as
its setpoint. The last ten of its reference cycles are measured: wrong divider counts and
corrections of the wrong sign (cycle_errors), the analog blocks' power (power_mw, the logic's
output drivers apart), and the spread of DIVD - REFCK about its setpoint at the TDC pins.
"""
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from norsha import dco, loop, measure, spice  # noqa: E402

# ngspice's own limit for the long runs: beyond the bench's minutes in the sign-off
# configuration, which bound the run; run_ngspice's default of an hour stopped a 100-cycle
# settling run at tt at its 86th cycle
RUN_TIMEOUT_S = 4 * 3600
# reference cycles of the transistor run: two in reset, the sync release, ALIGN until the TDC
# has given three codes since its last clear (TRACK from about the sixth edge), then the ten
# measured, from the eighth edge on. At tt the DCO in the top ran 1,480 ppm slow of the DCO
# bench's fit for its first cycles after the enable and the band load and settled at about
# -970 ppm some 100 ns later (a 15-cycle run whose measured cycles began at the fifth edge, with
# four corrections of the wrong sign while the loop followed), so the measured ten start after it
CYCLES_RUN = 18


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cycles", type=int, default=CYCLES_RUN)
    parser.add_argument("--max-step-ps", type=float, default=loop.TOP_MAX_STEP_S * 1e12)
    args = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"cycles bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        vdd = dco.header_vdd(header)
        max_step_s = args.max_step_ps * 1e-12
        fit = loop.fit_blocks(header, netlist, folder, max_step_s)
        fitted = time.monotonic()
        print(f"# fit: {fit.describe()} ({fitted - started:.0f} s)")

        # the fine code for FCW in the assembled top, from the replay of the closed run with its
        # fine lines held (loop.open_loop_deck), over the first two of the measured cycles
        target = loop.FCW / loop.T_REF
        fine_fit = int(round(fit.fine_for(target)))
        run = folder / "open"
        run.mkdir(exist_ok=True)
        presets = loop.presets_for(fit, fine_fit, trim=0, capture=True)
        (run / "presets.txt").write_text(loop.preset_file(presets.writes(preload=True), "benches/cycles.py"))
        vvp = loop.build_logic(run, fit, True, True)
        log = spice.run_ngspice(loop.open_loop_deck(header, netlist, fit, fine_fit, max_step_s, vvp),
                                run, "open", allow_shim=True)
        f_top = loop.open_loop_frequency(spice.read_table(run / "open.txt"), vdd, loop.REPLAY_WINDOW_S)
        fine = fine_fit + (target - f_top) / fit.kdco_hz
        opened = time.monotonic()
        cost = loop.run_cost(log)
        print(f"# open-loop replay of the top: fine {fine_fit} gives {f_top / 1e6:.4f} MHz, "
              f"{(f_top / target - 1) * 1e6:.0f} ppm from FCW; the DCO bench's fit predicts "
              f"{(fit.f_ref_hz + fit.kdco_hz * (fine_fit - fit.fine_ref)) / 1e6:.4f} MHz; start at "
              f"fine {fine:.2f} ({cost['points']:.0f} points, {opened - fitted:.0f} s)")
        print(f"top_offset_ppm = {(f_top / (fit.f_ref_hz + fit.kdco_hz * (fine_fit - fit.fine_ref)) - 1) * 1e6:.4g}")

        # the closed loop from the sync release, in lock from its start codes
        run = folder / "cycles"
        run.mkdir(exist_ok=True)
        presets = loop.presets_for(fit, fine, trim=0, capture=True)
        (run / "presets.txt").write_text(loop.preset_file(presets.writes(preload=True), "benches/cycles.py"))
        vvp = loop.build_logic(run, fit, True, True)
        log = spice.run_ngspice(loop.cycles_deck(header, netlist, vvp, args.cycles, max_step_s),
                                run, "transistor", timeout_s=RUN_TIMEOUT_S, allow_shim=True)
        done = time.monotonic()
        cost = loop.run_cost(log)
        table = spice.read_table(run / "cycles.txt")
        result = loop.analyse_cycles(table, loop.read_cycles(run / "cycles.log"), vdd, fit.tdc.step_s)
        for detail in result.pop("details"):
            print(f"# cycle error: {detail}")
        print(f"# cycles run: {args.cycles} cycles, largest step {args.max_step_ps:g} ps, "
              f"{cost['points']:.0f} points ({cost['points'] / args.cycles:.0f} a cycle), "
              f"{cost['seconds']:.0f} s in the transient, {done - opened:.0f} s wall, "
              f"d_cosim shim time reversals {spice.shim_reversals(log)}")
        spread = result["cycle_spread_ps"]
        print(f"# O1: the ten cycles {'within' if spread <= 30 else 'outside'} T0 +- 30 ps at the "
              f"TDC pins (largest {spread:.1f} ps)")
        loop.print_figures("", result)
    except (spice.SimulationError, measure.MeasureError) as failure:
        print(f"cycles bench: {failure}", file=sys.stderr)
        return 1
    print(f"# wall time {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
