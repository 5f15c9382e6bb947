"""Compile and run the self-checking benches of the loop logic's search, calibration, lock and
monitor modules with Icarus Verilog.

Each bench names its sources; a bench that needs the behavioural DCO runs once a corner, with a
band table fitted by model/logic/dco_table.py to the DCO figures in tests/cases/dco_corners.txt.
A bench passes when vvp exits 0 and prints its PASS line; anything else, a missing tool or
table included, fails the run.
"""
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT / "model" / "logic"))
import dco_table  # noqa: E402

MODELS = ["model/logic/dco_model.v", "model/logic/mmd_model.v"]
BENCHES = {
    # bench: (sources, corners of the DCO table or None)
    "freq_search_tb": (["rtl/freq_search.sv", "rtl/mash1.sv"] + MODELS, ("tt", "ss", "ff")),
    "dtc_lms_tb": (["rtl/dtc_lms.sv"], None),
    "lock_detect_tb": (["rtl/lock_detect.sv", "rtl/freq_search.sv"], None),
    "monitor_tb": (["rtl/monitor.sv", "rtl/freq_search.sv", "rtl/mash1.sv",
                    "model/logic/mmd_model.v"], None),
}


def run_bench(name, sources, corner, build):
    folder = build / (name if corner is None else f"{name}_{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    if corner is not None:
        corners = dco_table.read_corners(ROOT / "tests" / "cases" / "dco_corners.txt")
        _, table = dco_table.fit(corners[corner])
        dco_table.write_table(table, folder / "dco_table.txt", f"corner {corner}")
    image = folder / f"{name}.vvp"
    bench = HERE / f"{name}.sv"
    missing = [s for s in [bench] + [ROOT / s for s in sources] if not Path(s).exists()]
    if missing:
        return False, f"missing {', '.join(str(m) for m in missing)}"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), "-s", name, str(bench)]
        + [str(ROOT / s) for s in sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        return False, f"iverilog\n{compiled.stderr}"
    try:
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             timeout=300, cwd=folder)
    except subprocess.TimeoutExpired:
        return False, "timed out"
    (folder / f"{name}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or f"PASS {name}" not in ran.stdout:
        return False, f"{ran.stdout[-3000:]}{ran.stderr[-2000:]}"
    lines = ran.stdout.splitlines()
    summary = [line for line in lines if not line.startswith(("PASS", "VCD"))
               and "$finish" not in line]
    return True, summary[-1] if summary else ""


def main(argv):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"FAIL: {tool} is not installed")
            return 1
    build = ROOT / "build" / "logic" / "module_tests"
    chosen = argv[1:] or list(BENCHES)
    failed, total = [], 0
    for name in chosen:
        if name not in BENCHES:
            print(f"FAIL: no bench {name}")
            return 1
        sources, corners = BENCHES[name]
        for corner in (corners or (None,)):
            total += 1
            label = name if corner is None else f"{name} at {corner}"
            ok, text = run_bench(name, sources, corner, build)
            if ok:
                print(f"pass {label}: {text}")
            else:
                print(f"FAIL {label}: {text}")
                failed.append(label)
    print(f"{total - len(failed)} of {total} module benches pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
