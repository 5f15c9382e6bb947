"""MMD block bench: counts, clk-to-DIV delay, sync latency and power at one corner."""
import argparse
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from norsha import measure, mmd, spice  # noqa: E402

# top of the DCO's range at each corner, counted here
TOP_HZ = {"tt": 1.25e9, "ss": 1.0e9, "ff": 1.6e9}
LOOP_HZ = (600e6, 800e6)
POWER_HZ = 800e6
# every modulus, every step size, 12 -> 16 and 16 -> 12, repeats of 12 and 16
SEQUENCE = [14, 12, 16, 12, 13, 15, 16, 16, 14, 13, 12, 12, 15, 14, 16, 13]
RESTART_AT = 9
# the logic launches mod about 10 ns after a DIV edge; at the top frequency a fixed 6 periods
CHANGE_AFTER_S = 10e-9
TOP_CHANGE_AFTER = 6
SOURCE_OHMS = 50
SOURCE_EDGE_S = 40e-12
PIN_EDGE_S = 100e-12
FIRST_EDGE_S = 1e-9
# DTC input: an inverter of 1 um / 0.5 um and its route, estimates
LOAD_PFET_W = 1.0
LOAD_NFET_W = 0.5
LOAD_WIRE_F = 10e-15
STEPS_PER_PERIOD = 100
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BUDGET_POWER_MW = 2.5


def runs(corner, top=None):
    out = [("top", top or TOP_HZ[corner], TOP_CHANGE_AFTER)]
    out += [(f"f{int(f / 1e6)}", f, int(round(CHANGE_AFTER_S * f))) for f in LOOP_HZ]
    return out


def deck(corner, header, netlist, kit, name, p):
    vdd = mmd.CORNERS[corner]["vdd"]
    lines = ["* NORSHA MMD bench", f".include {header}", f".include {netlist}", f".include {kit}",
             "vdrv vdrv 0 {vdd}", ""]
    probes = []
    period = p.period_s
    lines += [
        f"* {name}: {1e-6 / period:.0f} MHz",
        f"vdd_{name} vdd_{name} 0 {{vdd}}",
        f"vclk_{name} src_{name} 0 pulse({vdd} 0 {p.first_edge_s:.6e} {SOURCE_EDGE_S:.3e} "
        f"{SOURCE_EDGE_S:.3e} {period / 2 - SOURCE_EDGE_S:.6e} {period:.6e})",
        f"rclk_{name} src_{name} clkin_{name} {SOURCE_OHMS}",
        f"xclk_{name} clkin_{name} 0 0 vdrv vdrv clk_{name} sky130_fd_sc_hd__inv_4",
        f"vsync_{name} syncin_{name} 0 pwl({mmd.pwl(p.sync, 0, vdd, PIN_EDGE_S, invert=True)})",
        f"xsync_{name} syncin_{name} 0 0 vdrv vdrv sync_{name} sky130_fd_sc_hd__inv_2",
    ]
    for bit in (2, 1, 0):
        lines += [
            f"vmod{bit}_{name} modin{bit}_{name} 0 "
            f"pwl({mmd.pwl(mmd.mod_bits(p.mods, bit), 0, vdd, PIN_EDGE_S, invert=True)})",
            f"xmod{bit}_{name} modin{bit}_{name} 0 0 vdrv vdrv mod{bit}_{name} "
            "sky130_fd_sc_hd__inv_2",
        ]
    lines += [
        f"xdut_{name} clk_{name} mod2_{name} mod1_{name} mod0_{name} sync_{name} div_{name} "
        f"vdd_{name} 0 mmd",
        f"xlp_{name} dtcin_{name} div_{name} vdrv vdrv sky130_fd_pr__pfet_01v8 w={LOAD_PFET_W} "
        f"l=0.15 ad={0.29 * LOAD_PFET_W:.2f} as={0.29 * LOAD_PFET_W:.2f} "
        f"pd={2 * LOAD_PFET_W + 0.58:.2f} ps={2 * LOAD_PFET_W + 0.58:.2f}",
        f"xln_{name} dtcin_{name} div_{name} 0 0 sky130_fd_pr__nfet_01v8 w={LOAD_NFET_W} "
        f"l=0.15 ad={0.29 * LOAD_NFET_W:.2f} as={0.29 * LOAD_NFET_W:.2f} "
        f"pd={2 * LOAD_NFET_W + 0.58:.2f} ps={2 * LOAD_NFET_W + 0.58:.2f}",
        f"cw_div_{name} div_{name} 0 {LOAD_WIRE_F:.3e}",
        "",
    ]
    probes += [f"v(clk_{name})", f"v(div_{name})", f"v(sync_{name})", f"v(mod2_{name})",
               f"v(mod1_{name})", f"v(mod0_{name})", f"i(vdd_{name})"]
    stop = p.end_s
    step = p.period_s / STEPS_PER_PERIOD
    lines += [
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"tran {step / 10:.3e} {stop:.6e} 0 {step:.3e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judge(name, p, table, vdd):
    t = table["time"]
    level = vdd / 2
    clk = measure.crossings(t, table[f"v(clk_{name})"], level, "rise")
    div = measure.crossings(t, table[f"v(div_{name})"], level, "rise")
    div_fall = measure.crossings(t, table[f"v(div_{name})"], level, "fall")
    sync_rise = measure.crossings(t, table[f"v(sync_{name})"], level, "rise")
    sync_fall = measure.crossings(t, table[f"v(sync_{name})"], level, "fall")
    held = mmd.held_windows(sync_rise, sync_fall, t[0], t[-1])
    bits = [table[f"v(mod{bit}_{name})"] for bit in (2, 1, 0)]
    expected_at = lambda at: mmd.sampled_modulus(t, bits, at, level)
    errors, rows = mmd.check_run(clk, div, held, expected_at)
    missing = abs(div.size - len(p.div_edges))
    errors += missing
    after = div[div > held[0][1]]
    delays = mmd.launch_delays(clk, after)
    widths = []
    for rise in after:
        later = div_fall[div_fall > rise]
        if later.size:
            widths.append((later[0] - rise) / p.period_s)
    if not widths:
        raise measure.MeasureError(f"{name}: no DIV pulse ends")
    releases = [row for row in rows if row[0] == "release"]
    periods = [row for row in rows if row[0] == "period"]
    # power over whole DIV periods between the first DIV edge and the last before the restart
    start, end = after[0], after[after < held[1][0]][-1]
    window = (t >= start) & (t <= end)
    current = -table[f"i(vdd_{name})"]
    power = vdd * np.trapezoid(current[window], t[window]) / (t[window][-1] - t[window][0])
    return {
        "errors": errors, "missing": missing, "periods": len(periods), "rows": rows,
        "delay_ps": delays * 1e12, "width_clk": np.array(widths),
        "latency": [(row[3], row[2]) for row in releases], "power_mw": power * 1e3,
    }


def plot(path, name, p, table, vdd, result):
    """DIV, sync and the modulus set by the bench in one run, each period marked with its clk
    count."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = table["time"]
    ns = t * 1e9
    fig, axes = plt.subplots(3, 1, figsize=(8, 4), sharex=True,
                             gridspec_kw={"height_ratios": [2, 1, 1.2]})
    axes[0].plot(ns, table[f"v(div_{name})"], lw=0.8)
    for kind, when, want, got in result["rows"]:
        if kind in ("period", "release"):
            mark = f"{got}" if got == want else f"{got}!={want}"
            axes[0].annotate(mark, (when * 1e9, vdd * 1.05), fontsize=6, ha="left")
    axes[0].set_ylabel("div (V)")
    axes[0].set_ylim(-0.2, vdd * 1.3)
    axes[1].plot(ns, table[f"v(sync_{name})"], lw=0.8, color="tab:red")
    axes[1].set_ylabel("sync (V)")
    times = [when * 1e9 for when, _ in p.mods] + [ns[-1]]
    codes = [12 + code for _, code in p.mods]
    axes[2].step(times, codes + codes[-1:], where="post", lw=0.8, color="tab:green")
    axes[2].set_ylabel("12 + mod set")
    axes[2].set_xlabel("time (ns)")
    axes[0].set_title(f"MMD at {1e-6 / p.period_s:.0f} MHz: clk rising edges counted per DIV "
                      "period (schematic)", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        choices=sorted(mmd.CORNERS))
    parser.add_argument("--check", action="store_true",
                        help="exit 2 when a count, latency, pulse or power budget is missed")
    parser.add_argument("--plot", help="PNG of the 800 MHz run's DIV, sync and modulus")
    parser.add_argument("--top-hz", type=float, help="count at this frequency in place of the "
                        "corner's top (a margin run); only the top run is made")
    args = parser.parse_args()
    corner = args.corner
    run_name = corner if not args.top_hz else f"{corner}_{args.top_hz / 1e6:.0f}mhz"
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "mmd" / run_name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    else:
        header = folder / "header.spice"
        header.write_text(mmd.corner_header(corner))
        netlist = ROOT / "circuits" / "mmd.spice"
    if not netlist.is_file():
        raise SystemExit(f"no netlist {netlist}")
    kit = Path(os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if not kit.is_file():
        raise SystemExit(f"no kit cell library at {kit}")
    vdd = mmd.CORNERS[corner]["vdd"]

    plans = {}
    for name, frequency, change_after in runs(corner, args.top_hz):
        if args.top_hz and name != "top":
            continue
        plans[name] = mmd.plan(1 / frequency, FIRST_EDGE_S, SEQUENCE, change_after, RESTART_AT)
    began = time.time()
    try:
        results = {}
        for name, p in plans.items():
            spice.run_ngspice(deck(corner, header, netlist, kit, name, p), folder, name)
            table = spice.read_table(folder / f"{name}.txt")
            results[name] = judge(name, p, table, vdd)
            if args.plot and name == f"f{int(POWER_HZ / 1e6)}":
                plot(args.plot, name, p, table, vdd, results[name])
    except (spice.SimulationError, measure.MeasureError, KeyError, IndexError) as failed:
        print(f"mmd bench at {corner} failed: {failed}", file=sys.stderr)
        return 1
    wall = time.time() - began

    figures = []
    say = figures.append
    say(f"corner = {corner}")
    count_errors = sum(r["errors"] for r in results.values())
    say(f"count_errors = {count_errors}")
    say(f"periods_checked = {sum(r['periods'] for r in results.values())}")
    spreads = []
    for name, r in results.items():
        mhz = 1e-6 / plans[name].period_s
        spreads.append(np.ptp(r["delay_ps"]))
        say(f"{name}_mhz = {mhz:.0f}")
        say(f"{name}_count_errors = {r['errors']}")
        say(f"{name}_clk_to_div_ps = {np.mean(r['delay_ps']):.2f}")
        say(f"{name}_delay_spread_ps = {np.ptp(r['delay_ps']):.3f}")
        say(f"{name}_div_high_clk_min = {r['width_clk'].min():.3f}")
        say(f"{name}_div_high_clk_max = {r['width_clk'].max():.3f}")
        for k, (edges, modulus) in enumerate(r["latency"]):
            say(f"{name}_sync_latency_clk_{k} = {edges}")
            say(f"{name}_sync_latency_modulus_{k} = {modulus}")
    delay_spread = measure.worst(spreads, "max")
    latency_off = measure.worst([abs(e - m) for r in results.values() for e, m in r["latency"]], "max")
    width_min = measure.worst([r["width_clk"].min() for r in results.values()], "min")
    width_max = measure.worst([r["width_clk"].max() for r in results.values()], "max")
    power_run = f"f{int(POWER_HZ / 1e6)}"
    power = results[power_run]["power_mw"] if power_run in results else None
    say(f"delay_spread_ps = {delay_spread:.3f}")
    say(f"sync_latency_off_clk = {latency_off:.0f}")
    say(f"div_high_clk_min = {width_min:.3f}")
    say(f"div_high_clk_max = {width_max:.3f}")
    if power is not None:
        say(f"power_mw = {power:.4f}")
    say(f"wall_s = {wall:.0f}")
    text = "\n".join(figures) + "\n"
    sys.stdout.write(text)
    (folder / "figures.txt").write_text(text)
    with open(folder / "periods.txt", "w") as out:
        for name, r in results.items():
            for kind, when, want, got in r["rows"]:
                out.write(f"{name} {kind} {when:.6e} {want} {got}\n")
    if args.check:
        misses = []
        if count_errors:
            misses.append(f"{count_errors} count errors")
        if latency_off:
            misses.append(f"sync latency off by {latency_off} clk")
        if not (2 <= round(width_min, 1) and round(width_max, 1) <= 4):
            misses.append("DIV high outside 2..4 clk periods")
        if corner == "tt" and power is not None and power > BUDGET_POWER_MW:
            misses.append(f"power {power:.3f} mW over {BUDGET_POWER_MW} mW")
        if misses:
            print("mmd budget missed at " + corner + ": " + "; ".join(misses), file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
