"""DTC bench: delay at code 0, each bit alone, whole codes and full code, in one ngspice run."""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from norsha import dtc, measure, spice  # noqa: E402
from norsha.cost import cost_line  # noqa: E402


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"dtc bench: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        runs = dtc.measure_codes(header, netlist, folder, dtc.bench_codes())
        found = dtc.figures({run.code: run.rise_s for run in runs})
        power = measure.worst([run.power_w for run in runs if run.code in (0, dtc.FULL_CODE)], "max")
        pulse = measure.worst([run.out_high_s for run in runs], "min")
    except (measure.MeasureError, spice.SimulationError) as failure:
        print(f"dtc bench: {failure}", file=sys.stderr)
        return 1
    for run in runs:
        print(f"# code {run.code:4d}: rise {run.rise_s * 1e12:8.2f} ps, fall {run.fall_s * 1e12:8.2f} ps, "
              f"output high {run.out_high_s * 1e9:.3f} ns, {run.power_w * 1e3:.4f} mW")
    print(f"span_ns = {found['span_s'] * 1e9:.4f}")
    print(f"step_ps = {found['step_s'] * 1e12:.4f}")
    print(f"inl_ps = {found['inl_s'] * 1e12:.3f}")
    print(f"inl_bow_removed_ps = {found['inl_bow_removed_s'] * 1e12:.3f}")
    print(f"superposition_ps = {found['superposition_s'] * 1e12:.3f}")
    print(f"d0_ns = {found['d0_s'] * 1e9:.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"pulse_min_ns = {pulse * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    begun = time.monotonic()
    status = main()
    print(cost_line(begun))
    sys.exit(status)
