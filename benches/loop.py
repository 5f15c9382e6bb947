"""Loop bench: the settling run of the closed NORSHA loop at one corner.

The specification's two-run form, first run: the oscillator and divider behavioural (fitted here
to the DCO at the corner), the reference buffer, DTC and TDC as transistors, the logic acting in
d_cosim. The loop starts from the sync release with REF on its 50 MHz grid and a loaded zero
trim, takes the phase it finds on entering TRACK as its setpoint (CTRL bit capture_phase), so
that the trim cancels, and takes a +100 ps step of the time error at the TDC pins a few cycles
later. The ten
transistor cycles and the power are the cycles bench (benches/cycles.py).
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
# REF cycles of the settling run: reset for two, the sync release, ALIGN with the loaded trim
# until the TDC has given three codes since its last clear, TRACK from about the sixth, the step
# at REF edge STEP_CYCLE, then settling at the 1 MHz bandwidth and the frequency window
# (norsha.loop.SETTLE_AFTER_STEP and SETTLE_WINDOW: 85 and 32 cycles). The step is +100 ps,
# about 14 codes at tt, inside half a lap: a +250 ps step (36 codes) is more than half a lap, so
# the guard held it out as a misread for three cycles and the loop undershot twice as far as the
# z-domain loop, with a tail of -5 to -11 codes for some 40 cycles (tt, stopped at its 86th
# cycle). Runs of 72 and 110 cycles measured 53.6 and 56.5 ppm from the settled cycle to the end
# (tt, 18 and 12 cycles), and a 150-cycle run met the row: the tail returns at the pace of the
# loop's envelope (25 cycles), so the window now starts 85 cycles after the step
SETTLE_CYCLES = 8 + loop.SETTLE_AFTER_STEP + loop.SETTLE_WINDOW + 1
STEP_CYCLE = 8
STEP_PS = 100.0
# the cost runs (--profile): short settling runs, per block and without the logic
PROFILE_CYCLES = 8
PROFILE_RUNS = [("refbuf,dtc,tdc", True, loop.MAX_STEP_S), ("refbuf,dtc,tdc", True, 10e-12),
                ("refbuf,dtc,tdc", False, loop.MAX_STEP_S), ("refbuf,dtc", False, loop.MAX_STEP_S),
                ("refbuf", False, loop.MAX_STEP_S)]
# parts of the reference cycle for the cost runs, in s after the REF rising edge: the TDC's
# conversion, the quiet high half, REF fall (codes launched), the quiet low half
PHASE_BOUNDS = [3e-9, 9.5e-9, 13e-9]
PHASE_NAMES = ["0-3 ns", "3-9.5 ns", "9.5-13 ns", "13-20 ns"]


def settling_run(header, netlist, fit, folder, swap, cycles, step_cycle, max_step_s, logic=True):
    """One settling run in FOLDER; returns its table, its cycle log (None without the logic),
    the run's cost and its wall time."""
    folder.mkdir(exist_ok=True)
    # a zero trim loaded in place of the 18-cycle zero trim: the captured setpoint cancels it
    presets = loop.presets_for(fit, fit.fine_for(loop.FCW / loop.T_REF), trim=0, capture=True)
    (folder / "presets.txt").write_text(loop.preset_file(presets.writes(preload=True), "benches/loop.py"))
    vvp = loop.build_logic(folder, fit, "dtc" in swap, "tdc" in swap)
    osdi = loop.build_model(folder, "dco" if "mmd" in swap else "dco_div")
    deck = loop.settling_deck(header, netlist, fit, vvp, osdi, cycles, step_cycle, STEP_PS, swap,
                              max_step_s=max_step_s, logic=logic)
    started = time.monotonic()
    log = spice.run_ngspice(deck, folder, "settle", timeout_s=RUN_TIMEOUT_S, allow_shim=True)
    wall = time.monotonic() - started
    cost = loop.run_cost(log)
    cost["reversals"] = spice.shim_reversals(log)
    table = spice.read_table(folder / "settle.txt")
    cycles_log = loop.read_cycles(folder / "cycles.log") if logic else None
    return table, cycles_log, cost, wall


def describe_cost(name, table, cost, wall, vdd):
    ref = loop.rising(table, "v(refck)", vdd)
    cycles = len(ref) - 1
    parts = loop.points_by_phase(table["time"], ref, PHASE_BOUNDS)
    split = ", ".join(f"{part} {count:.0f}" for part, count in zip(PHASE_NAMES, parts))
    print(f"# {name}: {cost['points']:.0f} points, {cost['iterations']:.0f} iterations, "
          f"{cost['seconds']:.0f} s in the transient, {wall:.0f} s wall; over {cycles} whole "
          f"cycles {sum(parts):.0f} points a cycle ({split}); "
          f"{cost['seconds'] / (table['time'][-1] / loop.T_REF):.1f} s a cycle")


def profile(header, netlist, fit, folder, vdd):
    """Where the settling run's time points go: short runs per block, with and without the
    logic's d_cosim bridges, at the largest step of the bench and at 10 ps."""
    for swap, logic, max_step_s in PROFILE_RUNS:
        name = f"{swap.replace(',', '+')}, {'logic' if logic else 'no logic'}, step {max_step_s * 1e12:.0f} ps"
        run = folder / ("profile_" + name.replace(", ", "_").replace(" ", "").replace("+", "_"))
        table, _, cost, wall = settling_run(header, netlist, fit, run, set(swap.split(",")),
                                            PROFILE_CYCLES, PROFILE_CYCLES + 10, max_step_s, logic)
        describe_cost(name, table, cost, wall, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--swap", default="refbuf,dtc,tdc",
                        help="blocks on transistors in the settling run (refbuf is always)")
    parser.add_argument("--settle-cycles", type=int, default=SETTLE_CYCLES)
    parser.add_argument("--step-cycle", type=int, default=STEP_CYCLE)
    parser.add_argument("--max-step-ps", type=float, default=loop.MAX_STEP_S * 1e12)
    parser.add_argument("--profile", action="store_true",
                        help="after the fits, only the cost runs of the settling deck")
    parser.add_argument("--plot", help="where to write the lock transient PNG (default: the run folder)")
    args = parser.parse_args()
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"loop bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    # LOOP_SWAP and LOOP_PROFILE, set by make targets, choose a swap stage or the cost runs
    swap = set(os.environ.get("LOOP_SWAP", args.swap).split(",")) | {"refbuf"}
    started = time.monotonic()
    try:
        vdd = dco.header_vdd(header)
        fit = loop.fit_blocks(header, netlist, folder)
        fitted = time.monotonic()
        print(f"# fit: {fit.describe()} ({fitted - started:.0f} s)")
        if args.profile or os.environ.get("LOOP_PROFILE"):
            profile(header, netlist, fit, folder, vdd)
            print(f"# wall time {time.monotonic() - started:.0f} s")
            return 0

        table, cycles, cost, wall = settling_run(header, netlist, fit, folder / "settle", swap,
                                                 args.settle_cycles, args.step_cycle,
                                                 args.max_step_ps * 1e-12)
        print(f"# settling run: {args.settle_cycles} cycles, swap {sorted(swap)}, largest step "
              f"{args.max_step_ps:g} ps, d_cosim shim time reversals {cost['reversals']}")
        describe_cost("settling run", table, cost, wall, vdd)
        settle = loop.analyse_settling(table, cycles, fit, vdd, args.step_cycle)
        loop.print_figures("settle_", {k: v for k, v in settle.items()
                                        if k not in ("freq_error_ppm", "codes_held_out", "codes_not_taken")})
        print(f"codes_not_taken = {settle['codes_not_taken']}")
        print(f"codes_held_out = {settle['codes_held_out']}")
        print(f"freq_error_ppm = {settle['freq_error_ppm']:.4g}")
        plot(settle, args.step_cycle, swap, args.plot or str(folder / "lock.png"))
    except (spice.SimulationError, measure.MeasureError) as failure:
        print(f"loop bench: {failure}", file=sys.stderr)
        return 1
    print(f"# wall time {time.monotonic() - started:.0f} s")
    return 0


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
    axis.set_title(f"Settling run, {corner}: +{STEP_PS:.0f} ps step\n(schematic: {circuits}; model: DCO and divider)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
