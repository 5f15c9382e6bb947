"""Precision of the oscillator-divider model: DIV edge times from ngspice against the phase
integral worked out by hand, over 4 us at a constant fine code and across a fine step.

Both runs hold the loop open at FCW 14.0, so every DIV period is 14 DCO cycles. The only fitted
number is the release instant, taken from the first DIV edge.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

import loop_behav  # noqa: E402
from norsha.measure import crossings  # noqa: E402
from norsha.spice import SimulationError  # noqa: E402

LIMIT_PS = 0.1
LINE_RAMP = 20e-12  # t_rise of the code lines in the loop deck
MODULUS = 14


def edge_errors(case, cycles, wave, step_at=None, fine_after=None):
    """Simulated minus hand-worked DIV rising edges, in seconds, after the sync release."""
    f_before = case.f_target
    edges = crossings(wave["time"], wave["v(div)"], loop_behav.VDD / 2, "rise")
    tracking = cycles["time_ps"][np.nonzero(cycles["state"] >= 6)[0][0]] * 1e-12
    edges = edges[edges > tracking - 40e-9]
    if len(edges) < 20:
        raise SimulationError(f"only {len(edges)} DIV edges after the release")
    counts = MODULUS * np.arange(1, len(edges) + 1)
    release = edges[0] - counts[0] / f_before
    if step_at is None:
        expected = release + counts / f_before
    else:
        f_after = case.f_target + case.kdco * (fine_after - case.fine_preset)
        phase_at_step = (step_at - release) * f_before + (f_before + f_after) / 2 * LINE_RAMP
        after = counts > phase_at_step
        expected = release + counts / f_before
        expected[after] = step_at + LINE_RAMP + (counts[after] - phase_at_step) / f_after
    return edges - expected, edges


def main():
    folder = ROOT / "build" / "logic" / "dco_div_check"
    tdc_readout = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "rtl" / "tdc_readout.sv"
    tdc_behav = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "model" / "tdc_behav.v"
    for path in (tdc_readout, tdc_behav):
        if not path.is_file():
            raise SystemExit(f"dco_div_check: missing {path}")
    worst = {}
    fine_after = 40
    for name, writes in (("constant", []), ("fine_step", [(100, loop_behav.FINE, fine_after)])):
        case = loop_behav.LoopCase(fcw=14.0, frequency_error_ppm=0.0, step_ps=0.0, cycles=220,
                                   extra_writes=writes)
        case.extra_writes = [(11, loop_behav.CTRL, 0b11)] + writes
        try:
            wall, cycles, _, wave = loop_behav.run(case, folder / name, tdc_readout, tdc_behav)
            if name == "constant":
                errors, edges = edge_errors(case, cycles, wave)
            else:
                moved = np.nonzero(cycles["fine"] == fine_after)[0]
                if len(moved) == 0:
                    raise SimulationError("the fine code never moved")
                # the log line of fall n gives the fine code launched at rise n+1
                step_at = cycles["time_ps"][moved[0]] * 1e-12 + loop_behav.T_REF / 2
                errors, edges = edge_errors(case, cycles, wave, step_at, fine_after)
        except SimulationError as failure:
            raise SystemExit(f"dco_div_check: {failure}")
        worst[name] = np.max(np.abs(errors)) * 1e12
        print(f"{name}_edges = {len(edges)}")
        print(f"{name}_span_us = {(edges[-1] - edges[0]) * 1e6:.3f}")
        print(f"{name}_max_error_ps = {worst[name]:.4f}")
        print(f"{name}_wall_s = {wall:.1f}")
    if max(worst.values()) > LIMIT_PS:
        print(f"FAIL: an edge is more than {LIMIT_PS} ps off")
        return 1
    print("PASS dco_div_check")
    return 0


if __name__ == "__main__":
    sys.exit(main())
