"""Reference buffer bench at tt, ss and ff: output edge time, delay and power.

The refbuf is reached here through its own header, written like sign-off's from the kit's
continuous model files and the corners of the locked limits."""
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from norsha import measure, refbuf, spice  # noqa: E402

PERIOD_S = 20e-9
SOURCE_EDGE_S = 0.4e-9
PIN_F = 2e-12
SOURCE_OHMS = 50
CYCLES = 3
# TDC START input and the REFCK route to the logic: estimates until both are drawn
START_PFET_W = 1.0
START_NFET_W = 0.5
REFCK_WIRE_F = 40e-15
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNERS = ("tt", "ss", "ff")


def corners():
    limits = tomllib.loads((ROOT / "signoff/norsha.limits.toml").read_text())
    table = {corner["name"]: corner for corner in limits["corner"]}
    missing = [name for name in CORNERS if name not in table]
    if missing:
        raise measure.MeasureError(f"limits name no corner {missing}")
    return table


def header(corner, pdk):
    models = pdk / "sky130A/libs.tech/combined"
    level = {"high": "high", "low": "low", None: "nom"}
    rescap = {"high": "high", "low": "low", None: "typical"}
    res, cap = corner.get("res"), corner.get("cap")
    process = corner["process"]
    lines = [f"* {corner['name']}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {models}/continuous/parameters_fet_{process}.spice",
             f".include {models}/continuous/parameters_res_{level[res]}.spice",
             f".include {models}/continuous/parameters_cap_{level[cap]}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {models}/continuous/models_{part}.spice")
    name = f"res_{rescap[res]}__cap_{rescap[cap] if cap else 'typical'}"
    lines += [f".include {models}/corners/{process}.spice",
              f".include {models}/corners/{process}/specialized_cells.spice",
              f".include {models}/rescap/{name}.spice",
              f".include {models}/rescap/{name}__lin.spice",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise measure.MeasureError(f"kit file missing: {line.split()[1]}")
    return "\n".join(lines) + "\n"


def deck(header_path, folder):
    pdk = Path(os.environ["PDK_ROOT"])
    run_s = CYCLES * PERIOD_S + 2e-9
    return "\n".join([
        "* refbuf bench",
        f".include {header_path}",
        f".include {ROOT / 'circuits/refbuf.spice'}",
        f".include {pdk / KIT_CELLS}",
        "vdd vdd 0 {vdd}",
        "vref vref 0 {vdd}",
        f"vsrc source 0 pulse(0 {{vdd}} 1n {SOURCE_EDGE_S} {SOURCE_EDGE_S} "
        f"{PERIOD_S / 2 - SOURCE_EDGE_S} {PERIOD_S})",
        f"rsrc source in {SOURCE_OHMS}",
        f"cpin in 0 {PIN_F}",
        "xdut in out vref 0 refbuf",
        f"xstartp startb out vdd vdd sky130_fd_pr__pfet_01v8 w={START_PFET_W} l=0.15 "
        "ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"xstartn startb out 0 0 sky130_fd_pr__nfet_01v8 w={START_NFET_W} l=0.15 "
        "ad=0.15 as=0.15 pd=1.58 ps=1.58",
        "xrefck out 0 0 vdd vdd refck sky130_fd_sc_hd__clkbuf_4",
        f"cw_refck out 0 {REFCK_WIRE_F}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran 1p {run_s} 0 5p",
        f"wrdata {folder / 'refbuf.txt'} v(in) v(out) i(vref)",
        ".endc",
        ".end",
        ""])


def run(name, corner):
    folder = ROOT / "build/refbuf" / name
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(corner, Path(os.environ["PDK_ROOT"])))
    spice.run_ngspice(deck(head, folder), folder, "refbuf")
    table = spice.read_table(folder / "refbuf.txt")
    t, vin, vout, current = table["time"], table["v(in)"], table["v(out)"], table["i(vref)"]
    vdd = float(corner["vdd"])
    settle = PERIOD_S
    late = t >= settle
    found = {
        "edge_ps": max(refbuf.edge_time(t[late], vout[late], vdd, "rise"),
                       refbuf.edge_time(t[late], vout[late], vdd, "fall")) * 1e12,
        "delay_rise_ps": refbuf.delay(t, vin, vout, vdd, "rise", "rise", settle) * 1e12,
        "delay_fall_ps": refbuf.delay(t, vin, vout, vdd, "fall", "fall", settle) * 1e12,
        "power_mw": refbuf.mean_power(t, current, vdd, settle, settle + 2 * PERIOD_S) * 1e3,
    }
    return found


def main():
    if not os.environ.get("PDK_ROOT"):
        print("refbuf bench: PDK_ROOT is not set", file=sys.stderr)
        return 2
    try:
        table = corners()
        for name in CORNERS:
            for key, value in run(name, table[name]).items():
                print(f"{name}.{key} = {value:.3f}")
    except (measure.MeasureError, spice.SimulationError) as failure:
        print(f"refbuf bench: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
