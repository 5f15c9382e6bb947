"""Compile and run every self-checking RTL testbench in this folder with Icarus Verilog.

A bench passes when vvp exits 0 and prints its PASS line; anything else, a missing tool
included, fails the run. The benches of the search, calibration, lock and monitor modules are
run by run_modules.py, which names each one's sources; this runner runs those of them whose
bench file is in the folder and prints the names of the listed ones that are not.
"""
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(HERE))
import run_modules  # noqa: E402

SOURCES = ["mash1.sv", "dtc_ctrl.sv", "loop_filter.sv", "regs.sv", "seq.sv"]
# the top around behavioural blocks, at the tt band table
TOP_BENCH = "norsha_logic_tb"
TOP_SOURCES = ([f"rtl/{name}" for name in ("mash1.sv", "dtc_ctrl.sv", "loop_filter.sv", "regs.sv",
                                          "seq.sv", "freq_search.sv", "dtc_lms.sv",
                                          "lock_detect.sv", "monitor.sv", "tdc_readout.sv",
                                          "norsha_logic.sv")]
               + ["model/logic/dco_model.v", "model/logic/mmd_model.v",
                  "model/cosim/dtc_behav.v", "model/tdc_behav.v"])


def main():
    build = ROOT / "build" / "logic" / "rtl_tests"
    build.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"FAIL: {tool} is not installed")
            return 1
    # the TDC benches take vector files and are run by tests/test_tdc.py
    benches = sorted(bench for bench in HERE.glob("*_tb.sv")
                     if not bench.name.startswith("tdc_") and bench.stem not in run_modules.BENCHES
                     and bench.stem != TOP_BENCH)
    if not benches:
        print("FAIL: no testbenches found")
        return 1
    failed = []
    for bench in benches:
        name = bench.stem
        image = build / f"{name}.vvp"
        compiled = subprocess.run(
            ["iverilog", "-g2012", "-o", str(image), "-s", name, str(bench)]
            + [str(ROOT / "rtl" / source) for source in SOURCES],
            capture_output=True, text=True)
        if compiled.returncode != 0:
            print(f"FAIL {name}: iverilog\n{compiled.stderr}")
            failed.append(name)
            continue
        try:
            ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                                 timeout=120)
        except subprocess.TimeoutExpired:
            print(f"FAIL {name}: timed out")
            failed.append(name)
            continue
        (build / f"{name}.log").write_text(ran.stdout + ran.stderr)
        if ran.returncode != 0 or f"PASS {name}" not in ran.stdout:
            print(f"FAIL {name}\n{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
            failed.append(name)
        else:
            print(f"pass {name}")
    ok, text = run_modules.run_bench(TOP_BENCH, TOP_SOURCES, "tt", build)
    benches.append(HERE / f"{TOP_BENCH}.sv")
    if ok:
        print(f"pass {TOP_BENCH} at tt: {text}")
    else:
        print(f"FAIL {TOP_BENCH} at tt: {text}")
        failed.append(TOP_BENCH)
    print(f"{len(benches) - len(failed)} of {len(benches)} RTL testbenches pass")
    present = [name for name in run_modules.BENCHES if (HERE / f"{name}.sv").exists()]
    absent = [name for name in run_modules.BENCHES if name not in present]
    if absent:
        print(f"module benches listed but not built yet: {', '.join(absent)}")
    modules_failed = run_modules.main(["run_modules"] + present) if present else 0
    return 1 if failed or modules_failed else 0


if __name__ == "__main__":
    sys.exit(main())
