"""Cycles bench: the closed NORSHA loop from the sync release, every analog block on
transistors, at one corner, and ten of its locked reference cycles.

The specification's two-run form, second run. The bench fits the blocks at its corner (band and
Kdco, DTC step, TDC step, weights and code-zero interval; the TDC at the step control of its
runs), then runs the assembled top open loop with the logic's lines held by sources at the
fitted fine code, at that same step control, and takes the fine code for FCW from the frequency
it reads. The closed run then starts from reset with band, fine, gains, g, a zero trim, T0 (the
SETPOINT register, about 0.3 ns) and the first modulus N - k preloaded: RESET, ALIGN (the sync
release on a REF edge), ACQUIRE at four times the gains, TRACK. Its last ten reference cycles,
each taken against T0, are measured: wrong divider counts and corrections of the wrong sign
(cycle_errors), the analog blocks' power (power_mw, the logic's output drivers apart), DIVD -
REFCK against T0 at the TDC pins (O1), the catch lead of each conversion; and the first DIVD
after the release against T0 and the cycles spent in ACQUIRE.
"""
import argparse
import dataclasses
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from norsha import cycles, dco, loop, measure, spice  # noqa: E402
from norsha.cost import cost_line  # noqa: E402

# ngspice's own limit for the closed run: beyond the bench's minutes in the sign-off
# configuration, which bound the run
RUN_TIMEOUT_S = 4 * 3600
# reference cycles of the closed run: reset and ALIGN (the release at the second REF rise), the
# first DIVD, ACQUIRE's pull-in to T0 (its working setpoint slews 4 codes a cycle from where the
# first DIVD landed) and the ten measured
CYCLES_RUN = 45
MEASURED = 10


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cycles", type=int, default=CYCLES_RUN)
    args = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"cycles bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    started = time.monotonic()
    control = cycles.CONTROL
    try:
        vdd = dco.header_vdd(header)
        print(f"# step control of the TDC fit, the open-loop run and the closed run: {control.describe()}")
        fit, line = cycles.fit_blocks(header, netlist, folder, control)
        fitted = time.monotonic()
        print(f"# fit: {fit.describe()}; TDC code 0 at {line.offset_s * 1e12:.1f} ps "
              f"({fitted - started:.0f} s)")
        print(f"tdc_fit_step_ps = {fit.tdc.step_s * 1e12:.4g}")
        print(f"tdc_fit_codes_per_lap = {fit.tdc.weight_words[1] / 256:.4g}")
        # the run's own TDC fit against the TDC bench at its corner (the design review's V4):
        # outside 5 % or 2 codes a lap the run fails here, before the runs of the top
        own = dataclasses.replace(fit.tdc, codes_per_lap=fit.tdc.weight_words[1] / 256)
        reference = loop.read_tdc_reference(os.environ.get("SIGNOFF_CORNER", ""),
                                            conditions=loop.corner_conditions())
        step_error, lap_error, verdict = loop.check_tdc_fit(own, reference)
        print(f"# {verdict}")
        print(f"tdc_fit_step_error_pct = {step_error * 100:.3g}")
        print(f"tdc_fit_lap_error_codes = {lap_error:.3g}")

        # the start code: the top's own frequency at the fitted fine code, open loop
        target = loop.FCW / loop.T_REF
        fine_fit = int(round(fit.fine_for(target)))
        run = folder / "open"
        state = cycles.block_state(header, netlist, run, fit.band, fine_fit)
        log = spice.run_ngspice(cycles.open_loop_deck(header, netlist, fit, fine_fit, state, control),
                                run, "open")
        f_top = cycles.open_loop_frequency(spice.read_table(run / "open.txt"), vdd)
        fine = cycles.start_code(fit, fine_fit, f_top)
        opened = time.monotonic()
        cost = loop.run_cost(log)
        f_fit = fit.f_ref_hz + fit.kdco_hz * (fine_fit - fit.fine_ref)
        print(f"# open-loop run of the top: fine {fine_fit} gives {f_top / 1e6:.4f} MHz "
              f"({(f_top / target - 1) * 1e6:.0f} ppm from FCW; the DCO bench's fit, at its 10 ps "
              f"cap, {f_fit / 1e6:.4f} MHz) over {cycles.OPEN_PERIODS} DIV periods from "
              f"{cycles.OPEN_SETTLE_S * 1e9:.0f} ns; start at fine {fine:.2f} "
              f"({cost['points']:.0f} points, {opened - fitted:.0f} s)")
        print(f"open_loop_mhz = {f_top / 1e6:.7g}")
        print(f"start_fine = {fine:.4g}")

        # the closed loop from reset and the sync release
        run = folder / "cycles"
        run.mkdir(exist_ok=True)
        presets = cycles.presets(fit, line, fine)
        (run / "presets.txt").write_text(loop.preset_file(cycles.writes(presets), "benches/cycles.py"))
        vvp = loop.build_logic(run, fit, True, True)
        # the logic's codes in reset: band 128, fine 0, the DCO disabled
        state = cycles.block_state(header, netlist, run, cycles.RESET_BAND, 0)
        log = spice.run_ngspice(cycles.cycles_deck(header, netlist, vvp, args.cycles, state, control),
                                run, "transistor", timeout_s=RUN_TIMEOUT_S, allow_shim=True)
        done = time.monotonic()
        cost = loop.run_cost(log)
        print(f"# closed run: {args.cycles} cycles, T0 {presets.setpoint} codes, first modulus "
              f"N - {presets.align_k}, {cost['points']:.0f} points ({cost['points'] / args.cycles:.0f} "
              f"a cycle), {cost['seconds']:.0f} s in the transient, {done - opened:.0f} s wall, "
              f"d_cosim shim time reversals {spice.shim_reversals(log)}")
        table = spice.read_table(run / "cycles.txt")
        analog, drivers = cycles.window_power(table, vdd, MEASURED)
        try:
            result = cycles.analyse_cycles(table, loop.read_cycles(run / "cycles.log"), vdd, line,
                                           presets.setpoint, MEASURED)
        except (spice.SimulationError, measure.MeasureError) as failure:
            # the power over the last ten cycles is still measured; cycle_errors is not printed,
            # so its row fails as not measured
            print(f"cycles bench: the last {MEASURED} cycles can't be judged: {failure}", file=sys.stderr)
            print(f"# the last {MEASURED} cycles are not judged ({failure}); their power is of a "
                  f"loop that the analysis did not find taken against T0")
            print(f"power_mw = {analog * 1e3:.4g}")
            print(f"driver_power_mw = {drivers * 1e3:.4g}")
            print(cost_line(started))
            return 0
        for detail in result.pop("details"):
            print(f"# cycle error: {detail}")
        leads = result.pop("leads")
        print("# catch lead of the measured conversions, ps: "
              + " ".join(f"{lead * 1e12:.1f}" for lead in leads))
        print(f"# first DIVD after the release: {result['first_divd_ps']:.1f} ps from T0 at the "
              f"pins ({result['first_divd_codes']} codes in the log); {result['acquire_cycles']} "
              f"cycles in ACQUIRE; {result['measured_in_acquire']} of the measured in ACQUIRE")
        moved = result["locked_fine"] - fine
        print(f"# locked fine code {result['locked_fine']:.2f} against the start code {fine:.2f}: "
              f"{moved * fit.kdco_hz / target * 1e6:.0f} ppm of the DCO")
        print(f"start_code_error_ppm = {moved * fit.kdco_hz / target * 1e6:.4g}")
        spread = result["cycle_spread_ps"]
        print(f"# O1: the ten cycles {'within' if spread <= 30 else 'outside'} T0 +- 30 ps at the "
              f"TDC pins (largest {spread:.1f} ps)")
        loop.print_figures("", result)
    except (spice.SimulationError, measure.MeasureError) as failure:
        print(f"cycles bench: {failure}", file=sys.stderr)
        print(cost_line(started))
        return 1
    print(cost_line(started))
    return 0


if __name__ == "__main__":
    sys.exit(main())
